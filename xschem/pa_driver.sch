v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 0 -160 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} 0 -140 0 0 {name=p22 lab=DON}
C {devices/iopin.sym} 0 -120 0 0 {name=p3 lab=VDDD}
C {devices/iopin.sym} 0 -80 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -30 0 0 {name=p5 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 160 30 0 0 {name=p6 sig_type=std_logic lab=IN}
T {1.5 pF, 44 ohm at 2.45 GHz. The bottom plate's capacitance to
the substrate joins RFIN to the die's ground, whose wire carries the
output current, and at 6 pF (48 fF) it closed a loop that took K
under 1 with 0.3 nH ground wires} 190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=Rf
W=2
L=1.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -30 0 0 {name=p7 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 360 30 0 0 {name=p8 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 340 0 0 0 {name=p9 sig_type=std_logic lab=VSS}
T {444 ohm, input 68 - j69 ohm at tt; more Rf gives
gain at the cost of the input match} 390 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=M2
W=160
L=0.35
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -130 0 1 {name=p10 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 580 -100 0 0 {name=p11 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 620 -70 0 1 {name=p12 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 620 -100 0 1 {name=p13 sig_type=std_logic lab=VDDD}
T {low-Vt at its shortest L; twice the nfet width
puts the trip point near 0.85 V} 650 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=M1
W=80
L=0.15
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 0 1 {name=p14 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 580 100 0 0 {name=p15 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 620 130 0 1 {name=p16 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 620 100 0 1 {name=p17 sig_type=std_logic lab=VSS}
T {low-Vt, so the inverter stays above threshold at
ss, -20 C and 1.62 V; 5 mA at 62 uA/um at tt} 650 90 0 0 0.2 0.2 {}
T {POWER-DOWN} 600 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MFOOT
W=480
L=0.15
nf=96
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
C {devices/lab_pin.sym} 620 370 0 1 {name=p23 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 580 400 0 0 {name=p24 sig_type=std_logic lab=DON}
C {devices/lab_pin.sym} 620 430 0 1 {name=p25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=p26 sig_type=std_logic lab=VSS}
T {foot switch, open with DON low; standard Vt for its leakage,
six times M1's width for 0.3 dB of small-signal gain} 650 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPU
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 370 0 1 {name=p27 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 980 400 0 0 {name=p28 sig_type=std_logic lab=DON}
C {devices/lab_pin.sym} 1020 430 0 1 {name=p29 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1020 400 0 1 {name=p30 sig_type=std_logic lab=VDDD}
T {holds GATE, and OUT through Rf, at VDDD while DON is low. OUT
then falls to its bias on turn-on and pulls VB down, not up,
through the splitter's DC block: the bias recovers a dip fast
but drains an excess only through MSINK} 1050 390 0 0 0.2 0.2 {}
