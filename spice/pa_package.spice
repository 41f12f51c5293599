* hydracell_pa in the stated package of the datasheet (Package)

* Every pin reaches the board through its bond wire and lead, modelled as L and R. Node 0 is the board ground,
* where the supplies, the reference, the trim sources and both RF ports return. The two ground wires meet the
* board through a common lead, which is a short here and carries the inductance of a package that bonds VSS and
* VSSPA to one pin. An instance can set each wire by its parameter, and a bench alters them by their flat names
* (l.xpackage.lw_vddpa and so on).
.subckt pa_package RFIN RFOUT IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN VDDPA VDDD
+ l_vddpa=1n l_vddd=1n l_vss=0.2n l_vsspa=0.2n l_rf=1n l_pin=1n r_supply=50m r_ground=10m r_signal=50m

* SUPPLIES
lw_vddpa VDDPA vddpa_w {l_vddpa}
rw_vddpa vddpa_w vddpa_die {r_supply}
lw_vddd VDDD vddd_w {l_vddd}
rw_vddd vddd_w vddd_die {r_supply}

* GROUNDS
lw_vss vss_die vss_w {l_vss}
rw_vss vss_w lead {r_ground}
lw_vsspa vsspa_die vsspa_w {l_vsspa}
rw_vsspa vsspa_w lead {r_ground}
lw_lead lead 0 1f

* RF, REFERENCE, TRIM AND ENABLE
lw_rfin RFIN rfin_w {l_rf}
rw_rfin rfin_w rfin_die {r_signal}
lw_rfout RFOUT rfout_w {l_rf}
rw_rfout rfout_w rfout_die {r_signal}
lw_iref IREF iref_w {l_pin}
rw_iref iref_w iref_die {r_signal}
lw_trim4 TRIM4 trim4_w {l_pin}
rw_trim4 trim4_w trim4_die {r_signal}
lw_trim3 TRIM3 trim3_w {l_pin}
rw_trim3 trim3_w trim3_die {r_signal}
lw_trim2 TRIM2 trim2_w {l_pin}
rw_trim2 trim2_w trim2_die {r_signal}
lw_trim1 TRIM1 trim1_w {l_pin}
rw_trim1 trim1_w trim1_die {r_signal}
lw_trim0 TRIM0 trim0_w {l_pin}
rw_trim0 trim0_w trim0_die {r_signal}
lw_en EN en_w {l_pin}
rw_en en_w en_die {r_signal}

xdie rfin_die rfout_die iref_die trim4_die trim3_die trim2_die trim1_die trim0_die en_die vddpa_die vddd_die vss_die
+ vsspa_die pa_top
.ends pa_package
