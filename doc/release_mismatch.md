# Load release over mismatch

Written by make release-mismatch on 2026-12-25 from the tables that signoff sim leaves in build/release_mismatch/spec/,
with the circuit and benches of commit 490b735 and signoff's fixed seeds 1 to 30. The bench is benches/release.sp
at ss_hot: 50 uA to 10 mA and back with 200 ns edges, 20 us at 10 mA, and the rail read from 15 to 20 us
after the release. Every figure comes from the extracted core with the other blocks as schematics,
although signoff's status words say "on the schematic" for every row. A rail at rest reads a few
microvolts, and one left in a cycle reads 100 mV or more.

| row | point | limit | samples | outside | worst (sample) | mean | sigma | mean ± 3 sigma | limit from the mean |
|---|---|---|---|---|---|---|---|---|---|
| release_30p_sink | ss_hot cload=30p isink=50u | at most 2 mV | 30 | 0 | 0.0024732 mV (8) | 0.0013215 mV | 0.000522 mV | -0.0002452 to 0.0028883 mV, inside | 3827.0 sigma |
| release_30p_resistor | ss_hot cload=30p isink=0 | at most 2 mV | 30 | 0 | 0.0024925 mV (8) | 0.0013357 mV | 0.000531 mV | -0.00025672 to 0.002928 mV, inside | 3765.4 sigma |
| release_100p_sink | ss_hot cload=100p isink=50u | at most 2 mV | 30 | 0 | 0.002391 mV (8) | 0.0012744 mV | 0.000508 mV | -0.0002507 to 0.0027994 mV, inside | 3931.8 sigma |
| release_100p_resistor | ss_hot cload=100p isink=0 | at most 2 mV | 30 | 0 | 0.0024155 mV (8) | 0.0012894 mV | 0.000516 mV | -0.00025787 to 0.0028366 mV, inside | 3875.3 sigma |

## Every point

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak-to-peak output 15 to 20 us after the release, 30 pF, 50 uA from an ideal sink | at most 2 | 0.0024732 | mV | ss_hot cload=30p isink=50u sample 8 | 0.00059497 | 0.0024732 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 30 pF, 50 uA through 24 kohm | at most 2 | 0.0024925 | mV | ss_hot cload=30p isink=0 sample 8 | 0.00059818 | 0.0024925 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 100 pF, 50 uA from an ideal sink | at most 2 | 0.002391 | mV | ss_hot cload=100p isink=50u sample 8 | 0.00056314 | 0.002391 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 100 pF, 50 uA through 24 kohm | at most 2 | 0.0024155 | mV | ss_hot cload=100p isink=0 sample 8 | 0.00056944 | 0.0024155 | met on the schematic |
