# Load release over mismatch

Written by make release-mismatch on 2026-12-26 from the tables that signoff sim leaves in build/release_mismatch/spec/,
with the circuit and benches of commit 489c0ae and signoff's fixed seeds, 1 to 40 at each point and 1 to 120
at ss_hot_1v95 with 30 pF. The bench is benches/release.sp at the corners of records/release_mismatch.toml:
50 uA to 10 mA and back with 200 ns edges, 20 us at 10 mA, and the rail read from 15 to 20 us after the
release. ss_hot_1v95 is ss_hot with a 1.95 V input. Every figure comes from the extracted core with the
other blocks as schematics, although signoff's status words say "on the schematic" for every row. A rail
at rest reads a few microvolts, and one left in a cycle reads 100 mV or more.

| row | point | limit | samples | outside | worst (sample) | mean | sigma | mean ± 3 sigma | limit from the mean |
|---|---|---|---|---|---|---|---|---|---|
| release_ss_hot_20p_sink | ss_hot cload=20p isink=50u | at most 2 mV | 40 | 0 | 0.002688 mV (36) | 0.0013985 mV | 0.000581 mV | -0.00034478 to 0.0031418 mV, inside | 3439.4 sigma |
| release_ss_hot_30p_sink | ss_hot cload=30p isink=50u | at most 2 mV | 40 | 0 | 0.0026777 mV (36) | 0.0013923 mV | 0.000579 mV | -0.00034466 to 0.0031292 mV, inside | 3451.9 sigma |
| release_ss_hot_50p_sink | ss_hot cload=50p isink=50u | at most 2 mV | 40 | 0 | 0.0026512 mV (36) | 0.0013806 mV | 0.000574 mV | -0.00034165 to 0.0031029 mV, inside | 3481.3 sigma |
| release_ss_hot_100p_sink | ss_hot cload=100p isink=50u | at most 2 mV | 40 | 0 | 0.0025951 mV (13) | 0.0013656 mV | 0.000555 mV | -0.0002988 to 0.00303 mV, inside | 3602.5 sigma |
| release_ss_hot_30p_resistor | ss_hot cload=30p isink=0 | at most 2 mV | 40 | 0 | 0.0027307 mV (36) | 0.0014083 mV | 0.000589 mV | -0.00035975 to 0.0031764 mV, inside | 3391.2 sigma |
| release_ss_hot_100p_resistor | ss_hot cload=100p isink=0 | at most 2 mV | 40 | 0 | 0.0026329 mV (36) | 0.001356 mV | 0.000576 mV | -0.00037351 to 0.0030855 mV, inside | 3466.9 sigma |
| release_ss_hot_1v95_20p_sink | ss_hot_1v95 cload=20p isink=50u | at most 2 mV | 40 | 1 | 238.59 mV (10) | 5.9682 mV | 37.7 mV | -107.2 to 119.14 mV, outside | -0.1 sigma |
| release_ss_hot_1v95_50p_sink | ss_hot_1v95 cload=50p isink=50u | at most 2 mV | 40 | 1 | 176.24 mV (10) | 4.4094 mV | 27.9 mV | -79.186 to 88.005 mV, outside | -0.1 sigma |
| release_tt_20p_sink | tt cload=20p isink=50u | at most 2 mV | 40 | 0 | 0.0029301 mV (36) | 0.0017226 mV | 0.000495 mV | 0.00023815 to 0.0032071 mV, inside | 4038.3 sigma |
| release_tt_30p_sink | tt cload=30p isink=50u | at most 2 mV | 40 | 0 | 0.0029122 mV (36) | 0.001714 mV | 0.000492 mV | 0.00023893 to 0.003189 mV, inside | 4064.2 sigma |
| release_tt_50p_sink | tt cload=50p isink=50u | at most 2 mV | 40 | 0 | 0.0028811 mV (36) | 0.0016952 mV | 0.000486 mV | 0.0002372 to 0.0031531 mV, inside | 4111.8 sigma |
| release_ff_hot_20p_sink | ff_hot cload=20p isink=50u | at most 2 mV | 40 | 0 | 0.0013158 mV (1) | 0.00072128 mV | 0.000263 mV | -6.8874e-05 to 0.0015114 mV, inside | 7590.7 sigma |
| release_ff_hot_30p_sink | ff_hot cload=30p isink=50u | at most 2 mV | 40 | 0 | 0.001312 mV (1) | 0.0007187 mV | 0.000263 mV | -6.906e-05 to 0.0015065 mV, inside | 7613.8 sigma |
| release_ff_hot_50p_sink | ff_hot cload=50p isink=50u | at most 2 mV | 40 | 0 | 0.0012974 mV (1) | 0.00071285 mV | 0.00026 mV | -6.6661e-05 to 0.0014924 mV, inside | 7694.4 sigma |
| release_ss_hot_1v95_30p_sink | ss_hot_1v95 cload=30p isink=50u | at most 2 mV | 120 | 3 | 213.76 mV (10) | 4.5709 mV | 29.3 mV | -83.246 to 92.388 mV, outside | -0.1 sigma |

