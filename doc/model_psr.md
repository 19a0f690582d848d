# Model supply rejection

We drive VIN of the Verilog-A model with ripple from 10 Hz to 100 MHz, at a steady 50 uA and 10 mA with
0 and 100 pF on the rail, with every corner's parameters fitted at 100 pF. At tt and ss_hot the
transistors take the same points in the supply rejection bench, which sweeps to 10 MHz. Figures are
VOUT over VIN in dB, so the lower figure is the better rejection. The model's DC solution can settle
off regulation, so a point where the model rests outside 1.17 to 1.23 V gives no spectrum.

Written by make model-psr, commit 7f4297c, 2026-12-26. The fits come from make model-fits, commit 7f4297c, 2026-12-26, in build/model_fits,
and the transistors' spectra from the runs in build/model_psr_transistors. The transistor figures come from the
extracted core with the other blocks as schematics, and all others from the model. The model's
spectra are left in build/model_psr (CORNER_LOAD_CAPACITANCE.txt) for make plots.

## Model against transistors

| corner | load | rail capacitance (pF) | 1 kHz, model (dB) | 1 kHz, transistors (dB) | 100 kHz, model (dB) | 100 kHz, transistors (dB) | 1 MHz, model (dB) | 1 MHz, transistors (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 50 uA | 0 | -79.9 | -53.6 | -32.4 | -13.3 | -5.6 | -1.0 |
| tt | 50 uA | 100 | -79.9 | -53.6 | -32.3 | -13.2 | -2.1 | 5.0 |
| tt | 10 mA | 0 | -94.0 | -64.8 | -53.9 | -30.1 | -28.6 | -9.9 |
| tt | 10 mA | 100 | -94.0 | -64.8 | -53.9 | -30.1 | -28.6 | -9.9 |
| ss_hot | 50 uA | 0 | -81.1 | -52.8 | -33.7 | -12.5 | -11.8 | 0.2 |
| ss_hot | 50 uA | 100 | -81.1 | -52.8 | -33.7 | -12.4 | -8.7 | 1.5 |
| ss_hot | 10 mA | 0 | -85.4 | -60.4 | -45.3 | -27.5 | -21.4 | -7.0 |
| ss_hot | 10 mA | 100 | -85.4 | -60.4 | -45.3 | -27.5 | -21.3 | -6.9 |

The gap below is the model's figure less the transistors', so a negative gap is a model that rejects
more ripple than the circuit. A gap beyond 6 dB, a factor of 2 in ripple, is marked.

| corner | load | rail capacitance (pF) | gap at 1 kHz (dB) | gap at 100 kHz (dB) | gap at 1 MHz (dB) |
|---|---|---|---|---|---|
| tt | 50 uA | 0 | -26.3 (model better) | -19.1 (model better) | -4.6 |
| tt | 50 uA | 100 | -26.3 (model better) | -19.1 (model better) | -7.1 (model better) |
| tt | 10 mA | 0 | -29.2 (model better) | -23.9 (model better) | -18.7 (model better) |
| tt | 10 mA | 100 | -29.2 (model better) | -23.9 (model better) | -18.7 (model better) |
| ss_hot | 50 uA | 0 | -28.3 (model better) | -21.2 (model better) | -12.0 (model better) |
| ss_hot | 50 uA | 100 | -28.3 (model better) | -21.3 (model better) | -10.2 (model better) |
| ss_hot | 10 mA | 0 | -25.0 (model better) | -17.7 (model better) | -14.4 (model better) |
| ss_hot | 10 mA | 100 | -25.0 (model better) | -17.7 (model better) | -14.4 (model better) |

Of the 24 points and frequencies, the model reads more than 6 dB better than the transistors at 23 and more than 6 dB worse at 0. The largest gap is -29.2 dB, at tt, 10 mA, 100 pF and 1 kHz, where the model reads -94.0 dB and the transistors -64.8 dB.

The model has no path for the ripple that the reference buffer and the core's own supply nodes carry
(Behavioural model, "Limits of the model"), so it is expected to read better than the transistors.

## Model alone at the other corners

| corner | load | rail capacitance (pF) | 1 kHz (dB) | 100 kHz (dB) | 1 MHz (dB) |
|---|---|---|---|---|---|
| ss_cold | 50 uA | 0 | -77.0 | -28.6 | 1.8 |
| ss_cold | 50 uA | 100 | -77.0 | -28.5 | 10.1 |
| ss_cold | 10 mA | 0 | -89.1 | -48.8 | -20.0 |
| ss_cold | 10 mA | 100 | -89.1 | -48.8 | -19.9 |
| ff_cold | 50 uA | 0 | -79.1 | -34.8 | -8.1 |
| ff_cold | 50 uA | 100 | -79.1 | -34.7 | -5.9 |
| ff_cold | 10 mA | 0 | -93.2 | -53.1 | -30.7 |
| ff_cold | 10 mA | 100 | -93.2 | -53.1 | -30.7 |
| ff_hot | 50 uA | 0 | -78.5 | -34.5 | -6.2 |
| ff_hot | 50 uA | 100 | -78.5 | -34.5 | -1.7 |
| ff_hot | 10 mA | 0 | -90.1 | -50.0 | -27.2 |
| ff_hot | 10 mA | 100 | -90.1 | -50.0 | -27.2 |

