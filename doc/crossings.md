# Crossings

Written by make crossings from the table that signoff sim leaves in build/crossings/spec/table.md.
The corners are those of records/crossings.toml, and every figure comes from the schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop phase margin at 50 uA and 10 mA, 0 and 100 pF, on the extracted core | at least 45 | 55.936 | deg | ss_cold_low_rc cload=100p iload=10m | 55.936 | 74.669 | met on the schematic |
| peak output deviation for a 50 uA to 10 mA step and back with 200 ns edges, on the extracted core | at most 150 | 164.73 | mV | ff_hot_low_vin cload=100p | 121.1 | 164.73 | missed on the schematic |
| output at 1.5 V input and 10 mA | at least 1.17 | 1.2 | V | ss_hot_high_vin vdd=1.5 | 1.2 | 1.2003 | met on the schematic |
| supply rejection at 100 kHz and 10 mA | at most -25 | -26.338 | dB | ff_hot_high_rc cload=100p iload=10m | -30.577 | -26.338 | met on the schematic |
| output change from 50 uA to 10 mA, as a magnitude | at most 1000 | 121.11 | uV/mA | ff_hot_high_rc | 4.9246 | 121.11 | met on the schematic |
| largest output error from 1.2 V at 50 uA and at 10 mA, at both ends of the input range | at most 30 | 1.223 | mV | ff_hot_high_rc vdd=1.95 | 0.115 | 1.223 | met on the schematic |
| time from the end of a 10 us input ramp until the output stays within 1.17 to 1.23 V | at most 20 | 4.907 | us | ss_cold_low_rc cload=100p iload=50u | 0 | 4.907 | met on the schematic |
| time from the end of the input ramp until the bias current stays within 10 percent of its final value | at most 20 | 5.3641 | us | ss_cold_low_rc cload=100p iload=10m | 3.2813 | 5.3641 | met on the schematic |
| phase margin of the reference buffer loop, loaded by the error amplifier's common-gate cells | at least 45 | 71.531 | deg | ff_hot_low_vin iload=10m | 71.531 | 84.408 | met on the schematic |
| smallest drain-source voltage of the common-gate cells' sinks at 10 mA | at least 100 | 279.69 | mV | ss_cold_low_rc vdd=1.95 | 279.69 | 650.17 | met on the schematic |
| peak-to-peak output at a steady 50 uA and 10 mA with 100 pF, the transient's view of stability | at most 2 | 0.00013383 | mV | ff_cold_low_vin vdd=1.5 | 2.4174e-08 | 0.00013383 | met on the schematic |
| peak-to-peak output from 15 to 20 us after the load falls back to 50 uA, the large-signal view of stability | at most 2 | 0.00013167 | mV | ss_cold_high_vin cload=100p | 5.8286e-07 | 0.00013167 | met on the schematic |
| first-stage output of the reference buffer above its tail node at 10 mA | at least 100 | 263.16 | mV | ss_cold_low_rc iload=10m | 263.16 | 966 | met on the schematic |
| supply ripple on the buffered reference at 100 kHz, the buffer's share of the rejection budget | at most -33 | -56.396 | dB | ff_hot_high_rc cload=100p iload=10m | -61.991 | -56.396 | met on the schematic |
| start-up branch current at the end of the power-up | at most 1 | 0.0038678 | nA | ff_hot_high_rc cload=100p iload=50u | 7.3093e-07 | 0.0038678 | met on the schematic |
| final bias current over its 100 nA design value; a start-up branch left on doubles it | at least 0.7, at most 1.5 | 0.81663 |  | ss_cold_high_vin cload=100p iload=10m | 0.81663 | 1.2807 | met on the schematic |
