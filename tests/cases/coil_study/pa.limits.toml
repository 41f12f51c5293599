kind = "models"
kit = "sky130"

[[spec]]
name = "function_typical"
figure = "drive.pout_dbm"
min = 8
unit = "dBm"
corners = ["tt"]
reason = "the main function at the typical corner alone"

[[spec]]
name = "p1db"
figure = "large_signal.p1db_dbm"
min = 8
unit = "dBm"

[[spec]]
name = "odd_loop_gain"
figure = "odd_loop.loop_gain_max"
max = 0.5

[[spec]]
name = "odd_loop_gain_mismatch"
figure = "odd_loop.loop_gain_max"
max = 0.5
samples = 20

[[spec]]
name = "hd3"
figure = "large_signal.hd3_dbc"
max = -30
unit = "dBc"
stretch = true

[[spec]]
name = "iq_untrimmed"
figure = "iq_trim.iq_midscale_ma"
unit = "mA"
stretch = true
