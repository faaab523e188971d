include = "corners_limits.toml"
name = "coverage_corners"

[[corner]]
name = "tt_n40C_1v80"
lib = ["lib/jolk__tt_n40C_1v80.lib"]
