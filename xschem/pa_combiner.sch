v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ARM 1} 100 -360 0 0 0.4 0.4 {}
C {devices/ind.sym} 300 -200 0 0 {name=L1
m=1
value=13.2n}
T {203 ohm quarter wave, 450 ohm to 92 ohm; the drawn core's 320 fF is its drain end. Carries cell 1 DC} 330 -250 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 300 -230 0 0 {name=p3 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 300 -170 0 0 {name=p4 sig_type=std_logic lab=coil1}
C {devices/res.sym} 400 -200 0 0 {name=R1_loss
value=13.55
m=1}
T {Q of 15} 430 -250 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 400 -230 0 0 {name=p5 sig_type=std_logic lab=coil1}
C {devices/lab_pin.sym} 400 -170 0 0 {name=p6 sig_type=std_logic lab=OUTC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=C2 model=cap_mim_m3_1 W=12.3 L=12.3 MF=1 spiceprefix=X}
T {320 fF less half the OUTC wire} 630 -250 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 600 -230 0 0 {name=p7 sig_type=std_logic lab=OUTC}
C {devices/lab_pin.sym} 600 -170 0 0 {name=p8 sig_type=std_logic lab=VSS}
T {ARM 2} 100 -60 0 0 0.4 0.4 {}
C {devices/ind.sym} 300 100 0 0 {name=L2
m=1
value=13.2n}
C {devices/lab_pin.sym} 300 70 0 0 {name=p11 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 300 130 0 0 {name=p12 sig_type=std_logic lab=coil2}
C {devices/res.sym} 400 100 0 0 {name=R2_loss
value=13.55
m=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=p13 sig_type=std_logic lab=coil2}
C {devices/lab_pin.sym} 400 130 0 0 {name=p14 sig_type=std_logic lab=OUTC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=C4 model=cap_mim_m3_1 W=12.3 L=12.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 70 0 0 {name=p15 sig_type=std_logic lab=OUTC}
C {devices/lab_pin.sym} 600 130 0 0 {name=p16 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -200 -360 0 0 {name=p17 lab=D1}
C {devices/iopin.sym} -200 -320 0 0 {name=p18 lab=D2}
C {devices/iopin.sym} -200 -280 0 0 {name=p19 lab=OUTC}
C {devices/iopin.sym} -200 -240 0 0 {name=p20 lab=VSS}
