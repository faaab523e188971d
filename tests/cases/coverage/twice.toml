include = "twice_limits.toml"
name = "coverage_twice"
