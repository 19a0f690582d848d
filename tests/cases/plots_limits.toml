kind = "models"

[[corner]]
name = "ss_cold"
vdd = 1.5

[[spec]]
name = "dropout"
figure = "regulation.vout_heavy_v"
min = 1.17
unit = "V"

[[spec]]
name = "mismatch"
figure = "regulation.vout_heavy_v"
min = 1.15
max = 1.25
unit = "V"
samples = 30
