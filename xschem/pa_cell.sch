v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CASCODE STAGE} 100 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -200 0 0 {name=M2
W=480
L=0.5
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {takes the drain swing, one 7.5 um finger per thin finger} 240 -250 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 220 -230 0 1 {name=p1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 180 -200 0 0 {name=p2 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 220 -170 0 1 {name=p3 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 220 -200 0 1 {name=p4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=M1
W=240
L=0.15
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {3 mA at 12.5 uA/um, wide so the stack keeps its knee low at ss and 85 C} 240 -110 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 220 -90 0 1 {name=p5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 180 -60 0 0 {name=p6 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 220 -30 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -60 0 1 {name=p8 sig_type=std_logic lab=VSS}
T {GATE FEED AND DECOUPLING} 500 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 560 -200 0 0 {name=R1
W=5.73
L=1.36
model=res_high_po
spiceprefix=X
mult=1}
T {150 ohm gate port termination} 590 -250 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 560 -230 0 0 {name=p9 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 560 -170 0 0 {name=p10 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 540 -200 0 0 {name=p11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
T {7.5 pF, grounds the feed resistor at RF} 790 -250 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 760 -230 0 0 {name=p12 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 760 -170 0 0 {name=p13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -60 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
T {3.7 pF, cascode gate ground} 790 -110 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 760 -90 0 0 {name=p14 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 760 -30 0 0 {name=p15 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 0 -380 0 0 {name=p16 lab=G}
C {devices/ipin.sym} 0 -340 0 0 {name=p17 lab=VB}
C {devices/ipin.sym} 0 -300 0 0 {name=p18 lab=VCAS}
C {devices/iopin.sym} 0 -260 0 0 {name=p19 lab=D}
C {devices/iopin.sym} 0 -220 0 0 {name=p20 lab=VSS}
