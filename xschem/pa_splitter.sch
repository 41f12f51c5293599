v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 0 -160 0 0 {name=p2 lab=G1}
C {devices/opin.sym} 0 -120 0 0 {name=p3 lab=G2}
C {devices/iopin.sym} 0 -80 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=C1 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -30 0 0 {name=p5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 160 30 0 0 {name=p6 sig_type=std_logic lab=COMMON}
T {4 pF, one block for both gates} 190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 0 {name=p7 sig_type=std_logic lab=COMMON}
C {devices/lab_pin.sym} 300 -70 0 0 {name=p8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=C3 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 0 {name=p9 sig_type=std_logic lab=COMMON}
C {devices/lab_pin.sym} 300 130 0 0 {name=p10 sig_type=std_logic lab=VSS}
T {297 fF, near the 375 fF arm; the driver output shows
little capacitance through its feedback, and the gain
moves under 0.1 dB from 297 to 375 fF} 330 -110 0 0 0.2 0.2 {}
C {devices/ind.sym} 500 -130 0 0 {name=L1
m=1
value=11.3n
footprint=1206
device=inductor}
C {devices/lab_pin.sym} 500 -160 0 0 {name=p11 sig_type=std_logic lab=COMMON}
C {devices/lab_pin.sym} 500 -100 0 0 {name=p12 sig_type=std_logic lab=ARM1}
C {devices/res.sym} 500 -40 0 0 {name=R1_loss
value=11.6
footprint=1206
device=resistor
m=1}
C {devices/lab_pin.sym} 500 -70 0 0 {name=p13 sig_type=std_logic lab=ARM1}
C {devices/lab_pin.sym} 500 -10 0 0 {name=p14 sig_type=std_logic lab=G1}
C {devices/ind.sym} 500 70 0 0 {name=L2
m=1
value=11.3n
footprint=1206
device=inductor}
C {devices/lab_pin.sym} 500 40 0 0 {name=p15 sig_type=std_logic lab=COMMON}
C {devices/lab_pin.sym} 500 100 0 0 {name=p16 sig_type=std_logic lab=ARM2}
C {devices/res.sym} 500 160 0 0 {name=R2_loss
value=11.6
footprint=1206
device=resistor
m=1}
C {devices/lab_pin.sym} 500 130 0 0 {name=p17 sig_type=std_logic lab=ARM2}
C {devices/lab_pin.sym} 500 190 0 0 {name=p18 sig_type=std_logic lab=G2}
T {173 ohm quarter wave, loss for Q 15} 530 -140 0 0 0.2 0.2 {}
T {no gate-end MIM: the 330 fF gate and the drawn core's 35 fF of wiring are the arm's 375 fF} 730 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=Riso_s
W=2
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=p23 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 900 30 0 0 {name=p24 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 880 0 0 0 {name=p25 sig_type=std_logic lab=VSS}
T {300 ohm, twice the gate port} 930 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 -100 0 0 {name=cwire_common
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=p26 sig_type=std_logic lab=COMMON}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=p27 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 -100 0 0 {name=cwire_g1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=p28 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=p29 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1300 -100 0 0 {name=cwire_g2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=p30 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=p31 sig_type=std_logic lab=VSS}
T {estimated wire load} 1100 -40 0 0 0.2 0.2 {}
