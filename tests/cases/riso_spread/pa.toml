include = "pa.limits.toml"

[[spec]]
name = "odd_margin"
figure = "odd_loop.odd_margin_deg"
unit = "deg"
min = 45
stretch = true

[[goal]]
figure = "spec.odd_margin"
min = 45
