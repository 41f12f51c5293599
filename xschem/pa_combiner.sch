v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ARM 1} 100 -360 0 0 0.4 0.4 {}
C {devices/ind.sym} 300 -200 0 0 {name=L1
m=1
value=11.0n}
T {L section on the drawn drain's own capacitance, about 480 ohm at the drain
to 90 ohm at OUTC. Carries cell 1 DC} 330 -250 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 300 -230 0 0 {name=p3 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 300 -170 0 0 {name=p4 sig_type=std_logic lab=coil1}
C {devices/res.sym} 400 -200 0 0 {name=R1_loss
value=11.29
m=1}
T {Q of 15} 430 -250 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 400 -230 0 0 {name=p5 sig_type=std_logic lab=coil1}
C {devices/lab_pin.sym} 400 -170 0 0 {name=p6 sig_type=std_logic lab=OUTC}
T {No end capacitor at OUTC and no drain trim. Without the pi's second capacitor
the coil is 2.2 nH smaller and the network loses 0.15 dB less at a 30 % higher load line} 100 -150 0 0 0.25 0.25 {}
T {ARM 2} 100 -60 0 0 0.4 0.4 {}
T {mirror of arm 1, same L section and Q of 15. Carries cell 2 DC} 330 50 0 0 0.25 0.25 {}
C {devices/ind.sym} 300 100 0 0 {name=L2
m=1
value=11.0n}
C {devices/lab_pin.sym} 300 70 0 0 {name=p11 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 300 130 0 0 {name=p12 sig_type=std_logic lab=coil2}
C {devices/res.sym} 400 100 0 0 {name=R2_loss
value=11.29
m=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=p13 sig_type=std_logic lab=coil2}
C {devices/lab_pin.sym} 400 130 0 0 {name=p14 sig_type=std_logic lab=OUTC}
C {devices/iopin.sym} -200 -360 0 0 {name=p17 lab=D1}
C {devices/iopin.sym} -200 -320 0 0 {name=p18 lab=D2}
C {devices/iopin.sym} -200 -280 0 0 {name=p19 lab=OUTC}
C {devices/iopin.sym} -200 -240 0 0 {name=p20 lab=VSS}
