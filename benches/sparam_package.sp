* sparam_package: S-parameters through the stated package, 50 ohm ports on the board at RFIN and RFOUT, 0.1 to 10 GHz
.include ../spice/pa_top.spice
.include ../spice/pa_back.spice
.include ../spice/blocks.spice
.include ../spice/pa_package.spice

.param vdd=3.3 vddd=1.8

* PACKAGE
* The stated package of the datasheet (Package) between the pins and the board. Node 0 is the board ground, where
* the supplies, the reference, the trim sources and both RF ports return.
xpackage rfin_b rfout_b iref_b trim4_b trim3_b trim2_b trim1_b trim0_b en_b vddpa_b vddd_b pa_package

* SUPPLIES AND REFERENCE ON THE BOARD
vpa vdd_src 0 {vdd}
rpa vdd_src vddpa_b 0.1
vdd_d vddd_src 0 {vddd}
rdd vddd_src vddd_b 0.1
iref vddd_b iref_b {pa_iref}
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

* ENABLED
ren vddd_b en_b 1k

* PORTS ON THE BOARD
vp1 rfin_b 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout_b 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
sp dec 200 0.1g 10g
wrdata sparams.txt s_1_1 s_1_2 s_2_1 s_2_2
meas sp s21_db find vdb(s_2_1) at=2.45g

* CHIP-SCALE PACKAGE
alter l.xpackage.lw_vddpa = 0.1n
alter l.xpackage.lw_vddd = 0.1n
alter l.xpackage.lw_vss = 0.05n
alter l.xpackage.lw_vsspa = 0.05n
sp dec 200 0.1g 10g
wrdata chipscale.txt s_1_1 s_1_2 s_2_1 s_2_2

* EDGES OF THE GROUND WINDOW
* Both grounds at the window of the datasheet (0.2 nH) and at the design goal (0.3 nH), each supply wire at
* either end of its range
foreach ground 0.2n 0.3n
  alter l.xpackage.lw_vss = $ground
  alter l.xpackage.lw_vsspa = $ground
  foreach supply_pa 0.1n 2n
    foreach supply_d 0.1n 2n
      alter l.xpackage.lw_vddpa = $supply_pa
      alter l.xpackage.lw_vddd = $supply_d
      sp dec 200 0.1g 10g
      wrdata window_{$ground}_{$supply_pa}_{$supply_d}.txt s_1_1 s_1_2 s_2_1 s_2_2
    end
  end
end
.endc
.end
