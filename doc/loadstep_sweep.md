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
| load_step_cload | cload=0 | 191.3 (miss) | 169.6 (miss) | 223.0 (miss) | 163.8 (miss) | 217.0 (miss) | 223.0 (ss_hot) |
| load_step_cload | cload=10p | 167.0 (miss) | 153.9 (miss) | 277.7 (miss) | 145.0 | 186.3 (miss) | 277.7 (ss_hot) |
| load_step_cload | cload=30p | 154.9 (miss) | 148.5 | 213.3 (miss) | 137.6 | 169.0 (miss) | 213.3 (ss_hot) |
| load_step_cload | cload=100p | 133.5 | 131.4 | 149.9 | 123.8 | 144.6 | 149.9 (ss_hot) |
| load_step_dwell | cload=100p dwell=1u | 120.0 | 102.3 | 128.2 | 129.9 | 126.6 | 129.9 (ff_cold) |
| load_step_dwell | cload=100p dwell=3u | 132.2 | 130.5 | 149.4 | 123.1 | 143.0 | 149.4 (ss_hot) |
| load_step_dwell | cload=100p dwell=20u | 133.5 | 131.4 | 149.9 | 123.8 | 144.6 | 149.9 (ss_hot) |

## Rows as signoff judged them

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak output deviation for a 50 uA to 10 mA step and back with 200 ns edges, against the rail capacitance | at most 150 | 277.74 | mV | ss_hot cload=10p | 123.82 | 277.74 | missed on the schematic |
| peak output deviation for a second step after a dwell at 50 uA, with 100 pF | at most 150 | 149.87 | mV | ss_hot cload=100p dwell=20u | 102.27 | 149.87 | met on the schematic |
