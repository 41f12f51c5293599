include = "pa.limits.toml"

[[goal]]
figure = "spec.odd_margin"
min = 45
