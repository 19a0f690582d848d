# Mismatch, 300 samples

Written by make mismatch300 on 2026-12-25 from the tables that signoff sim leaves in build/mismatch300/*/spec/,
with the circuit and benches of commit 1871fff and signoff's fixed seeds. Every figure comes from the extracted
core with the other blocks as schematics, although signoff's status words say "on the schematic" for every row.
Sigma is the sample standard deviation, and the last column is the distance from the mean to the nearer
bound of the limit.

| row | point | limit | samples | outside | worst (sample) | mean | sigma | mean ± 3 sigma | limit from the mean |
|---|---|---|---|---|---|---|---|---|---|
| mismatch | ss_cold vdd=1.5 | 1.15 to 1.25 V | 300 | 0 | 1.1834 V (78) | 1.1998 V | 0.00595 V | 1.182 to 1.2177 V, inside | 8.4 sigma |
| ground_current_mismatch | tt vdd=1.8 | at most 6 uA | 300 | 7 | 6.816 uA (212) | 5.0693 uA | 0.436 uA | 3.7623 to 6.3762 uA, outside | 2.1 sigma |
| psr_100k_mismatch | ss_hot cload=100p iload=10m | at most -25 dB | 300 | 6 | -24.682 dB (269) | -26.18 dB | 0.545 dB | -27.814 to -24.546 dB, outside | 2.2 sigma |

## Output at ss_cold and 1.5 V input

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ground current at 50 uA load and 1.8 V input | at most 6 | 3.7406 | uA | ss_cold vdd=1.5 | 3.7406 | 3.7406 | met on the schematic |
| output at 1.5 V input and 10 mA | at least 1.17 | 1.1995 | V | ss_cold vdd=1.5 | 1.1995 | 1.1995 | met on the schematic |
| every mismatch sample within 50 mV of 1.2 V at 10 mA | at least 1.15, at most 1.25 | 1.1834 | V | ss_cold vdd=1.5 sample 78 | 1.1834 | 1.2142 | met on the schematic |
| output change from 50 uA to 10 mA, as a magnitude | at most 1000 | 90.854 | uV/mA | ss_cold vdd=1.5 | 90.854 | 90.854 | met on the schematic |
| ground current at 10 mA load and 1.8 V input | at most 40 | 15.532 | uA | ss_cold vdd=1.5 | 15.532 | 15.532 | met on the schematic (stretch) |
| largest output error from 1.2 V at 50 uA and at 10 mA, whole circuit on transistors | at most 18 | 0.518 | mV | ss_cold vdd=1.5 | 0.518 | 0.518 | met on the schematic |
| largest output error from 1.2 V at 50 uA and at 10 mA, at both ends of the input range | at most 30 | 0.518 | mV | ss_cold vdd=1.5 | 0.518 | 0.518 | met on the schematic |
| smallest drain-source voltage of the common-gate cells' sinks at 10 mA | at least 100 | 352.96 | mV | ss_cold vdd=1.5 | 352.96 | 352.96 | met on the schematic |
| peak-to-peak output at a steady 50 uA and 10 mA with 100 pF, the transient's view of stability | at most 2 | 0.00038238 | mV | ss_cold vdd=1.5 | 0.00038238 | 0.00038238 | met on the schematic |
| ground current at 50 uA load and 1.8 V input over mismatch samples | at most 6 | 5.194 | uA | ss_cold vdd=1.5 sample 212 | 2.8272 | 5.194 | met on the schematic |

## Ground current at tt and 1.8 V input

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ground current at 50 uA load and 1.8 V input | at most 6 | 5.0034 | uA | tt vdd=1.8 | 5.0034 | 5.0034 | met on the schematic |
| output at 1.5 V input and 10 mA | at least 1.17 | 1.1998 | V | tt vdd=1.8 | 1.1998 | 1.1998 | met on the schematic |
| every mismatch sample within 50 mV of 1.2 V at 10 mA | at least 1.15, at most 1.25 | 1.1833 | V | tt vdd=1.8 sample 78 | 1.1833 | 1.2153 | met on the schematic |
| output change from 50 uA to 10 mA, as a magnitude | at most 1000 | 105.43 | uV/mA | tt vdd=1.8 | 105.43 | 105.43 | met on the schematic |
| ground current at 10 mA load and 1.8 V input | at most 40 | 19.417 | uA | tt vdd=1.8 | 19.417 | 19.417 | met on the schematic (stretch) |
| largest output error from 1.2 V at 50 uA and at 10 mA, whole circuit on transistors | at most 18 | 0.878 | mV | tt vdd=1.8 | 0.878 | 0.878 | met on the schematic |
| largest output error from 1.2 V at 50 uA and at 10 mA, at both ends of the input range | at most 30 | 0.878 | mV | tt vdd=1.8 | 0.878 | 0.878 | met on the schematic |
| smallest drain-source voltage of the common-gate cells' sinks at 10 mA | at least 100 | 437.67 | mV | tt vdd=1.8 | 437.67 | 437.67 | met on the schematic |
| peak-to-peak output at a steady 50 uA and 10 mA with 100 pF, the transient's view of stability | at most 2 | 6.8024e-06 | mV | tt vdd=1.8 | 6.8024e-06 | 6.8024e-06 | met on the schematic |
| ground current at 50 uA load and 1.8 V input over mismatch samples | at most 6 | 6.816 | uA | tt vdd=1.8 sample 212 | 3.9892 | 6.816 | missed on the schematic |

## Supply rejection at ss_hot, 10 mA and 100 pF

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply rejection at 100 kHz and 10 mA | at most -25 | -26.172 | dB | ss_hot cload=100p iload=10m | -26.172 | -26.172 | met on the schematic |
| supply rejection at 1 kHz | at most -45 | -60.22 | dB | ss_hot cload=100p iload=10m | -60.22 | -60.22 | met on the schematic (stretch) |
| supply ripple on the buffered reference at 100 kHz, the buffer's share of the rejection budget | at most -33 | -58.734 | dB | ss_hot cload=100p iload=10m | -58.734 | -58.734 | met on the schematic |
| supply rejection at 100 kHz, 10 mA and 100 pF over mismatch samples | at most -25 | -24.682 | dB | ss_hot cload=100p iload=10m sample 269 | -27.692 | -24.682 | missed on the schematic |
