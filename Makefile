SHELL := bash
PYTHON ?= python3
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_FLAGS = -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
LEAVES = pa_driver pa_splitter pa_cell pa_combiner pa_match pa_match_5dbm pa_bias
NETLISTS = $(LEAVES:%=build/xschem/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES = drive sparam odd_loop large_signal iq_trim startup driver_loop dac_law sparam_package drain_load enable
space := $(subst ,, )
CROSSINGS = ss_hot_plow,ff_hot_low,ff_hot_low_phigh,sf_cold,sf_hot,fs_cold,fs_hot,tt_phigh,tt_plow,sf_cold_low,sf_cold_high,sf_hot_low,fs_cold_low,fs_cold_high,fs_hot_low,fs_hot_high

.PHONY: all setup netlists typical test unit signoff clean crossings coil-study merge-check package-sweep

all: setup netlists typical

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(HOME)/.xschem

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o build/xschem $<
	@test -s $@

# The PA at the typical corner, every bench, with its results table. signoff sim exits 1 while any row at tt
# is unmet, which the pending list already carries, so its status is printed here and not made fatal. A missing
# table is.
TYPICAL_RUN = build/typical

typical: netlists extract
	@signoff sim signoff/pa.toml $(BENCHES) --corner tt --samples 0 --out $(TYPICAL_RUN) | tee build/typical.log; \
	status=$${PIPESTATUS[0]}; \
	cat $(TYPICAL_RUN)/spec/table.md || exit 1; \
	echo "signoff sim exit status $$status (1 while a row at tt is unmet; signoff/pending lists each)"; \
	test $$status -le 1

unit:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, so that one fills the cores that the other's fault phase leaves idle. Each
# log is printed whole when both have ended, and each one's status counts.
signoff: netlists extract
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: setup netlists unit signoff

clean:
	rm -rf build

# LAYOUT
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png extract

# Each drawn block is one Magic script, layout/BLOCK.tcl, which writes build/layout/BLOCK.gds
DRAWN = pa_core pa_driver pa_bias

layout:
	@mkdir -p build/layout
	@for cell in $(DRAWN); do \
	  rm -f build/layout/$$cell.gds; \
	  echo "magic layout/$$cell.tcl"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl > build/layout/$$cell.log 2>&1 < /dev/null \
	    || { tail -20 build/layout/$$cell.log; exit 1; }; \
	  test -s build/layout/$$cell.gds || { echo "no build/layout/$$cell.gds"; tail -20 build/layout/$$cell.log; exit 1; }; \
	done

# Magic's extraction through signoff, with the finger arrays merged for simulation
extract: layout netlists
	signoff extract layout/extract.toml $(DRAWN)
	@for cell in $(DRAWN); do \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice || exit 1; \
	done

layout-png: layout
	@for cell in $(DRAWN); do $(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# STUDIES OUTSIDE CI
# Every bench at the crossings of the specification's ranges
crossings: netlists extract
	@signoff sim studies/crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 -j $(SIM_CORES) \
	  | tee build/crossings.log; status=$${PIPESTATUS[0]}; \
	echo "signoff sim exit status $$status (1 while a row is unmet at a crossing)"; test $$status -le 1

# The 5 dBm mode's sparam bench at the crossings of its two supplies (build/crossings_5dbm.log)
CROSSINGS_5DBM = ss_hot_pahigh,ss_hot_ddhigh,ss_cold_pahigh,ss_cold_ddhigh,tt_hot_pahigh,tt_hot_ddhigh,tt_cold_pahigh,tt_cold_ddhigh,ff_hot_pahigh,ff_hot_ddhigh,ff_cold_pahigh,ff_cold_ddhigh

.PHONY: crossings-5dbm

crossings-5dbm: netlists extract
	@signoff sim studies/crossings_5dbm.toml sparam --corner $(CROSSINGS_5DBM) --samples 0 -j $(SIM_CORES) \
	  --out build/crossings_5dbm | tee build/crossings_5dbm.log; status=$${PIPESTATUS[0]}; \
	echo "signoff sim exit status $$status (1 while a row is unmet at a crossing)"; test $$status -le 1

# The rows against each coil's self-resonance at multiples of the carrier, each coil held at its L and Q at
# 2.45 GHz, on copies in build/coil_study. The study empties that folder when it starts and keeps its table in
# build/coil_study/table.rst.
COIL_MULTIPLES ?= 1.5,2,2.5,3,4
COIL_CORNERS ?= tt,ss_hot,ss_cold_plow,ff_hot,sf_hot_high

coil-study:
	$(PYTHON) studies/coil_capacitance.py --multiples $(COIL_MULTIPLES) --corners $(COIL_CORNERS)

# The AC rows on the merged and the unmerged extraction at every corner (build/merge_check/table.rst)
merge-check: netlists extract
	$(PYTHON) studies/merge_check.py

# Least K over the grid of supply and ground wires at every corner and crossing, and the ground window
# (build/package_sweep/table.rst)
SIGNOFF_CORNERS = tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_cold_plow,sf_hot_high

package-sweep: netlists extract
	$(PYTHON) studies/package_sweep.py --corners $(SIGNOFF_CORNERS),$(CROSSINGS)

# P1dB, drain efficiency and gain in the integration environment beside the pads, from large_signal at every corner
# and crossing (build/integration/table.rst)
.PHONY: integration riso-spread

integration: netlists extract
	$(PYTHON) studies/integration.py --corners $(SIGNOFF_CORNERS),$(CROSSINGS) -j $(SIM_CORES)

# odd_loop with Riso at 0.8 and 1.2 times its value at every corner, on copies in build/riso_spread that are drawn
# and extracted afresh, beside the unchanged project (build/riso_spread/table.rst)
riso-spread:
	$(PYTHON) studies/riso_spread.py --corners $(SIGNOFF_CORNERS) -j $(SIM_CORES)

# Settling that the large-signal transients need, at tt and the slowest bias (build/settling/table.rst). Two
# corners at a time, one long transient each.
SETTLING_CORNERS = tt,ss_cold

.PHONY: settling

settling: netlists extract
	rm -rf build/settling
	signoff sim studies/settling.toml settling --corner $(SETTLING_CORNERS) --samples 0 -j 2 --out build/settling/run

# The 5 dBm mode's operating point: transients over the match's load line and the quiescent current at the pads
# and in the integration environment, one corner a job (build/mode_sweep/table.rst)
MODE_SWEEP_CORNERS = tt,ss_hot,ss_cold_plow,ff_hot,sf_hot_high

.PHONY: mode-sweep

mode-sweep: netlists extract
	rm -rf build/mode_sweep
	signoff sim studies/mode_sweep.toml mode_sweep --corner $(MODE_SWEEP_CORNERS) --samples 0 -j 5 --out build/mode_sweep/run
	$(PYTHON) -m studies.mode_sweep --table

# CPU time of each bench at one corner, one signoff sim a bench, all side by side (build/bench_times.log). The 5 dBm
# mode's: make bench-times TIME_CONFIG=signoff/pa_5dbm.toml TIME_BENCHES="drive drain_load sparam ..."
TIME_CORNER ?= tt
TIME_CONFIG ?= signoff/pa.toml
TIME_BENCHES ?= $(BENCHES)

.PHONY: bench-times

bench-times: netlists extract
	@rm -f build/bench_times.log; \
	for bench in $(TIME_BENCHES); do \
	  ( /usr/bin/time -f "$$bench $(TIME_CORNER) %U s user %S s system %e s wall" -a -o build/bench_times.log \
	    signoff sim $(TIME_CONFIG) $$bench --corner $(TIME_CORNER) --samples 0 --out build/bench_times/$$bench \
	    > /dev/null 2>&1 || echo "$$bench failed" >> build/bench_times.log ) & \
	done; wait; sort build/bench_times.log

# DATASHEET
# doc/plots/*.png are generated by this target (docgen/datasheet.py) from runs of the benches below at every
# corner in both modes, and from odd_loop at tt on a copy of the project with tests/faults/riso_removed.patch applied. The
# copy takes every file that git lists, tracked or new, and is made afresh each time.
# signoff sim exits 1 while a row is unmet, as odd_loop_gain always is in the copy, so only a higher status is
# fatal here. The plotting then refuses any run file that is missing or garbled.
DATASHEET_BENCHES = sparam odd_loop iq_trim large_signal enable
DATASHEET_CORNERS = $(SIGNOFF_CORNERS)
DATASHEET_RUN = build/signoff/pa.sim.$(subst $(space),+,$(DATASHEET_BENCHES))
DATASHEET_5DBM_BENCHES = iq_trim large_signal enable
DATASHEET_5DBM_RUN = build/signoff/pa_5dbm.sim.$(subst $(space),+,$(DATASHEET_5DBM_BENCHES))
RISO_REMOVED = build/datasheet/riso_removed
# Three simulations at a time, because the design machines are shared
SIM_CORES ?= 3

.PHONY: datasheet

datasheet: netlists extract layout-png
	rm -rf $(RISO_REMOVED)
	mkdir -p $(RISO_REMOVED)
	git ls-files -z --cached --others --exclude-standard | tar --null -T - -cf - | tar -xf - -C $(RISO_REMOVED)
	cd $(RISO_REMOVED) && patch -p1 --quiet < tests/faults/riso_removed.patch
	$(MAKE) -C $(RISO_REMOVED) netlists extract
	@cd $(RISO_REMOVED) && signoff sim signoff/pa.toml odd_loop --corner tt --samples 0 -j $(SIM_CORES) \
	  | tee ../riso_removed.log; status=$${PIPESTATUS[0]}; \
	echo "signoff sim exit status $$status with Riso removed"; test $$status -le 1
	@signoff sim signoff/pa.toml $(DATASHEET_BENCHES) --corner $(DATASHEET_CORNERS) --samples 0 -j $(SIM_CORES) \
	  | tee build/datasheet/runs.log; status=$${PIPESTATUS[0]}; \
	echo "signoff sim exit status $$status"; test $$status -le 1
	$(PYTHON) -m docgen.datasheet --corners $(DATASHEET_CORNERS) --out doc/plots \
	  --riso-removed $(RISO_REMOVED)/build/signoff/pa.sim.odd_loop $(DATASHEET_RUN)
	@signoff sim signoff/pa_5dbm.toml $(DATASHEET_5DBM_BENCHES) --corner $(DATASHEET_CORNERS) --samples 0 -j $(SIM_CORES) \
	  | tee build/datasheet/runs_5dbm.log; status=$${PIPESTATUS[0]}; \
	echo "signoff sim exit status $$status"; test $$status -le 1
	$(PYTHON) -m docgen.datasheet --mode 5dbm --only output_power,drain_efficiency,quiescent_current,turn_on \
	  --corners $(DATASHEET_CORNERS) --out doc/plots $(DATASHEET_5DBM_RUN)
