# Crossings

Written by make crossings from the table that signoff sim leaves in build/crossings/spec/table.md.
The corners are those of records/crossings.toml, and every figure comes from the extracted core with the other blocks as schematics.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop phase margin at 50 uA and 10 mA, 0 and 100 pF, on the extracted core | at least 45 | 53.518 | deg | ss_cold_low_rc cload=100p iload=10m | 53.518 | 78.363 | met on the schematic |
| peak output deviation for a 50 uA to 10 mA step and back with 200 ns edges, on the extracted core | at most 150 | 181.16 | mV | ff_hot_low_vin cload=100p | 151.06 | 181.16 | missed on the schematic |
| output at 1.5 V input and 10 mA | at least 1.17 | 1.1995 | V | ss_cold_high_vin vdd=1.5 | 1.1995 | 1.2006 | met on the schematic |
| supply rejection at 100 kHz and 10 mA | at most -25 | -25.892 | dB | ff_hot_high_rc cload=100p iload=10m | -30.418 | -25.892 | met on the schematic |
| output change from 50 uA to 10 mA, as a magnitude | at most 1000 | 287.14 | uV/mA | ff_hot_high_rc | 79.799 | 287.14 | met on the schematic |
| largest output error from 1.2 V at 50 uA and at 10 mA, at both ends of the input range | at most 30 | 3.377 | mV | ff_hot_high_rc vdd=1.5 | 0.483 | 3.377 | met on the schematic |
| time from the end of a 10 us input ramp until the output stays within 1.17 to 1.23 V | at most 20 | 6.556 | us | ss_cold_low_rc cload=100p iload=50u | 0 | 6.556 | met on the schematic |
| time from the end of the input ramp until the bias current stays within 10 percent of its final value | at most 20 | 6.2061 | us | ss_cold_low_rc cload=100p iload=10m | 4.0285 | 6.2061 | met on the schematic |
| phase margin of the reference buffer loop, loaded by the error amplifier's common-gate cells | at least 45 | 70.607 | deg | ff_hot_low_vin iload=10m | 70.607 | 83.91 | met on the schematic |
| smallest drain-source voltage of the common-gate cells' sinks at 10 mA | at least 100 | 275.95 | mV | ss_cold_low_rc vdd=1.95 | 275.95 | 647.15 | met on the schematic |
| peak-to-peak output at a steady 50 uA and 10 mA with 100 pF, the transient's view of stability | at most 2 | 0.00058205 | mV | ff_cold_low_vin vdd=1.5 | 8.2614e-08 | 0.00058205 | met on the schematic |
| peak-to-peak output from 15 to 20 us after the load falls back to 50 uA, the large-signal view of stability | at most 2 | 0.0030476 | mV | ff_hot_high_rc cload=100p | 1.9159e-05 | 0.0030476 | met on the schematic |
| peak-to-peak output at 50 uA in the 10 us before the first load step, after the power-up, across the rail capacitance | at most 2 | 0.00061212 | mV | ff_cold_low_vin cload=10p | 3.6221e-08 | 0.00061212 | met on the schematic |
| first-stage output of the reference buffer above its tail node at 10 mA | at least 100 | 253.03 | mV | ss_cold_low_rc iload=10m | 253.03 | 949.09 | met on the schematic |
| supply ripple on the buffered reference at 100 kHz, the buffer's share of the rejection budget | at most -33 | -56.948 | dB | ss_cold_low_rc cload=100p iload=10m | -62.652 | -56.948 | met on the schematic |
| start-up branch current at the end of the power-up | at most 1 | 0.0038678 | nA | ff_hot_high_rc cload=100p iload=50u | 7.3094e-07 | 0.0038678 | met on the schematic |
| final bias current over its 100 nA design value; a start-up branch left on doubles it | at least 0.7, at most 1.5 | 0.81663 |  | ss_cold_high_vin cload=100p iload=10m | 0.81663 | 1.2807 | met on the schematic |
