* pa_match as signoff lists it, with its feed coil and loss resistor
.subckt pa_match IN OUT VDDPA VSS
L1 IN coil 8.28n m=1
R1_loss coil VDDPA 8.50 m=1
XC1 IN OUT sky130_fd_pr__cap_mim_m3_1 w=55 l=55 mf=3 m=3
.ends pa_match
