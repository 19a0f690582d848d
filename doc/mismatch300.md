# Mismatch, 300 samples

Written by make mismatch300 from the table that signoff sim leaves in build/mismatch300/spec/table.md.
Every figure comes from the schematic at ss_cold, 1.5 V input.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ground current at 50 uA load and 1.8 V input | at most 6 | 3.9099 | uA | ss_cold vdd=1.5 | 3.9099 | 3.9099 | met on the schematic |
| output at 1.5 V input and 10 mA | at least 1.17 | 1.1995 | V | ss_cold vdd=1.5 | 1.1995 | 1.1995 | met on the schematic |
| every mismatch sample within 50 mV of 1.2 V at 10 mA | at least 1.15, at most 1.25 | 1.2181 | V | ss_cold vdd=1.5 sample 61 | 1.1838 | 1.2181 | met on the schematic |
| output change from 50 uA to 10 mA, as a magnitude | at most 1000 | 90.151 | uV/mA | ss_cold vdd=1.5 | 90.151 | 90.151 | met on the schematic |
| ground current at 10 mA load and 1.8 V input | at most 40 | 15.301 | uA | ss_cold vdd=1.5 | 15.301 | 15.301 | met on the schematic (stretch) |
| largest output error from 1.2 V at 50 uA and at 10 mA, whole circuit on transistors | at most 18 | 0.498 | mV | ss_cold vdd=1.5 | 0.498 | 0.498 | met on the schematic |
| largest output error from 1.2 V at 50 uA and at 10 mA, at both ends of the input range | at most 30 | 0.498 | mV | ss_cold vdd=1.5 | 0.498 | 0.498 | met on the schematic |
| smallest drain-source voltage of the common-gate cells' sinks at 10 mA | at least 100 | 357.87 | mV | ss_cold vdd=1.5 | 357.87 | 357.87 | met on the schematic |
| peak-to-peak output at a steady 50 uA and 10 mA with 100 pF, the transient's view of stability | at most 2 | 0.00032174 | mV | ss_cold vdd=1.5 | 0.00032174 | 0.00032174 | met on the schematic |
| ground current at 50 uA load and 1.8 V input over mismatch samples | at most 6 | 5.3027 | uA | ss_cold vdd=1.5 sample 122 | 3.008 | 5.3027 | met on the schematic |
