include = "pa.limits.toml"

[[spec]
name = "odd_margin"
min = 45
