# Model load step against rail capacitance

We run the Verilog-A model through the load step of the model bench (50 uA to 10 mA and back, 200 ns
edges) at eleven rail capacitances from 0 to 100 pF. At every corner the model carries the parameters
that the bench fitted at 100 pF, so the rows below 100 pF show how far one fit holds over the range.
The transistors' figures at 0, 10, 30 and 100 pF come from the same bench runs.

Written by make model-loadsweep, commit 31049ed, 2026-12-25. The fits come from make model-fits, commit 3c722dd, 2026-12-25, in build/model_fits.
The transistor figures come from the extracted core with the other blocks as schematics, and all
others from the model. The undershoot error is the gap between model and transistors over the
transistors' undershoot, and an error above the specification's 20 percent is marked as a miss.

## With the fit at 100 pF

### tt

| rail capacitance (pF) | undershoot, model (mV) | undershoot, transistors (mV) | undershoot error (%) | overshoot, model (mV) | overshoot, transistors (mV) |
|---|---|---|---|---|---|
| 0 | 156.5 | 185.8 | 15.79 | 261.3 | 201.1 |
| 5 | 161.4 | - | - | 230.0 | - |
| 10 | 163.7 | 200.0 | 18.16 | 216.5 | 158.9 |
| 15 | 166.2 | - | - | 207.9 | - |
| 20 | 166.7 | - | - | 201.5 | - |
| 30 | 168.8 | 186.6 | 9.51 | 191.9 | 137.3 |
| 40 | 169.4 | - | - | 184.4 | - |
| 50 | 169.7 | - | - | 178.1 | - |
| 60 | 169.8 | - | - | 172.9 | - |
| 80 | 170.6 | - | - | 164.5 | - |
| 100 | 170.8 | 161.6 | 5.67 | 158.0 | 113.7 |

### ss_cold

| rail capacitance (pF) | undershoot, model (mV) | undershoot, transistors (mV) | undershoot error (%) | overshoot, model (mV) | overshoot, transistors (mV) |
|---|---|---|---|---|---|
| 0 | 180.2 | 168.9 | 6.71 | 256.0 | 178.7 |
| 5 | 179.7 | - | - | 239.8 | - |
| 10 | 179.4 | 188.1 | 4.63 | 230.9 | 145.1 |
| 15 | 179.1 | - | - | 224.9 | - |
| 20 | 178.9 | - | - | 220.3 | - |
| 30 | 178.5 | 187.3 | 4.68 | 213.4 | 126.4 |
| 40 | 178.2 | - | - | 208.3 | - |
| 50 | 177.9 | - | - | 204.2 | - |
| 60 | 177.7 | - | - | 200.8 | - |
| 80 | 177.2 | - | - | 195.2 | - |
| 100 | 176.9 | 171.9 | 2.90 | 190.8 | 105.3 |

### ss_hot

| rail capacitance (pF) | undershoot, model (mV) | undershoot, transistors (mV) | undershoot error (%) | overshoot, model (mV) | overshoot, transistors (mV) |
|---|---|---|---|---|---|
| 0 | 245.9 | 223.6 | 9.96 | 265.2 | 232.8 |
| 5 | 244.5 | - | - | 250.2 | - |
| 10 | 243.5 | 239.8 | 1.54 | 242.8 | 188.7 |
| 15 | 242.7 | - | - | 238.3 | - |
| 20 | 242.1 | - | - | 235.1 | - |
| 30 | 241.1 | 224.0 | 7.63 | 230.5 | 162.9 |
| 40 | 240.2 | - | - | 227.0 | - |
| 50 | 239.5 | - | - | 223.9 | - |
| 60 | 238.8 | - | - | 221.2 | - |
| 80 | 237.8 | - | - | 216.6 | - |
| 100 | 236.9 | 192.3 | 23.20 (miss) | 212.6 | 134.3 |

### ff_cold

| rail capacitance (pF) | undershoot, model (mV) | undershoot, transistors (mV) | undershoot error (%) | overshoot, model (mV) | overshoot, transistors (mV) |
|---|---|---|---|---|---|
| 0 | 150.8 | 152.6 | 1.15 | 199.7 | 169.0 |
| 5 | 150.9 | - | - | 175.6 | - |
| 10 | 150.9 | 165.5 | 8.82 | 164.8 | 135.9 |
| 15 | 150.9 | - | - | 157.5 | - |
| 20 | 150.9 | - | - | 152.0 | - |
| 30 | 150.9 | 156.2 | 3.41 | 143.9 | 118.3 |
| 40 | 150.8 | - | - | 137.9 | - |
| 50 | 150.8 | - | - | 133.1 | - |
| 60 | 150.8 | - | - | 129.2 | - |
| 80 | 150.7 | - | - | 123.1 | - |
| 100 | 150.6 | 136.3 | 10.51 | 118.3 | 99.0 |

