* hydracell_pa output network in the 5 dBm mode: the combiner and pa_match_5dbm

* pa_back of spice/pa_back.spice with the second match; the combiner and the wire loads are the same.
* signoff/pa_5dbm.toml lists this file as pa_back's schematic, so signoff drops the decks' own pa_back and pa_top
* becomes the 5 dBm mode's top level, pa_top_5dbm.
.subckt pa_back D1 D2 RFOUT VDDPA VSS
xcombiner D1 D2 outc VSS pa_combiner
xmatch outc RFOUT VDDPA VSS pa_match_5dbm
cwire_d1 D1 VSS 12f
cwire_d2 D2 VSS 12f
cwire_outc outc VSS 20f
.ends pa_back
