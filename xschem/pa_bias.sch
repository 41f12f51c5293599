v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE AND TRIM DAC} 160 -140 0 0 0.3 0.3 {}
T {REPLICA AND PFET MIRROR} 160 -540 0 0 0.3 0.3 {}
T {CASCODE GATE FILTER} 1060 -540 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -800 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} 0 -770 0 0 {name=p2 lab=TRIM4}
C {devices/ipin.sym} 0 -740 0 0 {name=p3 lab=TRIM3}
C {devices/ipin.sym} 0 -710 0 0 {name=p4 lab=TRIM2}
C {devices/ipin.sym} 0 -680 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} 0 -650 0 0 {name=p6 lab=TRIM0}
C {devices/ipin.sym} 0 -620 0 0 {name=p11 lab=EN}
C {devices/opin.sym} 120 -800 0 0 {name=p7 lab=VB}
C {devices/opin.sym} 120 -770 0 0 {name=p8 lab=VCAS}
C {devices/opin.sym} 120 -755 0 0 {name=p12 lab=DON}
C {devices/iopin.sym} 120 -740 0 0 {name=p9 lab=VDDD}
C {devices/iopin.sym} 120 -710 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MSREF
W=42
L=0.15
nf=42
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {always-on copy of the bit switches} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MREF
W=168
L=8
nf=42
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
C {devices/lab_pin.sym} 220 170 0 1 {name=l5 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 220 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {42 units of 4/8 um for 100 uA,
so one unit is 2.38 uA and L = 8 um
keeps the DAC current flat while the
DAC drain moves over temperature.
The unit area sets the step mismatch} 160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MSFIX
W=24
L=0.15
nf=24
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=dacl}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=nfix}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {fixed 24 units} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MFIX
W=96
L=8
nf=24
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
C {devices/lab_pin.sym} 420 170 0 1 {name=l13 sig_type=std_logic lab=nfix}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 420 230 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {24 units} 360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MSW0
W=1
L=0.15
nf=1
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=dacl}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {switch, 1 um per unit} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MBIT0
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 620 170 0 1 {name=l21 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 580 200 0 0 {name=l22 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 620 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {1 unit} 560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MSW1
W=2
L=0.15
nf=2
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l25 sig_type=std_logic lab=dacl}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l27 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {switch, 2 x 1 um} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MBIT1
W=8
L=8
nf=2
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
C {devices/lab_pin.sym} 820 170 0 1 {name=l29 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 820 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {2 units} 760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MSW2
W=4
L=0.15
nf=4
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l33 sig_type=std_logic lab=dacl}
C {devices/lab_pin.sym} 980 0 0 0 {name=l34 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l35 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {switch, 4 x 1 um} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MBIT2
W=16
L=8
nf=4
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
C {devices/lab_pin.sym} 1020 170 0 1 {name=l37 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l38 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {4 units} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSW3
W=8
L=0.15
nf=8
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l41 sig_type=std_logic lab=dacl}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l42 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l43 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {switch, 8 x 1 um} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MBIT3
W=32
L=8
nf=8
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
C {devices/lab_pin.sym} 1220 170 0 1 {name=l45 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l46 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {8 units} 1160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MSW4
W=16
L=0.15
nf=16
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
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l49 sig_type=std_logic lab=dacl}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l50 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l51 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {switch, 16 x 1 um} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MBIT4
W=64
L=8
nf=16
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
C {devices/lab_pin.sym} 1420 170 0 1 {name=l53 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l54 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {16 units} 1360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPIN
W=160
L=1
nf=16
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=l61 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l62 sig_type=std_logic lab=dac}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l63 sig_type=std_logic lab=dac}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l64 sig_type=std_logic lab=vddb}
T {wide fingers keep the DAC drain
above 0.4 V at ss and 1.62 V} 160 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MPOUT
W=160
L=1
nf=16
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
C {devices/lab_pin.sym} 520 -430 0 1 {name=l65 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l66 sig_type=std_logic lab=dac}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l67 sig_type=std_logic lab=rdrain}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l68 sig_type=std_logic lab=vddb}
T {equal to MPIN, so the replica gets the
DAC current less the one-unit shift sink,
1:64 of 5.7 to 5.9 mA at code 16} 460 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -440 0 0 {name=MRCAS
W=30
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l69 sig_type=std_logic lab=rdrain}
C {devices/lab_pin.sym} 780 -440 0 0 {name=l70 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l71 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {four 7.5 um fingers, twice a cell's 1:32 share. The cells'
drains sit at VDDPA and this one 0.4 to 0.5 V under VDDD. The
lower density makes up for the DIBL, so rmid matches the
cells' thin drain within 12 mV at every corner} 840 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -340 0 0 {name=MRTHIN
W=7.5
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l73 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l74 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -340 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {two thin fingers of a cell, 3.75 um each, 1:64 of the total.
No diffusion squares (nrd, nrs) on the replica pair, because the
drawn cells' extraction carries none and the two must match} 840 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -400 0 0 {name=CVB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -430 0 0 {name=l77 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 960 -370 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {0.85 pF local VB bypass} 980 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -440 0 0 {name=RCAS
W=1
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -470 0 0 {name=l79 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 1200 -410 0 0 {name=l80 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {10 kohm from the bias supply, no DC load} 1220 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -440 0 0 {name=CCAS model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -470 0 0 {name=l82 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1400 -410 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {3.3 pF, 4.8 MHz corner with RCAS
and 20 ohm at 2.45 GHz} 1420 -450 0 0 0.2 0.2 {}
T {LEVEL SHIFT} 1660 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -700 0 0 {name=MSHIFT
W=4
L=1
nf=1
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
C {devices/lab_pin.sym} 1720 -730 0 1 {name=l97 sig_type=std_logic lab=rdrain}
C {devices/lab_pin.sym} 1680 -700 0 0 {name=l98 sig_type=std_logic lab=vshift}
C {devices/lab_pin.sym} 1720 -670 0 1 {name=l99 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1720 -700 0 1 {name=l100 sig_type=std_logic lab=vddb}
T {common gate from the replica drain to VB.
It holds rdrain at vtop while the loop sets VB.
Low Vt keeps vshift above 0.26 V at ss, -20 C} 1660 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -700 0 0 {name=MSET
W=16
L=1
nf=4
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
C {devices/lab_pin.sym} 2120 -730 0 1 {name=l101 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l102 sig_type=std_logic lab=vshift}
C {devices/lab_pin.sym} 2120 -670 0 1 {name=l103 sig_type=std_logic lab=vshift}
C {devices/lab_pin.sym} 2120 -700 0 1 {name=l104 sig_type=std_logic lab=vddb}
T {four MSHIFT at four units, so the two
run at one density and their Vsg cancel} 2060 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -400 0 0 {name=MSINK
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l105 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l106 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {one DAC unit, taken from the replica
drain, so the trim law sees 23.4 units
in place of the 24 fixed ones} 1660 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -400 0 0 {name=MSETSINK
W=16
L=8
nf=4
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
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l109 sig_type=std_logic lab=vshift}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l110 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {four DAC units, 9.5 uA} 2060 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 -700 0 0 {name=RTOP
W=1
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -730 0 0 {name=l113 sig_type=std_logic lab=vrt}
C {devices/lab_pin.sym} 2500 -670 0 0 {name=l114 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 2480 -700 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {about 50 kohm at 9.5 uA puts vtop and rdrain
0.4 to 0.5 V under VDDD. The replica cascode and
MPOUT then stay over 0.25 V above their knees
at every corner with VDDD down to 1.62 V} 2520 -710 0 0 0.2 0.2 {}
T {POWER-DOWN} 2900 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -700 0 0 {name=MDACEN
W=40
L=0.15
nf=8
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
C {devices/lab_pin.sym} 2920 -730 0 1 {name=l201 sig_type=std_logic lab=dac}
C {devices/lab_pin.sym} 2880 -700 0 0 {name=l202 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2920 -670 0 1 {name=l203 sig_type=std_logic lab=dacl}
C {devices/lab_pin.sym} 2920 -700 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {opens the DAC line with EN low; in series with the unit
sources, so its 40 um costs headroom only} 2860 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -700 0 0 {name=MDACUP
W=1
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
C {devices/lab_pin.sym} 3320 -730 0 1 {name=l205 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 3280 -700 0 0 {name=l206 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3320 -670 0 1 {name=l207 sig_type=std_logic lab=dac}
C {devices/lab_pin.sym} 3320 -700 0 1 {name=l208 sig_type=std_logic lab=vddb}
T {holds the mirror gates at the bias supply with EN low} 3260 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -700 0 0 {name=MTOP
W=4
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
C {devices/lab_pin.sym} 3720 -730 0 1 {name=l209 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 3680 -700 0 0 {name=l210 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3720 -670 0 1 {name=l211 sig_type=std_logic lab=vrt}
C {devices/lab_pin.sym} 3720 -700 0 1 {name=l212 sig_type=std_logic lab=vddb}
T {opens the level-shift leg; its few hundred
ohm are small beside RTOP's 50 kohm} 3660 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -400 0 0 {name=MVBOFF
W=4
L=0.15
nf=1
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
C {devices/lab_pin.sym} 2920 -430 0 1 {name=l213 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l214 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2920 -370 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 -400 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {pulls VB to VSS with EN low. The cells' current
falls a decade for each 80 mV of VB, so VB is
taken down in about 20 ns from its 16 pF} 2860 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -400 0 0 {name=MENP
W=1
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
C {devices/lab_pin.sym} 3320 -430 0 1 {name=l217 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 3280 -400 0 0 {name=l218 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3320 -370 0 1 {name=l219 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3320 -400 0 1 {name=l220 sig_type=std_logic lab=vddb}
T {EN inverter, twice MENN for the pfet's mobility} 3260 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -250 0 0 {name=MENN
W=0.5
L=0.15
nf=1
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
C {devices/lab_pin.sym} 3320 -280 0 1 {name=l221 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3280 -250 0 0 {name=l222 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3320 -220 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3320 -250 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {EN inverter, least width} 3260 -200 0 0 0.2 0.2 {}
T {DRIVER SEQUENCE} 2900 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 100 0 0 {name=MVBSENSE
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 70 0 1 {name=l225 sig_type=std_logic lab=nsense}
C {devices/lab_pin.sym} 2880 100 0 0 {name=l226 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 2920 130 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 100 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {a cell's thin device in small, against MLOAD, so DON
rises once VB is within 0.1 to 0.2 V of its value} 2860 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -30 0 0 {name=MENSENSE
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -60 0 1 {name=l229 sig_type=std_logic lab=donb}
C {devices/lab_pin.sym} 2880 -30 0 0 {name=l230 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l231 sig_type=std_logic lab=nsense}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {in series with the sense,
so DON stays low with EN low} 2860 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=MENPU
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
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l233 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l234 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l235 sig_type=std_logic lab=donb}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l236 sig_type=std_logic lab=vddb}
T {turns the driver off at once with EN low,
before VB falls} 3260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 0 0 0 {name=MLOAD
W=0.42
L=10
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
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l237 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l239 sig_type=std_logic lab=donb}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l240 sig_type=std_logic lab=vddb}
T {weak load, about 1 uA, drawn only with EN high} 3660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 0 0 0 {name=MDONP
W=8
L=0.15
nf=2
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
C {devices/lab_pin.sym} 4120 -30 0 1 {name=l241 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 4080 0 0 0 {name=l242 sig_type=std_logic lab=donb}
C {devices/lab_pin.sym} 4120 30 0 1 {name=l243 sig_type=std_logic lab=DON}
C {devices/lab_pin.sym} 4120 0 0 1 {name=l244 sig_type=std_logic lab=vddb}
T {drives the foot switch's 1 pF in a few ns} 4060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 200 0 0 {name=MDONN
W=4
L=0.15
nf=1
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
C {devices/lab_pin.sym} 4120 170 0 1 {name=l245 sig_type=std_logic lab=DON}
C {devices/lab_pin.sym} 4080 200 0 0 {name=l246 sig_type=std_logic lab=donb}
C {devices/lab_pin.sym} 4120 230 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4120 200 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {DON's pull-down, half of MDONP} 4060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 250 0 0 {name=MHOLD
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 220 0 1 {name=l261 sig_type=std_logic lab=nsense}
C {devices/lab_pin.sym} 3280 250 0 0 {name=l262 sig_type=std_logic lab=DON}
C {devices/lab_pin.sym} 3320 280 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3320 250 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {holds DON once it has risen, until EN falls, so the
VB dip of the driver's own turn-on cannot turn it off} 3260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -30 0 0 {name=MBOOSTEN
W=1
L=0.5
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
C {devices/lab_pin.sym} 4520 -60 0 1 {name=l265 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 4480 -30 0 0 {name=l266 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4520 0 0 1 {name=l267 sig_type=std_logic lab=nboost}
C {devices/lab_pin.sym} 4520 -30 0 1 {name=l268 sig_type=std_logic lab=vddb}
T {charges VB from the bias supply while EN is high and DON
still low; MSHIFT alone gives VB only 15 uA} 4460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 150 0 0 {name=MBOOST
W=1
L=0.5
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
C {devices/lab_pin.sym} 4520 120 0 1 {name=l269 sig_type=std_logic lab=nboost}
C {devices/lab_pin.sym} 4480 150 0 0 {name=l270 sig_type=std_logic lab=DON}
C {devices/lab_pin.sym} 4520 180 0 1 {name=l271 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 4520 150 0 1 {name=l272 sig_type=std_logic lab=vddb}
T {in series with MBOOSTEN, off once DON rises so the
loop settles VB; L 0.5 um keeps the charge current modest} 4460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 -900 0 0 {name=RFEED
W=11.46
L=1.36
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -930 0 0 {name=l300 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 120 -870 0 0 {name=l301 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 100 -900 0 0 {name=l302 sig_type=std_logic lab=VSS}
T {75 ohm feed for the whole bias. Its wells and wiring put 140 fF
across VDDD, which the VDDD wire resonates near 5 GHz; behind this
feed they damp that resonance instead of loading it} 140 -910 0 0 0.2 0.2 {}
