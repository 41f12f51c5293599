* drain_load: the load line at each drain, Z_OUTC and the loss of arms and match, 2.45 GHz, small signal
.include ../spice/pa_top.spice
.include ../spice/pa_back.spice

* The output network of the configuration's mode (pa_back: combiner, match and their wire loads) driven in the
* even mode, 1 A into each drain, once into 50 ohm at the pads and once behind the stated package's RF lead
* (1 nH and 50 mohm). The drain load is abs(Z)^2 / Re Z of the arm, coil resistance included, so it is the
* resistance in parallel with the drain; the drain's own capacitance belongs to the cell and is not here.
.param vdd=3.3

* SUPPLY
vpa vdd_src 0 {vdd}
rpa vdd_src vddpa 0.1

* AT THE PADS
i1 0 d1 dc 0 ac 1
i2 0 d2 dc 0 ac 1
xb d1 d2 rfo vddpa 0 pa_back
rl rfo 0 50

* BEHIND THE RF LEAD
ip1 0 pd1 dc 0 ac 1
ip2 0 pd2 dc 0 ac 1
xp pd1 pd2 prfo vddpa 0 pa_back
llead prfo plead 1n
rlead plead pload 50m
rlp pload 0 50

.control
ac lin 3 2.4g 2.5g
wrdata drain_load.txt v(d1) v(d2) v(xb.outc) i(l.xb.xcombiner.l1) i(l.xb.xcombiner.l2) v(rfo)
+ v(pd1) v(pd2) v(xp.outc) i(l.xp.xcombiner.l1) i(l.xp.xcombiner.l2) v(pload)
.endc
.end
