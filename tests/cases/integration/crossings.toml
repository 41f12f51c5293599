include = "pa.toml"
name = "crossings"

[[corner]]
name = "sf_hot_low"
process = "sf"
vdd = 3.0
temp = 85
params = {vddd = 1.62}
