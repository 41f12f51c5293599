* hydracell_pa top level

* The frame is everything around the drawn core, so benches can reach the core's pins.
.subckt pa_frame RFIN RFOUT IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDPA VDDD VSS G1 G2 VB VCAS D1 D2

* SIGNAL PATH
xdriver RFIN drv_out VDDD VSS pa_driver
xsplitter drv_out G1 G2 VSS pa_splitter
xcombiner D1 D2 outc VSS pa_combiner
xmatch outc RFOUT VDDPA VSS pa_match

* BIAS
xbias IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VB VCAS VDDD VSS pa_bias

* ESTIMATED WIRE LOADS
* Routes between the blocks, outside the drawn core, at about 0.1 fF/um on metal 3 and 4. The core's own
* wiring comes from its extraction.
cwire_drv drv_out VSS 15f
cwire_g1 G1 VSS 10f
cwire_g2 G2 VSS 10f
cwire_d1 D1 VSS 12f
cwire_d2 D2 VSS 12f
cwire_outc outc VSS 20f
cwire_vb VB VSS 30f
cwire_vcas VCAS VSS 30f
.ends pa_frame

.subckt pa_top RFIN RFOUT IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDPA VDDD VSS
xframe RFIN RFOUT IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDPA VDDD VSS g1 g2 vb vcas d1 d2 pa_frame
xcore g1 g2 vb vcas d1 d2 VSS pa_core
.ends pa_top
