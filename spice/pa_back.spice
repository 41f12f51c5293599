* hydracell_pa output network in the 8 dBm mode (the main mode): the combiner and pa_match

* The wire loads are estimates, as in spice/pa_top.spice. Every deck includes this file; signoff/pa_5dbm.toml
* binds pa_back to spice/pa_back_5dbm.spice in its place.
.subckt pa_back D1 D2 RFOUT VDDPA VSS
xcombiner D1 D2 outc VSS pa_combiner
xmatch outc RFOUT VDDPA VSS pa_match
cwire_d1 D1 VSS 12f
cwire_d2 D2 VSS 12f
cwire_outc outc VSS 20f
.ends pa_back
