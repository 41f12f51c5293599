* sparam: S-parameters with 50 ohm ports at RFIN and RFOUT, 0.1 to 10 GHz
.include ../spice/pa_top.spice
.include ../spice/pa_back.spice
.include ../spice/blocks.spice

.param vdd=3.3 vddd=1.8

* SUPPLIES AND REFERENCE
vpa vdd_src 0 {vdd}
rpa vdd_src vddpa 0.1
vdd_d vddd_src 0 {vddd}
rdd vddd_src vddd 0.1
iref vddd iref {pa_iref}
rref vddd iref 1meg

* TRIM AT MIDSCALE
vt4 t4 0 {vddd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* ENABLED
ren vddd en 1k

* PORTS
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50

xpa rfin rfout iref trim4 trim3 trim2 trim1 trim0 en vddpa vddd 0 0 pa_top

.control
sp dec 200 0.1g 10g
wrdata sparams.txt s_1_1 s_1_2 s_2_1 s_2_2
meas sp s21_db find vdb(s_2_1) at=2.45g
.endc
.end
