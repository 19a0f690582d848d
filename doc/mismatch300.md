# Mismatch, 300 samples

Written by make mismatch300 from the table that signoff sim leaves in build/mismatch300/spec/table.md.
Every figure comes from the schematic at ss_cold, 1.5 V input.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ground current at 50 uA load and 1.8 V input | at most 6 | 4.0222 | uA | ss_cold vdd=1.5 | 4.0222 | 4.0222 | met on the schematic |
| output at 1.5 V input and 10 mA | at least 1.17 | 1.2001 | V | ss_cold vdd=1.5 | 1.2001 | 1.2001 | met on the schematic |
| every mismatch sample within 50 mV of 1.2 V at 10 mA | at least 1.15, at most 1.25 | 1.2254 | V | ss_cold vdd=1.5 sample 61 | 1.1791 | 1.2254 | met on the schematic |
| output change from 50 uA to 10 mA, as a magnitude | at most 1000 | 4.0201 | uV/mA | ss_cold vdd=1.5 | 4.0201 | 4.0201 | met on the schematic |
| ground current at 10 mA load and 1.8 V input | at most 40 | 14.016 | uA | ss_cold vdd=1.5 | 14.016 | 14.016 | met on the schematic (stretch) |
| largest output error from 1.2 V at 50 uA and at 10 mA, whole circuit on transistors | at most 18 | 0.131 | mV | ss_cold vdd=1.5 | 0.131 | 0.131 | met on the schematic |
| largest output error from 1.2 V at 50 uA and at 10 mA, at both ends of the input range | at most 30 | 0.131 | mV | ss_cold vdd=1.5 | 0.131 | 0.131 | met on the schematic |
| smallest drain-source voltage of the common-gate cells' sinks at 10 mA | at least 100 | 357.9 | mV | ss_cold vdd=1.5 | 357.9 | 357.9 | met on the schematic |
| peak-to-peak output at a steady 50 uA and 10 mA with 100 pF, the transient's view of stability | at most 2 | 1.8661e-05 | mV | ss_cold vdd=1.5 | 1.8661e-05 | 1.8661e-05 | met on the schematic |
