* four fingers of a cascode, drawn with alternating drains, and two of a thin device, as Magic writes them
.subckt pair G VCAS D VSS
X0 D VCAS mid VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=0.5
X1 mid VCAS D VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.0875 pd=7.79 as=2.175 ps=15.58 w=7.5 l=0.5
X2 D VCAS mid VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=0.5
X3 mid VCAS D VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.58 as=0.5 ps=7.79 w=7.5 l=0.5
X4 mid G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.0 as=1.2 ps=8.0 w=3.75 l=0.15
X5 VSS G mid VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.0 as=0.6 ps=4.0
+ w=3.75 l=0.15
X6 D VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 D mid 5.79e-14
.ends pair
