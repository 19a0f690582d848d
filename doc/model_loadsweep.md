# Model load step against rail capacitance

We run the Verilog-A model through the load step of the model bench (50 uA to 10 mA and back, 200 ns
edges) at eleven rail capacitances from 0 to 100 pF. At every corner the model carries the parameters
that the bench fitted at 100 pF, so the rows below 100 pF show how far one fit holds over the range.
The transistors' figures at 0, 10, 30 and 100 pF come from the same bench runs.

Written by make model-loadsweep, commit 7f4297c, 2026-12-26. The fits come from make model-fits, commit 7f4297c, 2026-12-26, in build/model_fits.
The transistor figures come from the extracted core with the other blocks as schematics, and all
others from the model. The undershoot error is the gap between model and transistors over the
transistors' undershoot, and an error above the specification's 20 percent is marked as a miss.

## With the fit at 100 pF

### tt

| rail capacitance (pF) | undershoot, model (mV) | undershoot, transistors (mV) | undershoot error (%) | overshoot, model (mV) | overshoot, transistors (mV) |
|---|---|---|---|---|---|
| 0 | 160.2 | 169.9 | 5.71 | 229.6 | 198.8 |
| 5 | 175.4 | - | - | 198.3 | - |
| 10 | 172.8 | 187.1 | 7.62 | 184.8 | 155.7 |
| 15 | 171.1 | - | - | 176.0 | - |
| 20 | 168.9 | - | - | 169.5 | - |
| 30 | 164.3 | 178.8 | 8.09 | 160.0 | 134.4 |
| 40 | 160.6 | - | - | 153.3 | - |
| 50 | 157.5 | - | - | 148.0 | - |
| 60 | 154.9 | - | - | 143.7 | - |
| 80 | 151.1 | - | - | 136.9 | - |
| 100 | 147.9 | 163.1 | 9.33 | 131.7 | 111.3 |

### ss_cold

| rail capacitance (pF) | undershoot, model (mV) | undershoot, transistors (mV) | undershoot error (%) | overshoot, model (mV) | overshoot, transistors (mV) |
|---|---|---|---|---|---|
| 0 | 149.6 | 155.4 | 3.74 | 242.1 | 173.1 |
| 5 | 164.3 | - | - | 220.8 | - |
| 10 | 166.9 | 177.2 | 5.83 | 210.1 | 138.8 |
| 15 | 167.7 | - | - | 202.7 | - |
| 20 | 167.8 | - | - | 197.1 | - |
| 30 | 166.1 | 179.1 | 7.26 | 188.6 | 120.1 |
| 40 | 164.8 | - | - | 182.3 | - |
| 50 | 163.2 | - | - | 177.2 | - |
| 60 | 161.6 | - | - | 172.8 | - |
| 80 | 159.2 | - | - | 165.9 | - |
| 100 | 156.9 | 171.5 | 8.51 | 160.4 | 99.5 |

### ss_hot

| rail capacitance (pF) | undershoot, model (mV) | undershoot, transistors (mV) | undershoot error (%) | overshoot, model (mV) | overshoot, transistors (mV) |
|---|---|---|---|---|---|
| 0 | 193.7 | 206.1 | 6.02 | 253.5 | 229.8 |
| 5 | 207.3 | - | - | 229.2 | - |
| 10 | 207.4 | 224.0 | 7.39 | 214.8 | 184.0 |
| 15 | 204.5 | - | - | 204.9 | - |
| 20 | 201.8 | - | - | 197.3 | - |
| 30 | 197.6 | 212.8 | 7.16 | 186.1 | 158.3 |
| 40 | 193.2 | - | - | 178.0 | - |
| 50 | 189.9 | - | - | 171.7 | - |
| 60 | 187.5 | - | - | 166.5 | - |
| 80 | 182.7 | - | - | 158.4 | - |
| 100 | 179.4 | 193.8 | 7.43 | 152.2 | 130.2 |

### ff_cold

| rail capacitance (pF) | undershoot, model (mV) | undershoot, transistors (mV) | undershoot error (%) | overshoot, model (mV) | overshoot, transistors (mV) |
|---|---|---|---|---|---|
| 0 | 129.4 | 141.1 | 8.27 | 183.9 | 166.9 |
| 5 | 142.6 | - | - | 159.4 | - |
| 10 | 142.0 | 155.2 | 8.49 | 148.4 | 133.4 |
| 15 | 141.2 | - | - | 141.2 | - |
| 20 | 139.1 | - | - | 135.8 | - |
| 30 | 134.9 | 149.9 | 9.98 | 128.0 | 116.1 |
| 40 | 132.5 | - | - | 122.4 | - |
| 50 | 130.7 | - | - | 118.0 | - |
| 60 | 128.3 | - | - | 114.4 | - |
| 80 | 125.4 | - | - | 108.8 | - |
| 100 | 122.8 | 138.9 | 11.61 | 104.4 | 97.2 |

