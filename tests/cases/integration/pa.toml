include = "pa.limits.toml"

[[corner]]
name = "ss_cold_plow"
process = "ss"
vdd = 3.0
temp = -20
res = "low"
cap = "low"
params = {vddd = 1.62}

[[spec]]
name = "p1db_package"
figure = "large_signal.package_p1db_dbm"
unit = "dBm"
min = 8
corners = ["tt", "ss_cold_plow"]
reason = "test case"
stretch = true

[[spec]]
name = "drain_efficiency_package"
figure = "large_signal.package_drain_eff_pct"
unit = "%"
min = 20
stretch = true
