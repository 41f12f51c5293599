kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddd = 1.8}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85
res = "high"
cap = "high"
params = {vddd = 1.62}

[[spec]]
name = "p1db"
figure = "large_signal.p1db_dbm"
min = 8
unit = "dBm"

[[spec]]
name = "p1db_package_mismatch"
figure = "large_signal.package_p1db_dbm"
min = 6
samples = 20