### ff_hot

| rail capacitance (pF) | undershoot, model (mV) | undershoot, transistors (mV) | undershoot error (%) | overshoot, model (mV) | overshoot, transistors (mV) |
|---|---|---|---|---|---|
| 0 | 180.5 | 193.5 | 6.69 | 260.2 | 226.3 |
| 5 | 191.9 | - | - | 223.2 | - |
| 10 | 191.1 | 204.6 | 6.60 | 207.8 | 175.1 |
| 15 | 186.4 | - | - | 197.8 | - |
| 20 | 182.7 | - | - | 190.6 | - |
| 30 | 175.3 | 191.3 | 8.35 | 180.0 | 150.4 |
| 40 | 171.1 | - | - | 172.4 | - |
| 50 | 167.5 | - | - | 166.5 | - |
| 60 | 163.8 | - | - | 161.7 | - |
| 80 | 158.6 | - | - | 154.1 | - |
| 100 | 155.2 | 171.9 | 9.70 | 148.3 | 124.3 |

The error exceeds 20 percent at 0 of the 20 points that have figures of both.
The largest is 11.61 percent, at ff_cold with 100 pF, where the model reads 122.8 mV and the transistors 138.9 mV.

The overshoot has no limit in the specification. The model overshoots more than the transistors at 20 of the 20 points that have both, and the largest gap is +61.3 percent, at ss_cold with 100 pF (160.4 mV against 99.5 mV).

## With each capacitance's own fit

These are the bench's own figures, with the model fitted at the capacitance that it runs at. The
specification's row holds this error at 0 and 100 pF.

| corner | rail capacitance (pF) | undershoot, model (mV) | undershoot, transistors (mV) | undershoot error (%) | overshoot, model (mV) | overshoot, transistors (mV) |
|---|---|---|---|---|---|---|
| tt | 0 | 162.0 | 169.9 | 4.68 | 228.8 | 198.8 |
| tt | 10 | 173.6 | 187.1 | 7.23 | 184.2 | 155.7 |
| tt | 30 | 163.1 | 178.8 | 8.76 | 164.1 | 134.4 |
| tt | 100 | 147.9 | 163.1 | 9.33 | 131.7 | 111.3 |
| ss_cold | 0 | 148.5 | 155.4 | 4.47 | 227.3 | 173.1 |
| ss_cold | 10 | 162.0 | 177.2 | 8.54 | 209.3 | 138.8 |
| ss_cold | 30 | 162.7 | 179.1 | 9.14 | 170.5 | 120.1 |
| ss_cold | 100 | 156.9 | 171.5 | 8.49 | 160.4 | 99.5 |
| ss_hot | 0 | 193.0 | 206.1 | 6.36 | 263.5 | 229.8 |
| ss_hot | 10 | 206.1 | 224.0 | 8.00 | 215.9 | 184.0 |
| ss_hot | 30 | 193.8 | 212.8 | 8.91 | 183.6 | 158.3 |
| ss_hot | 100 | 179.4 | 193.8 | 7.41 | 152.2 | 130.2 |
| ff_cold | 0 | 130.8 | 141.1 | 7.33 | 187.1 | 166.9 |
| ff_cold | 10 | 142.4 | 155.2 | 8.20 | 151.4 | 133.4 |
| ff_cold | 30 | 134.3 | 149.9 | 10.42 | 129.9 | 116.1 |
| ff_cold | 100 | 122.8 | 138.9 | 11.63 | 104.4 | 97.2 |
| ff_hot | 0 | 182.7 | 193.5 | 5.59 | 253.8 | 226.3 |
| ff_hot | 10 | 188.8 | 204.6 | 7.71 | 212.7 | 175.1 |
| ff_hot | 30 | 175.8 | 191.3 | 8.09 | 173.1 | 150.4 |
| ff_hot | 100 | 155.2 | 171.9 | 9.70 | 148.3 | 124.3 |

The largest error with each capacitance's own fit is 11.63 percent, at ff_cold with 100 pF.

