* odd_loop: odd-mode wave loop gain at the core's gate and drain pins, trim codes 16 and 31
.include ../spice/pa_top.spice
.include ../spice/pa_back.spice
.include ../spice/blocks.spice

.param vdd=3.3 vddd=1.8
.param code=16
.param at_gate=1 at_drain=0

* SUPPLIES AND REFERENCE
vpa vdd_src 0 {vdd}
rpa vdd_src vddpa 0.1
vdd_d vddd_src 0 {vddd}
rdd vddd_src vddd 0.1
iref vddd iref {pa_iref}
rref vddd iref 1meg

* TRIM CODE
vt4 t4 0 {vddd * floor(code / 16)}
vt3 t3 0 {vddd * (floor(code / 8) - 2 * floor(code / 16))}
vt2 t2 0 {vddd * (floor(code / 4) - 2 * floor(code / 8))}
vt1 t1 0 {vddd * (floor(code / 2) - 2 * floor(code / 4))}
vt0 t0 0 {vddd * (code - 2 * floor(code / 2))}
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* ENABLED
ren vddd en 1k

* RF PORTS
rsrc rfin 0 50
rload rfout 0 50

* PLANES
* Sensing sources sit between the network and the core's pins; the injection is on the core side.
xframe rfin rfout iref trim4 trim3 trim2 trim1 trim0 en vddpa vddd 0 g1n g2n vb vcas d1n d2n 0 pa_frame
xcore g1 g2 vb vcas d1 d2 0 pa_core
vsg1 g1 g1n dc 0
vsg2 g2 g2n dc 0
vsd1 d1 d1n dc 0
vsd2 d2 d2n dc 0
iig1 0 g1 dc 0 ac {at_gate}
iig2 0 g2 dc 0 ac {at_gate} 180
iid1 0 d1 dc 0 ac {at_drain}
iid2 0 d2 dc 0 ac {at_drain} 180

.control
set wr_singlescale
alterparam at_gate=1
alterparam at_drain=0
reset
ac dec 1000 0.08g 12g
wrdata gate_16.txt v(g1) i(vsg1) v(g2) i(vsg2)
alterparam at_gate=0
alterparam at_drain=1
reset
ac dec 1000 0.08g 12g
wrdata drain_16.txt v(d1) i(vsd1) v(d2) i(vsd2)
alterparam code=31
alterparam at_gate=1
alterparam at_drain=0
reset
ac dec 1000 0.08g 12g
wrdata gate_31.txt v(g1) i(vsg1) v(g2) i(vsg2)
alterparam at_gate=0
alterparam at_drain=1
reset
ac dec 1000 0.08g 12g
wrdata drain_31.txt v(d1) i(vsd1) v(d2) i(vsd2)
.endc
.end
