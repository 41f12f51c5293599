kind = "models"
kit = "sky130"

[[spec]]
name = "odd_loop_gain_mismatch"
figure = "odd_loop.loop_gain_max"
max = 0.6
samples = 20

[[spec]]
name = "odd_loop_gain"
figure = "odd_loop.loop_gain_max"
max = 0.5
