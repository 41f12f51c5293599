* sparam_package: S-parameters through the stated package, 50 ohm ports on the board at RFIN and RFOUT, 0.1 to 10 GHz
.include ../spice/pa_top.spice
.include ../spice/pa_core.spice

.param vdd=3.3 vddd=1.8

* PACKAGE
* Every pin reaches the board through its wire and lead, with the stated package of the datasheet (Package) as
* the default. Node 0 is the board ground, where the supplies, the reference, the trim sources and both RF ports
* return. The two ground wires meet the board through a common lead, which is a short here and carries a
* package that joins VSS and VSSPA in one pin.
.param l_vddpa=1n l_vddd=1n r_supply=50m
.param l_vss=0.2n l_vsspa=0.2n r_ground=10m
.param l_signal=1n r_signal=50m

lw_vddpa vddpa_b vddpa_w {l_vddpa}
rw_vddpa vddpa_w vddpa {r_supply}
lw_vddd vddd_b vddd_w {l_vddd}
rw_vddd vddd_w vddd {r_supply}
lw_vss vss vss_w {l_vss}
rw_vss vss_w lead {r_ground}
lw_vsspa vsspa vsspa_w {l_vsspa}
rw_vsspa vsspa_w lead {r_ground}
lw_lead lead 0 1f
lw_rfin rfin_b rfin_w {l_signal}
rw_rfin rfin_w rfin {r_signal}
lw_rfout rfout_b rfout_w {l_signal}
rw_rfout rfout_w rfout {r_signal}
lw_iref iref_b iref_w {l_signal}
rw_iref iref_w iref {r_signal}
lw_trim4 trim4_b trim4_w {l_signal}
rw_trim4 trim4_w trim4 {r_signal}
lw_trim3 trim3_b trim3_w {l_signal}
rw_trim3 trim3_w trim3 {r_signal}
lw_trim2 trim2_b trim2_w {l_signal}
rw_trim2 trim2_w trim2 {r_signal}
lw_trim1 trim1_b trim1_w {l_signal}
rw_trim1 trim1_w trim1 {r_signal}
lw_trim0 trim0_b trim0_w {l_signal}
rw_trim0 trim0_w trim0 {r_signal}

* SUPPLIES AND REFERENCE ON THE BOARD
vpa vdd_src 0 {vdd}
rpa vdd_src vddpa_b 0.1
vdd_d vddd_src 0 {vddd}
rdd vddd_src vddd_b 0.1
iref vddd_b iref_b 100u
rref vddd_b iref_b 1meg

* TRIM AT MIDSCALE
vt4 t4 0 {vddd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
rt4 t4 trim4_b 1k
rt3 t3 trim3_b 1k
rt2 t2 trim2_b 1k
rt1 t1 trim1_b 1k
rt0 t0 trim0_b 1k

* PORTS ON THE BOARD
vp1 rfin_b 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout_b 0 dc 0 ac 1 portnum 2 z0 50

xpa rfin rfout iref trim4 trim3 trim2 trim1 trim0 vddpa vddd vss vsspa pa_top

.control
set num_threads=1
sp dec 200 0.1g 10g
wrdata sparams.txt s_1_1 s_1_2 s_2_1 s_2_2
meas sp s21_db find vdb(s_2_1) at=2.45g

* CHIP-SCALE PACKAGE
alter lw_vddpa = 0.1n
alter lw_vddd = 0.1n
alter lw_vss = 0.05n
alter lw_vsspa = 0.05n
sp dec 200 0.1g 10g
wrdata chipscale.txt s_1_1 s_1_2 s_2_1 s_2_2

* EDGES OF THE GROUND WINDOW
* Both grounds at the window of the datasheet (0.2 nH) and at the design goal (0.3 nH), each supply wire at
* either end of its range
foreach ground 0.2n 0.3n
  alter lw_vss = $ground
  alter lw_vsspa = $ground
  foreach supply_pa 0.1n 2n
    foreach supply_d 0.1n 2n
      alter lw_vddpa = $supply_pa
      alter lw_vddd = $supply_d
      sp dec 200 0.1g 10g
      wrdata window_{$ground}_{$supply_pa}_{$supply_d}.txt s_1_1 s_1_2 s_2_1 s_2_2
    end
  end
end
.endc
.end
