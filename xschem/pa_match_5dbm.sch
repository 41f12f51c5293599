v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FEED COIL} 100 -360 0 0 0.4 0.4 {}
C {devices/ind.sym} 100 -200 0 0 {name=L1
m=1
value=7.27n}
T {DC feed and shunt arm of the L-section. With the series coil it puts
34 + j26 ohm at OUTC, a 700 ohm load line at each drain, the highest
line of the mode's sweep that keeps P1dB at 6 dBm in the package at
3.5 mA; the drain stays resonated as in the 8 dBm mode} 130 -250 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 100 -230 0 0 {name=p1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 100 -170 0 0 {name=p2 sig_type=std_logic lab=coil}
C {devices/res.sym} 200 -200 0 0 {name=R1_loss
value=7.46
m=1}
T {Q of 15} 230 -250 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 200 -230 0 0 {name=p3 sig_type=std_logic lab=coil}
C {devices/lab_pin.sym} 200 -170 0 0 {name=p4 sig_type=std_logic lab=VDDPA}
T {SERIES COIL} 500 -360 0 0 0.4 0.4 {}
C {devices/ind.sym} 500 -200 0 0 {name=L2
m=1
value=1.63n}
T {series arm of the L-section, +j25 ohm
ahead of the DC block} 530 -250 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 500 -230 0 0 {name=p20 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 500 -170 0 0 {name=p21 sig_type=std_logic lab=series}
C {devices/res.sym} 600 -200 0 0 {name=R2_loss
value=1.67
m=1}
T {Q of 15} 630 -250 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 600 -230 0 0 {name=p22 sig_type=std_logic lab=series}
C {devices/lab_pin.sym} 600 -170 0 0 {name=p23 sig_type=std_logic lab=block}
T {SERIES MIM} 100 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=C1 model=cap_mim_m3_1 W=59 L=59 MF=1 spiceprefix=X}
T {7 pF DC block, -9.3 ohm at 2.45 GHz, the 8 dBm mode's} 130 50 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 100 70 0 0 {name=p7 sig_type=std_logic lab=block}
C {devices/lab_pin.sym} 100 130 0 0 {name=p8 sig_type=std_logic lab=OUT}
C {devices/iopin.sym} -200 -360 0 0 {name=p9 lab=IN}
C {devices/iopin.sym} -200 -320 0 0 {name=p10 lab=OUT}
C {devices/iopin.sym} -200 -280 0 0 {name=p11 lab=VDDPA}
C {devices/iopin.sym} -200 -240 0 0 {name=p12 lab=VSS}
T {SUPPLY DECOUPLING} 1000 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1000 100 0 0 {name=RSNUB
W=5.73
L=0.6
model=res_high_po
spiceprefix=X
mult=27}
C {devices/lab_pin.sym} 1000 70 0 0 {name=p15 sig_type=std_logic lab=VDDPA}
C {devices/lab_pin.sym} 1000 130 0 0 {name=p16 sig_type=std_logic lab=snub}
C {devices/lab_pin.sym} 980 100 0 0 {name=p17 sig_type=std_logic lab=VSS}
T {4.0 ohm in 27 strips of 107 ohm. The feed's RF current closes
here, and the series resistance damps the ring of C4 with the
supply and ground wires whatever their inductance. A bare
capacitor beside it brings that ring back} 1030 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 100 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=44 spiceprefix=X}
C {devices/lab_pin.sym} 1900 70 0 0 {name=p18 sig_type=std_logic lab=snub}
C {devices/lab_pin.sym} 1900 130 0 0 {name=p19 sig_type=std_logic lab=VSS}
T {80 pF, 12 ohm at 0.17 GHz, so the supply stays
held down to the bottom of the band} 1930 50 0 0 0.25 0.25 {}