### ff_hot

| rail capacitance (pF) | undershoot, model (mV) | undershoot, transistors (mV) | undershoot error (%) | overshoot, model (mV) | overshoot, transistors (mV) |
|---|---|---|---|---|---|
| 0 | 163.3 | 208.1 | 21.51 (miss) | 274.0 | 228.1 |
| 5 | 167.5 | - | - | 239.2 | - |
| 10 | 169.3 | 215.6 | 21.49 (miss) | 224.7 | 177.8 |
| 15 | 169.7 | - | - | 215.5 | - |
| 20 | 169.9 | - | - | 208.7 | - |
| 30 | 170.6 | 194.7 | 12.39 | 198.8 | 152.9 |
| 40 | 171.5 | - | - | 191.4 | - |
| 50 | 171.6 | - | - | 185.4 | - |
| 60 | 171.3 | - | - | 180.3 | - |
| 80 | 171.4 | - | - | 172.0 | - |
| 100 | 172.0 | 164.1 | 4.82 | 165.5 | 126.4 |

The error exceeds 20 percent at 3 of the 20 points that have figures of both.
The largest is 23.20 percent, at ss_hot with 100 pF, where the model reads 236.9 mV and the transistors 192.3 mV.

The overshoot has no limit in the specification. The model overshoots more than the transistors at 20 of the 20 points that have both, and the largest gap is +81.2 percent, at ss_cold with 100 pF (190.8 mV against 105.3 mV).

## With each capacitance's own fit

These are the bench's own figures, with the model fitted at the capacitance that it runs at. The
specification's row holds this error at 0 and 100 pF.

| corner | rail capacitance (pF) | undershoot, model (mV) | undershoot, transistors (mV) | undershoot error (%) | overshoot, model (mV) | overshoot, transistors (mV) |
|---|---|---|---|---|---|---|
| tt | 0 | 184.9 | 185.8 | 0.52 | 260.0 | 201.1 |
| tt | 10 | 167.3 | 200.0 | 16.34 | 214.6 | 158.9 |
| tt | 30 | 168.4 | 186.6 | 9.75 | 191.0 | 137.3 |
| tt | 100 | 170.8 | 161.6 | 5.66 | 158.0 | 113.7 |
| ss_cold | 0 | 192.7 | 168.9 | 14.10 | 252.4 | 178.7 |
| ss_cold | 10 | 191.2 | 188.1 | 1.64 | 226.4 | 145.1 |
| ss_cold | 30 | 194.5 | 187.3 | 3.84 | 209.3 | 126.4 |
| ss_cold | 100 | 176.9 | 171.9 | 2.91 | 190.8 | 105.3 |
| ss_hot | 0 | 217.4 | 223.6 | 2.78 | 264.5 | 232.8 |
| ss_hot | 10 | 220.9 | 239.8 | 7.88 | 241.9 | 188.7 |
| ss_hot | 30 | 231.1 | 224.0 | 3.13 | 229.6 | 162.9 |
| ss_hot | 100 | 236.9 | 192.3 | 23.21 (miss) | 212.6 | 134.3 |
| ff_cold | 0 | 134.2 | 152.6 | 12.05 | 200.8 | 169.0 |
| ff_cold | 10 | 133.6 | 165.5 | 19.30 | 166.1 | 135.9 |
| ff_cold | 30 | 133.0 | 156.2 | 14.86 | 145.8 | 118.3 |
| ff_cold | 100 | 150.6 | 136.3 | 10.53 | 118.3 | 99.0 |
| ff_hot | 0 | 166.5 | 208.1 | 20.01 (miss) | 273.4 | 228.1 |
| ff_hot | 10 | 174.0 | 215.6 | 19.30 | 227.1 | 177.8 |
| ff_hot | 30 | 170.2 | 194.7 | 12.58 | 196.8 | 152.9 |
| ff_hot | 100 | 172.0 | 164.1 | 4.80 | 165.5 | 126.4 |

The largest error with each capacitance's own fit is 23.21 percent, at ss_hot with 100 pF.

