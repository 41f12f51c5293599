* drive: output power at 0 dBm available drive, 2.45 GHz
.include ../spice/pa_top.spice
.include ../spice/pa_back.spice
.include ../spice/blocks.spice

.param vdd=3.3 vddd=1.8
.param freq=2.45e9
* 0 dBm available from 50 ohm needs 0.632 V peak open-circuit
.param vrf=0.6325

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

* RF SOURCE AND LOAD
vrf src 0 dc 0 sin(0 {vrf} {freq})
rsrc src rfin 50
rload rfout 0 50

xpa rfin rfout iref trim4 trim3 trim2 trim1 trim0 en vddpa vddd 0 0 pa_top

.save v(rfout) i(vpa) i(vdd_d) v(xpa.d1) v(xpa.d2) v(xpa.vcas) v(xpa.g1) v(xpa.g2)
+ v(xpa.xcore.xcell1_mid) v(xpa.xcore.xcell2_mid)
.tran 2p 104.0816n 0 2p

.control
run
let t0 = 100n
let t1 = 104.0816n
let wc = v(rfout) * cos(2 * pi * 2.45e9 * time)
let ws = v(rfout) * sin(2 * pi * 2.45e9 * time)
meas tran ic integ wc from=100n to=104.0816n
meas tran is integ ws from=100n to=104.0816n
meas tran ipa avg i(vpa) from=100n to=104.0816n
let amp = 2 * sqrt(ic^2 + is^2) / (t1 - t0)
let pout_dbm = 10 * log10(amp^2 / 100 / 1e-3)
let vddpa_ma = -ipa * 1e3
echo "pout_dbm = $&pout_dbm"
echo "vddpa_ma = $&vddpa_ma"

* DEVICE STRESS OVER THE LAST TEN PERIODS
* The thin drains are probed by their names in the drawn core's flat extraction.
let cascode_vds1 = v(xpa.d1) - v(xpa.xcore.xcell1_mid)
let cascode_vds2 = v(xpa.d2) - v(xpa.xcore.xcell2_mid)
let cascode_vdg1 = v(xpa.d1) - v(xpa.vcas)
let cascode_vdg2 = v(xpa.d2) - v(xpa.vcas)
meas tran cascode_vds_a max cascode_vds1 from=100n to=104.0816n
meas tran cascode_vds_b max cascode_vds2 from=100n to=104.0816n
meas tran cascode_vdg_a max cascode_vdg1 from=100n to=104.0816n
meas tran cascode_vdg_b max cascode_vdg2 from=100n to=104.0816n
meas tran thin_vds_a max v(xpa.xcore.xcell1_mid) from=100n to=104.0816n
meas tran thin_vds_b max v(xpa.xcore.xcell2_mid) from=100n to=104.0816n
meas tran thin_vgs_a max v(xpa.g1) from=100n to=104.0816n
meas tran thin_vgs_b max v(xpa.g2) from=100n to=104.0816n
meas tran drain_peak_a max v(xpa.d1) from=100n to=104.0816n
meas tran drain_peak_b max v(xpa.d2) from=100n to=104.0816n
let cascode_vds_peak_v = max(cascode_vds_a, cascode_vds_b)
let cascode_vdg_peak_v = max(cascode_vdg_a, cascode_vdg_b)
let thin_vds_peak_v = max(thin_vds_a, thin_vds_b)
let thin_vgs_peak_v = max(thin_vgs_a, thin_vgs_b)
let drain_peak_v = max(drain_peak_a, drain_peak_b)
echo "cascode_vds_peak_v = $&cascode_vds_peak_v"
echo "cascode_vdg_peak_v = $&cascode_vdg_peak_v"
echo "thin_vds_peak_v = $&thin_vds_peak_v"
echo "thin_vgs_peak_v = $&thin_vgs_peak_v"
echo "drain_peak_v = $&drain_peak_v"
.endc
.end
