# Load release over mismatch

Written by make release-mismatch on 2026-12-26 from the tables that signoff sim leaves in build/release_mismatch/spec/,
with the circuit and benches of commit 2e108a2 and signoff's fixed seeds 1 to 40. The bench is benches/release.sp
at the corners of records/release_mismatch.toml: 50 uA to 10 mA and back with 200 ns edges, 20 us at
10 mA, and the rail read from 15 to 20 us after the release. Every figure comes from the extracted core
with the other blocks as schematics, although signoff's status words say "on the schematic" for every
row. A rail at rest reads a few microvolts, and one left in a cycle reads 100 mV or more.

| row | point | limit | samples | outside | worst (sample) | mean | sigma | mean ± 3 sigma | limit from the mean |
|---|---|---|---|---|---|---|---|---|---|
| release_ss_hot_20p_sink | ss_hot cload=20p isink=50u | at most 2 mV | 40 | 0 | 0.0027629 mV (8) | 0.0013386 mV | 0.00056 mV | -0.00034197 to 0.0030191 mV, inside | 3567.9 sigma |
| release_ss_hot_30p_sink | ss_hot cload=30p isink=50u | at most 2 mV | 40 | 0 | 0.0027568 mV (8) | 0.0013334 mV | 0.000559 mV | -0.00034338 to 0.0030103 mV, inside | 3575.8 sigma |
| release_ss_hot_50p_sink | ss_hot cload=50p isink=50u | at most 2 mV | 40 | 0 | 0.002736 mV (8) | 0.0013216 mV | 0.000555 mV | -0.00034331 to 0.0029865 mV, inside | 3601.4 sigma |
| release_ss_hot_100p_sink | ss_hot cload=100p isink=50u | at most 2 mV | 40 | 0 | 0.0026559 mV (8) | 0.0012918 mV | 0.000533 mV | -0.00030855 to 0.0028921 mV, inside | 3746.8 sigma |
| release_ss_hot_30p_resistor | ss_hot cload=30p isink=0 | at most 2 mV | 40 | 0 | 0.0027885 mV (8) | 0.0013466 mV | 0.000567 mV | -0.00035574 to 0.0030489 mV, inside | 3522.2 sigma |
| release_ss_hot_100p_resistor | ss_hot cload=100p isink=0 | at most 2 mV | 40 | 0 | 0.0026861 mV (8) | 0.0012964 mV | 0.000552 mV | -0.00036113 to 0.0029538 mV, inside | 3617.6 sigma |
| release_tt_20p_sink | tt cload=20p isink=50u | at most 2 mV | 40 | 0 | 0.0026033 mV (8) | 0.0016138 mV | 0.000431 mV | 0.00032164 to 0.002906 mV, inside | 4639.6 sigma |
| release_tt_30p_sink | tt cload=30p isink=50u | at most 2 mV | 40 | 0 | 0.0025891 mV (8) | 0.0016061 mV | 0.000428 mV | 0.00032183 to 0.0028903 mV, inside | 4668.3 sigma |
| release_tt_50p_sink | tt cload=50p isink=50u | at most 2 mV | 40 | 0 | 0.0025551 mV (8) | 0.0015876 mV | 0.000423 mV | 0.00031821 to 0.002857 mV, inside | 4723.0 sigma |
| release_ff_hot_20p_sink | ff_hot cload=20p isink=50u | at most 2 mV | 40 | 0 | 0.0013175 mV (8) | 0.00071141 mV | 0.000256 mV | -5.5959e-05 to 0.0014788 mV, inside | 7816.2 sigma |
| release_ff_hot_30p_sink | ff_hot cload=30p isink=50u | at most 2 mV | 40 | 0 | 0.0013146 mV (8) | 0.00070917 mV | 0.000255 mV | -5.6603e-05 to 0.001475 mV, inside | 7832.4 sigma |
| release_ff_hot_50p_sink | ff_hot cload=50p isink=50u | at most 2 mV | 40 | 0 | 0.0013021 mV (8) | 0.00070335 mV | 0.000253 mV | -5.4818e-05 to 0.0014615 mV, inside | 7911.0 sigma |

## Every point

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak-to-peak output 15 to 20 us after the release, 20 pF, 50 uA from an ideal sink | at most 2 | 0.0027629 | mV | ss_hot cload=20p isink=50u sample 8 | 0.00057078 | 0.0027629 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 30 pF, 50 uA from an ideal sink | at most 2 | 0.0027568 | mV | ss_hot cload=30p isink=50u sample 8 | 0.00056842 | 0.0027568 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 50 pF, 50 uA from an ideal sink | at most 2 | 0.002736 | mV | ss_hot cload=50p isink=50u sample 8 | 0.00056312 | 0.002736 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 100 pF, 50 uA from an ideal sink | at most 2 | 0.0026559 | mV | ss_hot cload=100p isink=50u sample 8 | 0.00053811 | 0.0026559 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 30 pF, 50 uA through 24 kohm | at most 2 | 0.0027885 | mV | ss_hot cload=30p isink=0 sample 8 | 0.0005698 | 0.0027885 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 100 pF, 50 uA through 24 kohm | at most 2 | 0.0026861 | mV | ss_hot cload=100p isink=0 sample 8 | 0.00050839 | 0.0026861 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 20 pF, 50 uA from an ideal sink | at most 2 | 0.0026033 | mV | tt cload=20p isink=50u sample 8 | 0.00092442 | 0.0026033 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 30 pF, 50 uA from an ideal sink | at most 2 | 0.0025891 | mV | tt cload=30p isink=50u sample 8 | 0.00092084 | 0.0025891 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 50 pF, 50 uA from an ideal sink | at most 2 | 0.0025551 | mV | tt cload=50p isink=50u sample 8 | 0.00090721 | 0.0025551 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 20 pF, 50 uA from an ideal sink | at most 2 | 0.0013175 | mV | ff_hot cload=20p isink=50u sample 8 | 0.0003611 | 0.0013175 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 30 pF, 50 uA from an ideal sink | at most 2 | 0.0013146 | mV | ff_hot cload=30p isink=50u sample 8 | 0.00035991 | 0.0013146 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 50 pF, 50 uA from an ideal sink | at most 2 | 0.0013021 | mV | ff_hot cload=50p isink=50u sample 8 | 0.00035723 | 0.0013021 | met on the schematic |
