# Load step against rail capacitance and dwell

Written by make loadstep-sweep from the values and the table that signoff sim leaves in
build/loadstep_sweep/spec. The corners are those of records/loadstep_sweep.toml, and every figure
comes from the schematic. load_step_cload is the single step of benches/loadstep.sp at each rail
capacitance. load_step_dwell is a second step after the given time at 50 uA, from
benches/loadstep_repeat.sp with 100 pF. Figures are peak deviations in mV against the limit of
150 mV.

## Peak deviation by corner

| row | point | tt | ss_cold | ss_hot | ff_cold | ff_hot | worst |
|---|---|---|---|---|---|---|---|
| load_step_cload | cload=0 | 191.8 (miss) | 170.0 (miss) | 223.7 (miss) | 164.2 (miss) | 217.9 (miss) | 223.7 (ss_hot) |
| load_step_cload | cload=10p | 165.6 (miss) | 151.4 (miss) | 193.6 (miss) | 143.9 | 184.1 (miss) | 193.6 (ss_hot) |
| load_step_cload | cload=30p | 152.6 (miss) | 146.3 | 173.9 (miss) | 136.6 | 167.5 (miss) | 173.9 (ss_hot) |
| load_step_cload | cload=100p | 131.7 | 129.3 | 147.0 | 122.9 | 143.3 | 147.0 (ss_hot) |
| load_step_dwell | cload=100p dwell=1u | 112.5 | 102.7 | 128.8 | 127.2 | 140.0 | 140.0 (ff_hot) |
| load_step_dwell | cload=100p dwell=3u | 130.6 | 128.3 | 146.2 | 122.2 | 142.2 | 146.2 (ss_hot) |
| load_step_dwell | cload=100p dwell=20u | 131.7 | 129.3 | 147.0 | 122.9 | 143.3 | 147.0 (ss_hot) |

## Rows as signoff judged them

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak output deviation for a 50 uA to 10 mA step and back with 200 ns edges, against the rail capacitance | at most 150 | 223.69 | mV | ss_hot cload=0 | 122.89 | 223.69 | missed on the schematic |
| peak output deviation for a second step after a dwell at 50 uA, with 100 pF | at most 150 | 147.01 | mV | ss_hot cload=100p dwell=20u | 102.71 | 147.01 | met on the schematic |
