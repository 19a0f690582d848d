# Model supply rejection

We drive VIN of the Verilog-A model with ripple from 10 Hz to 100 MHz, at a steady 50 uA and 10 mA with
0 and 100 pF on the rail, with every corner's parameters fitted at 100 pF. At tt and ss_hot the
transistors take the same points in the supply rejection bench, which sweeps to 10 MHz. Figures are
VOUT over VIN in dB, so the lower figure is the better rejection. The model's DC solution can settle
off regulation, so a point where the model rests outside 1.17 to 1.23 V gives no spectrum.

Written by tools/model_records.tcl psr (the last step of make model-psr), commit 18bed4a, 2026-12-25. The fits come from make model-fits, commit 3c722dd, 2026-12-25, in build/model_fits,
and the transistors' spectra from the runs in build/model_psr_transistors. The transistor figures come from the
extracted core with the other blocks as schematics, and all others from the model. The model's
spectra are left in build/model_psr (CORNER_LOAD_CAPACITANCE.txt) for make plots.

## Model against transistors

| corner | load | rail capacitance (pF) | 1 kHz, model (dB) | 1 kHz, transistors (dB) | 100 kHz, model (dB) | 100 kHz, transistors (dB) | 1 MHz, model (dB) | 1 MHz, transistors (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 50 uA | 0 | -80.3 | -53.5 | -32.5 | -13.2 | -3.1 | -1.4 |
| tt | 50 uA | 100 | -80.3 | -53.5 | -32.4 | -13.1 | 0.1 | 4.7 |
| tt | 10 mA | 0 | -92.8 | -65.0 | -52.6 | -28.6 | -25.7 | -8.6 |
| tt | 10 mA | 100 | -92.8 | -65.0 | -52.6 | -28.6 | -25.7 | -8.6 |
| ss_hot | 50 uA | 0 | -81.5 | -52.5 | -30.5 | -12.4 | 0.7 | 0.0 |
| ss_hot | 50 uA | 100 | -81.5 | -52.5 | -30.4 | -12.3 | 0.3 | 1.3 |
| ss_hot | 10 mA | 0 | -83.7 | -60.2 | -43.5 | -26.2 | -17.0 | -5.7 |
| ss_hot | 10 mA | 100 | -83.7 | -60.2 | -43.5 | -26.2 | -17.0 | -5.6 |

The gap below is the model's figure less the transistors', so a negative gap is a model that rejects
more ripple than the circuit. A gap beyond 6 dB, a factor of 2 in ripple, is marked.

| corner | load | rail capacitance (pF) | gap at 1 kHz (dB) | gap at 100 kHz (dB) | gap at 1 MHz (dB) |
|---|---|---|---|---|---|
| tt | 50 uA | 0 | -26.8 (model better) | -19.3 (model better) | -1.7 |
| tt | 50 uA | 100 | -26.8 (model better) | -19.3 (model better) | -4.6 |
| tt | 10 mA | 0 | -27.8 (model better) | -24.0 (model better) | -17.1 (model better) |
| tt | 10 mA | 100 | -27.8 (model better) | -24.0 (model better) | -17.1 (model better) |
| ss_hot | 50 uA | 0 | -29.0 (model better) | -18.2 (model better) | 0.7 |
| ss_hot | 50 uA | 100 | -29.0 (model better) | -18.2 (model better) | -0.9 |
| ss_hot | 10 mA | 0 | -23.4 (model better) | -17.3 (model better) | -11.3 (model better) |
| ss_hot | 10 mA | 100 | -23.4 (model better) | -17.3 (model better) | -11.3 (model better) |

Of the 24 points and frequencies, the model reads more than 6 dB better than the transistors at 20 and more than 6 dB worse at 0. The largest gap is -29.0 dB, at ss_hot, 50 uA, 100 pF and 1 kHz, where the model reads -81.5 dB and the transistors -52.5 dB.

The model has no path for the ripple that the reference buffer and the core's own supply nodes carry
(Behavioural model, "Limits of the model"), so it is expected to read better than the transistors.

## Model alone at the other corners

| corner | load | rail capacitance (pF) | 1 kHz (dB) | 100 kHz (dB) | 1 MHz (dB) |
|---|---|---|---|---|---|
| ss_cold | 50 uA | 0 | -83.7 | -32.3 | -1.6 |
| ss_cold | 50 uA | 100 | -83.7 | -32.2 | 1.8 |
| ss_cold | 10 mA | 0 | -88.4 | -48.0 | -17.4 |
| ss_cold | 10 mA | 100 | -88.4 | -48.0 | -17.3 |
| ff_cold | 50 uA | 0 | -79.6 | -34.8 | -8.9 |
| ff_cold | 50 uA | 100 | -79.6 | -34.8 | -7.9 |
| ff_cold | 10 mA | 0 | -91.7 | -51.6 | -28.1 |
| ff_cold | 10 mA | 100 | -91.7 | -51.6 | -28.1 |
| ff_hot | 50 uA | 0 | -78.6 | -34.3 | -6.2 |
| ff_hot | 50 uA | 100 | -78.6 | -34.3 | -1.8 |
| ff_hot | 10 mA | 0 | -89.0 | -48.9 | -24.4 |
| ff_hot | 10 mA | 100 | -89.0 | -48.9 | -24.3 |

