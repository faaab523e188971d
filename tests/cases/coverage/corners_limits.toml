kind = "models"

[[corner]]
name = "tt_n40C_1v80"
process = "tt"
vdd = 1.8
temp = -40

[[corner]]
name = "ff_125C_1v95"
process = "ff"
vdd = 1.95
temp = 125
