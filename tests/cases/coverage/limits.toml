kind = "models"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ff_n40C_1v95"
process = "ff"
vdd = 1.95
temp = -40

[[corner]]
name = "ss_n40C_1v60"
process = "ss"
vdd = 1.6
temp = -40
