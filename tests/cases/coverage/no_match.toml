include = "limits.toml"
name = "coverage"

[[corner]]
name = "tt_025C_1v80"
lib = ["lib/jolk__tt_025C_1v80.lib"]

[[corner]]
name = "ff_n40C_1v95"
lib = ["lib/jolk__ff_n40C_1v95.lib"]
