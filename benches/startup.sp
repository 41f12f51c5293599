* startup: supplies ramped from zero with no RF, settling of the driver bias and the quiescent current
.include ../spice/pa_top.spice
.include ../spice/pa_back.spice
.include ../spice/blocks.spice

.param vdd=3.3 vddd=1.8
.param ramp=100n

* SUPPLIES AND REFERENCE
* The reference current follows VDDD, as a bench reference powered from the same rail does.
vpa vdd_src 0 pwl(0 0 {ramp} {vdd})
rpa vdd_src vddpa 0.1
vdd_d vddd_src 0 pwl(0 0 {ramp} {vddd})
rdd vddd_src vddd 0.1
iref vddd iref pwl(0 0 {ramp} {pa_iref})
rref vddd iref 1meg

* TRIM AT MIDSCALE, RISING WITH VDDD
rt4 vddd trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

* ENABLED
ren vddd en 1k

rsrc rfin 0 50
rload rfout 0 50

xpa rfin rfout iref trim4 trim3 trim2 trim1 trim0 en vddpa vddd 0 0 pa_top

.save v(xpa.xframe.xfront.drv_out) i(vpa) i(vdd_d)
.tran 0.5n 3u 0 1n uic

.control
set wr_singlescale
run
wrdata startup.txt v(xpa.xframe.xfront.drv_out) i(vpa) i(vdd_d)
.endc
.end