## Every point

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak-to-peak output 15 to 20 us after the release, 20 pF, 50 uA from an ideal sink | at most 2 | 0.002688 | mV | ss_hot cload=20p isink=50u sample 36 | 0.00053167 | 0.002688 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 30 pF, 50 uA from an ideal sink | at most 2 | 0.0026777 | mV | ss_hot cload=30p isink=50u sample 36 | 0.00053165 | 0.0026777 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 50 pF, 50 uA from an ideal sink | at most 2 | 0.0026512 | mV | ss_hot cload=50p isink=50u sample 36 | 0.00052619 | 0.0026512 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 100 pF, 50 uA from an ideal sink | at most 2 | 0.0025951 | mV | ss_hot cload=100p isink=50u sample 13 | 0.00057675 | 0.0025951 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 30 pF, 50 uA through 24 kohm | at most 2 | 0.0027307 | mV | ss_hot cload=30p isink=0 sample 36 | 0.00053402 | 0.0027307 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 100 pF, 50 uA through 24 kohm | at most 2 | 0.0026329 | mV | ss_hot cload=100p isink=0 sample 36 | 0.00047001 | 0.0026329 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 20 pF, 50 uA from an ideal sink | at most 2 | 238.59 | mV | ss_hot_1v95 cload=20p isink=50u sample 10 | 0.0019576 | 238.59 | missed on the schematic |
| peak-to-peak output 15 to 20 us after the release, 30 pF, 50 uA from an ideal sink | at most 2 | 213.76 | mV | ss_hot_1v95 cload=30p isink=50u sample 10 | 0.0019511 | 213.76 | missed on the schematic |
| peak-to-peak output 15 to 20 us after the release, 50 pF, 50 uA from an ideal sink | at most 2 | 176.24 | mV | ss_hot_1v95 cload=50p isink=50u sample 10 | 0.0019347 | 176.24 | missed on the schematic |
| peak-to-peak output 15 to 20 us after the release, 20 pF, 50 uA from an ideal sink | at most 2 | 0.0029301 | mV | tt cload=20p isink=50u sample 36 | 0.0010103 | 0.0029301 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 30 pF, 50 uA from an ideal sink | at most 2 | 0.0029122 | mV | tt cload=30p isink=50u sample 36 | 0.0010059 | 0.0029122 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 50 pF, 50 uA from an ideal sink | at most 2 | 0.0028811 | mV | tt cload=50p isink=50u sample 36 | 0.00099536 | 0.0028811 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 20 pF, 50 uA from an ideal sink | at most 2 | 0.0013158 | mV | ff_hot cload=20p isink=50u sample 1 | 0.00031513 | 0.0013158 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 30 pF, 50 uA from an ideal sink | at most 2 | 0.001312 | mV | ff_hot cload=30p isink=50u sample 1 | 0.00031364 | 0.001312 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 50 pF, 50 uA from an ideal sink | at most 2 | 0.0012974 | mV | ff_hot cload=50p isink=50u sample 1 | 0.00031153 | 0.0012974 | met on the schematic |
