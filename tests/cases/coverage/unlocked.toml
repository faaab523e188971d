include = "limits.toml"
name = "coverage"

[[corner]]
name = "tt_125C_1v80"
lib = ["lib/jolk__tt_025C_1v80.lib"]
