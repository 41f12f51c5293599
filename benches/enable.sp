* enable: EN toggled with 0 dBm at RFIN, power-down currents, turn-off, turn-on, isolation and stress at both edges
.include ../spice/pa_top.spice
.include ../spice/pa_back.spice
.include ../spice/blocks.spice

.param vdd=3.3 vddd=1.8
.param freq=2.45e9
.param vrf=0.6325
.param t_off=0.2u t_on=1.3u t_stop=3.5u edge=1n

* Copy a keeps IREF driven throughout while EN falls at t_off and rises at t_on. Copy b starts powered down
* with its IREF line grounded, and IREF and EN rise together at t_on.

* SUPPLIES
* 100 nF of board decoupling on each supply pin
vpaa vpa_src_a 0 {vdd}
rpaa vpa_src_a vddpaa 0.1
cpaa vddpaa 0 100n
vdda vdd_src_a 0 {vddd}
rdda vdd_src_a vddda 0.1
cdda vddda 0 100n
vpab vpa_src_b 0 {vdd}
rpab vpa_src_b vddpab 0.1
cpab vddpab 0 100n
vddb vdd_src_b 0 {vddd}
rddb vdd_src_b vdddb 0.1
cddb vdddb 0 100n

* REFERENCES
* The reference sources hang from their own supplies, so the PA's supply currents leave IREF out.
vrefa vref_a 0 {vddd}
irefa vref_a irefa {pa_iref}
rrefa vref_a irefa 1meg
vrefb vref_b 0 {vddd}
irefb vref_b irefb pwl(0 0 {t_on} 0 {t_on + edge} {pa_iref})
rrefb irefb 0 1meg

* TRIM AT MIDSCALE
vt4 t4 0 {vddd}
rt4 t4 trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

* ENABLE
vena ena_src 0 pwl(0 {vddd} {t_off} {vddd} {t_off + edge} 0 {t_on} 0 {t_on + edge} {vddd})
rena ena_src ena 1k
venb enb_src 0 pwl(0 0 {t_on} 0 {t_on + edge} {vddd})
renb enb_src enb 1k

* RF SOURCES AND LOADS
vrf src 0 dc 0 sin(0 {vrf} {freq})
rsrca src rfina 50
rloada rfouta 0 50
rsrcb src rfinb 50
rloadb rfoutb 0 50

xpaa rfina rfouta irefa trim4 trim3 trim2 trim1 trim0 ena vddpaa vddda 0 0 pa_top
xpab rfinb rfoutb irefb trim4 trim3 trim2 trim1 trim0 enb vddpab vdddb 0 0 pa_top

* OUTPUT ENVELOPE
* Each output is mixed with the carrier's cosine and sine and filtered by 5 ns, so its amplitude is
* 2 * sqrt(I^2 + Q^2).
bmixia mixia 0 v = v(rfouta) * cos(2 * pi * freq * time)
bmixqa mixqa 0 v = v(rfouta) * sin(2 * pi * freq * time)
bmixib mixib 0 v = v(rfoutb) * cos(2 * pi * freq * time)
bmixqb mixqb 0 v = v(rfoutb) * sin(2 * pi * freq * time)
rfia mixia ia 5k
cfia ia 0 1p
rfqa mixqa qa 5k
cfqa qa 0 1p
rfib mixib ib 5k
cfib ib 0 1p
rfqb mixqb qb 5k
cfqb qb 0 1p

* SUPPLY CURRENTS
* Each current drawn from a supply pin, at 1 V per A, through 5 ns. With EN low the carrier still drives about
* 1 mA through the driver's gate pull-up; after the board decoupling and this filter 0.1 uA of it is left.
* The two poles add about 0.1 us to the turn-off time.
bspaa spaa 0 v = -i(vpaa)
rspaa spaa ipaa 5k
cspaa ipaa 0 1p
bsdda sdda 0 v = -i(vdda)
rsdda sdda idda 5k
csdda idda 0 1p
bspab spab 0 v = -i(vpab)
rspab spab ipab 5k
cspab ipab 0 1p
bsddb sddb 0 v = -i(vddb)
rsddb sddb iddb 5k
csddb iddb 0 1p

.save ia qa ib qb ena enb ipaa idda ipab iddb i(vrefa)
+ xpaa.g1 xpaa.g2 xpaa.d1 xpaa.d2 xpaa.vcas xpaa.xcore.xcell1_mid xpaa.xcore.xcell2_mid
+ xpab.g1 xpab.g2 xpab.d1 xpab.d2 xpab.vcas xpab.xcore.xcell1_mid xpab.xcore.xcell2_mid

* The figures are averages over many periods and envelopes, so a looser tolerance than the configuration's
* serves: at tt it moved the output by 0.04 dB and the turn-on time by 2 ns against reltol 1e-4.
.options reltol=1e-3
.tran 1n {t_stop} 0 20p

.control
set num_threads=1
run

* DEVICE STRESS THROUGH BOTH EDGES
* Over the whole run of both copies. The gate swings below VSS while the cells are off, so the thin
* device's Vgs and Vgd are taken in magnitude.
let thin_vgs = max(max(abs(v(xpaa.g1)), abs(v(xpaa.g2))), max(abs(v(xpab.g1)), abs(v(xpab.g2))))
let vgd_a = max(abs(v(xpaa.g1) - v(xpaa.xcore.xcell1_mid)), abs(v(xpaa.g2) - v(xpaa.xcore.xcell2_mid)))
let vgd_b = max(abs(v(xpab.g1) - v(xpab.xcore.xcell1_mid)), abs(v(xpab.g2) - v(xpab.xcore.xcell2_mid)))
let vds_a = max(v(xpaa.d1) - v(xpaa.xcore.xcell1_mid), v(xpaa.d2) - v(xpaa.xcore.xcell2_mid))
let vds_b = max(v(xpab.d1) - v(xpab.xcore.xcell1_mid), v(xpab.d2) - v(xpab.xcore.xcell2_mid))
let vdg_a = max(v(xpaa.d1) - v(xpaa.vcas), v(xpaa.d2) - v(xpaa.vcas))
let vdg_b = max(v(xpab.d1) - v(xpab.vcas), v(xpab.d2) - v(xpab.vcas))
let thin_vgs_edges_v = vecmax(thin_vgs)
let thin_vgd_edges_v = vecmax(max(vgd_a, vgd_b))
let cascode_vds_edges_v = vecmax(max(vds_a, vds_b))
let cascode_vdg_edges_v = vecmax(max(vdg_a, vdg_b))
echo "thin_vgs_edges_v = $&thin_vgs_edges_v"
echo "thin_vgd_edges_v = $&thin_vgd_edges_v"
echo "cascode_vds_edges_v = $&cascode_vds_edges_v"
echo "cascode_vdg_edges_v = $&cascode_vdg_edges_v"

* ENVELOPES AND SUPPLY CURRENTS ON A 1 NS GRID
linearize ia qa ib qb ena enb ipaa idda ipab iddb i(vrefa)
set wr_singlescale
wrdata enable.txt ia qa ib qb ena enb ipaa idda ipab iddb i(vrefa)
.endc
.end
