include = "pa.limits.toml"

[[spec]]
name = "p1db_package"
figure = "large_signal.package_p1db_dbm"
unit = "dBm"
min = 8
corners = ["tt", "ss_hot", "ss_cold_plow", "sf_hot_high"]
reason = "the least P1dB in the package lies at 3.0 V"
stretch = true

[[goal]]
figure = "spec.p1db_package"
min = 9

[[spec]]
name = "output_loss"
figure = "large_signal.output_loss_db"
unit = "dB"
stretch = true

[[goal]]
figure = "spec.output_loss"
