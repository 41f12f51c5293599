* Every leaf block as built. The drawn blocks come from their extractions with each finger array merged (make
* extract), and the others from their schematics, which xschem writes as a top level, so each is wrapped in its
* subcircuit here. A configuration that lists a block drops this copy and supplies its own.

* DRAWN
.include ../build/extracted/pa_core_merged.spice
.include ../build/extracted/pa_driver_merged.spice
.include ../build/extracted/pa_bias_merged.spice

* SCHEMATICS
.subckt pa_splitter IN G1 G2 VSS
.include ../build/xschem/pa_splitter.spice
.ends pa_splitter

.subckt pa_combiner D1 D2 OUTC VSS
.include ../build/xschem/pa_combiner.spice
.ends pa_combiner

.subckt pa_match IN OUT VDDPA VSS
.include ../build/xschem/pa_match.spice
.ends pa_match

.subckt pa_match_5dbm IN OUT VDDPA VSS
.include ../build/xschem/pa_match_5dbm.spice
.ends pa_match_5dbm
