# Load release over mismatch

Written by make release-mismatch on 2026-12-26 from the tables that signoff sim leaves in build/release_mismatch/spec/,
with the circuit and benches of commit d775544 and signoff's fixed seeds 1 to 40. The bench is benches/release.sp
at the corners of records/release_mismatch.toml: 50 uA to 10 mA and back with 200 ns edges, 20 us at
10 mA, and the rail read from 15 to 20 us after the release. Every figure comes from the extracted core
with the other blocks as schematics, although signoff's status words say "on the schematic" for every
row. A rail at rest reads a few microvolts, and one left in a cycle reads 100 mV or more.

| row | point | limit | samples | outside | worst (sample) | mean | sigma | mean ± 3 sigma | limit from the mean |
|---|---|---|---|---|---|---|---|---|---|
| release_ss_hot_20p_sink | ss_hot cload=20p isink=50u | at most 2 mV | 40 | 0 | 0.0029545 mV (8) | 0.0014304 mV | 0.0006 mV | -0.00036891 to 0.0032297 mV, inside | 3332.2 sigma |
| release_ss_hot_30p_sink | ss_hot cload=30p isink=50u | at most 2 mV | 40 | 0 | 0.002943 mV (8) | 0.0014245 mV | 0.000598 mV | -0.00036929 to 0.0032182 mV, inside | 3342.6 sigma |
| release_ss_hot_50p_sink | ss_hot cload=50p isink=50u | at most 2 mV | 40 | 0 | 0.0029224 mV (8) | 0.001412 mV | 0.000594 mV | -0.00036893 to 0.0031929 mV, inside | 3366.7 sigma |
| release_ss_hot_100p_sink | ss_hot cload=100p isink=50u | at most 2 mV | 40 | 0 | 0.0028375 mV (8) | 0.0013771 mV | 0.000574 mV | -0.00034473 to 0.003099 mV, inside | 3482.2 sigma |
| release_ss_hot_30p_resistor | ss_hot cload=30p isink=0 | at most 2 mV | 40 | 0 | 0.0029798 mV (8) | 0.0014397 mV | 0.000608 mV | -0.00038297 to 0.0032623 mV, inside | 3289.5 sigma |
| release_ss_hot_100p_resistor | ss_hot cload=100p isink=0 | at most 2 mV | 40 | 0 | 0.0028742 mV (8) | 0.0013862 mV | 0.000591 mV | -0.00038734 to 0.0031598 mV, inside | 3380.6 sigma |
| release_tt_20p_sink | tt cload=20p isink=50u | at most 2 mV | 40 | 0 | 0.0028052 mV (8) | 0.0017372 mV | 0.000466 mV | 0.00033986 to 0.0031346 mV, inside | 4290.0 sigma |
| release_tt_30p_sink | tt cload=30p isink=50u | at most 2 mV | 40 | 0 | 0.0027911 mV (8) | 0.0017289 mV | 0.000463 mV | 0.00033988 to 0.0031179 mV, inside | 4315.9 sigma |
| release_tt_50p_sink | tt cload=50p isink=50u | at most 2 mV | 40 | 0 | 0.0027546 mV (8) | 0.0017086 mV | 0.000458 mV | 0.00033525 to 0.003082 mV, inside | 4365.0 sigma |
| release_ff_hot_20p_sink | ff_hot cload=20p isink=50u | at most 2 mV | 40 | 0 | 0.0013878 mV (8) | 0.00074866 mV | 0.00027 mV | -6.0035e-05 to 0.0015573 mV, inside | 7416.6 sigma |
| release_ff_hot_30p_sink | ff_hot cload=30p isink=50u | at most 2 mV | 40 | 0 | 0.0013855 mV (8) | 0.0007463 mV | 0.000269 mV | -6.0859e-05 to 0.0015535 mV, inside | 7430.7 sigma |
| release_ff_hot_50p_sink | ff_hot cload=50p isink=50u | at most 2 mV | 40 | 0 | 0.0013716 mV (8) | 0.00073977 mV | 0.000266 mV | -5.894e-05 to 0.0015385 mV, inside | 7509.3 sigma |

## Every point

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak-to-peak output 15 to 20 us after the release, 20 pF, 50 uA from an ideal sink | at most 2 | 0.0029545 | mV | ss_hot cload=20p isink=50u sample 8 | 0.00061013 | 0.0029545 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 30 pF, 50 uA from an ideal sink | at most 2 | 0.002943 | mV | ss_hot cload=30p isink=50u sample 8 | 0.00060721 | 0.002943 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 50 pF, 50 uA from an ideal sink | at most 2 | 0.0029224 | mV | ss_hot cload=50p isink=50u sample 8 | 0.0006006 | 0.0029224 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 100 pF, 50 uA from an ideal sink | at most 2 | 0.0028375 | mV | ss_hot cload=100p isink=50u sample 8 | 0.00057376 | 0.0028375 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 30 pF, 50 uA through 24 kohm | at most 2 | 0.0029798 | mV | ss_hot cload=30p isink=0 sample 8 | 0.00060884 | 0.0029798 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 100 pF, 50 uA through 24 kohm | at most 2 | 0.0028742 | mV | ss_hot cload=100p isink=0 sample 8 | 0.00054813 | 0.0028742 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 20 pF, 50 uA from an ideal sink | at most 2 | 0.0028052 | mV | tt cload=20p isink=50u sample 8 | 0.00099705 | 0.0028052 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 30 pF, 50 uA from an ideal sink | at most 2 | 0.0027911 | mV | tt cload=30p isink=50u sample 8 | 0.00099258 | 0.0027911 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 50 pF, 50 uA from an ideal sink | at most 2 | 0.0027546 | mV | tt cload=50p isink=50u sample 8 | 0.00097793 | 0.0027546 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 20 pF, 50 uA from an ideal sink | at most 2 | 0.0013878 | mV | ff_hot cload=20p isink=50u sample 8 | 0.00037979 | 0.0013878 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 30 pF, 50 uA from an ideal sink | at most 2 | 0.0013855 | mV | ff_hot cload=30p isink=50u sample 8 | 0.00037833 | 0.0013855 | met on the schematic |
| peak-to-peak output 15 to 20 us after the release, 50 pF, 50 uA from an ideal sink | at most 2 | 0.0013716 | mV | ff_hot cload=50p isink=50u sample 8 | 0.00037537 | 0.0013716 | met on the schematic |
