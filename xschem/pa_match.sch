v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FEED COIL} 100 -360 0 0 0.4 0.4 {}
C {devices/ind.sym} 100 -200 0 0 {name=L1
m=1
value=7.19n}
T {DC feed, tuned by C3 and the series MIM} 130 -250 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 100 -230 0 0 {name=p1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 100 -170 0 0 {name=p2 sig_type=std_logic lab=coil}
C {devices/res.sym} 200 -200 0 0 {name=R1_loss
value=7.38
m=1}
T {Q of 15} 230 -250 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 200 -230 0 0 {name=p3 sig_type=std_logic lab=coil}
C {devices/lab_pin.sym} 200 -170 0 0 {name=p4 sig_type=std_logic lab=VDDPA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=16 spiceprefix=X}
T {29 pF supply ground at the cold end} 430 -250 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 400 -230 0 0 {name=p5 sig_type=std_logic lab=VDDPA}
C {devices/lab_pin.sym} 400 -170 0 0 {name=p6 sig_type=std_logic lab=VSS}
T {FEED TUNING} 700 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=C3 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {300 fF, resonates the feed coil with the series MIM, so OUTC sees the 50 ohm load} 730 -250 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 700 -230 0 0 {name=p13 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 700 -170 0 0 {name=p14 sig_type=std_logic lab=VSS}
T {SERIES MIM} 100 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
T {5.6 pF DC block, -11.5 ohm at 2.45 GHz} 130 50 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 100 70 0 0 {name=p7 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 100 130 0 0 {name=p8 sig_type=std_logic lab=OUT}
C {devices/iopin.sym} -200 -360 0 0 {name=p9 lab=IN}
C {devices/iopin.sym} -200 -320 0 0 {name=p10 lab=OUT}
C {devices/iopin.sym} -200 -280 0 0 {name=p11 lab=VDDPA}
C {devices/iopin.sym} -200 -240 0 0 {name=p12 lab=VSS}
T {SUPPLY SNUBBER} 1000 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1000 100 0 0 {name=RSNUB
W=5.73
L=0.6
model=res_high_po
spiceprefix=X
mult=16}
C {devices/lab_pin.sym} 1000 70 0 0 {name=p15 sig_type=std_logic lab=VDDPA}
C {devices/lab_pin.sym} 1000 130 0 0 {name=p16 sig_type=std_logic lab=snub}
C {devices/lab_pin.sym} 980 100 0 0 {name=p17 sig_type=std_logic lab=VSS}
T {6.7 ohm in sixteen 107 ohm strips, near sqrt(L/C) = 6.4 ohm
for C2 in series with the 1.2 nH of supply and ground wire,
which ring near 0.9 GHz. 3.3 ohm holds K as well, and 13 ohm
leaves 1.54 with 0.5 nH supply wires (the datasheet, Package)} 1030 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 100 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 1900 70 0 0 {name=p18 sig_type=std_logic lab=snub}
C {devices/lab_pin.sym} 1900 130 0 0 {name=p19 sig_type=std_logic lab=VSS}
T {20 pF, two thirds of C2, so the ring's energy goes into
RSNUB. 10.9 pF left K at 0.84 at ff_cold with 0.5 nH
supply wires. Blocks DC} 1930 50 0 0 0.25 0.25 {}
