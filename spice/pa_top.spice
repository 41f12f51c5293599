* hydracell_pa top level

* The frame is everything around the drawn core, so benches can reach the core's pins. Its three parts are the
* blocks ahead of the gates, the output network behind the drains and the bias, so block benches can take one
* part at a time.

* GROUNDS
* VSSPA returns the cells, their bias and the output network, and VSS the driver and the splitter. A metal-4
* strap of about 0.3 ohm joins them on the die. Without it the cells' sources ride on the VSSPA wire while the
* splitter holds their gates to VSS, and the decoupling on VSSPA turns that into a negative drain resistance
* (K -1.7 at ff_cold with 0.2 nH on VSSPA alone).
.subckt pa_frame RFIN RFOUT IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN VDDPA VDDD VSS G1 G2 VB VCAS D1 D2 VSSPA
xfront RFIN G1 G2 DON VDDD VSS pa_front
xback D1 D2 RFOUT VDDPA VSSPA pa_back
xfeed IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN VB VCAS DON VDDD VSSPA pa_feed
.ends pa_frame

* ESTIMATED WIRE LOADS
* Routes between the blocks, outside the drawn core, at about 0.1 fF/um on metal 3 and 4. The core's own
* wiring comes from its extraction.

* DRIVER AND SPLITTER
.subckt pa_front RFIN G1 G2 DON VDDD VSS
xdriver RFIN drv_out DON VDDD VSS pa_driver
xsplitter drv_out G1 G2 VSS pa_splitter
cwire_drv drv_out VSS 15f
cwire_g1 G1 VSS 10f
cwire_g2 G2 VSS 10f
.ends pa_front

* COMBINER AND MATCH
* pa_back, the combiner with the output match, is the mode's: spice/pa_back.spice with pa_match in the main mode,
* and spice/pa_back_5dbm.spice with pa_match_5dbm, to which signoff/pa_5dbm.toml binds pa_back. pa_top read with
* the second is the 5 dBm mode's top level, pa_top_5dbm, and every bench runs it unchanged.

* BIAS
.subckt pa_feed IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN VB VCAS DON VDDD VSS
xbias IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN VB VCAS DON VDDD VSS pa_bias
cwire_vb VB VSS 30f
cwire_vcas VCAS VSS 30f
cwire_don DON VSS 20f
.ends pa_feed

.subckt pa_top RFIN RFOUT IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN VDDPA VDDD VSS VSSPA
xframe RFIN RFOUT IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN VDDPA VDDD VSS g1 g2 vb vcas d1 d2 VSSPA pa_frame
xcore g1 g2 vb vcas d1 d2 VSSPA pa_core
rstrap VSS VSSPA sky130_fd_pr__res_generic_m4 W=20 L=130
.ends pa_top
