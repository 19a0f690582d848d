kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.5

[[spec]]
name = "model_agreement"
figure = "model.undershoot_error_pct"
max = 20
