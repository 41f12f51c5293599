SHELL := bash
PYTHON ?= python3
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_FLAGS = -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
LEAVES = pa_driver pa_splitter pa_cell pa_combiner pa_match pa_bias
NETLISTS = $(LEAVES:%=build/xschem/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES = drive sparam odd_loop large_signal iq_trim startup driver_loop dac_law sparam_package
space := $(subst ,, )
CROSSINGS = ss_hot_plow,ff_hot_low,ff_hot_low_phigh,sf_cold,sf_hot,fs_cold,fs_hot,tt_phigh,tt_plow

.PHONY: all setup netlists typical test unit signoff clean crossings coil-study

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
# is unmet, which the pending list already carries, so its status is printed here and not made fatal.
typical: netlists extract
	@signoff sim signoff/pa.toml $(BENCHES) --corner tt --samples 0 | tee build/typical.log; \
	status=$${PIPESTATUS[0]}; \
	cat "build/signoff/pa.sim.$(subst $(space),+,$(BENCHES))/spec/table.md"; \
	echo "signoff sim exit status $$status (1 while a row at tt is unmet; signoff/pending lists each)"; \
	test $$status -le 1

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists extract
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: setup netlists unit signoff

clean:
	rm -rf build

# LAYOUT
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png extract

layout:
	@mkdir -p build/layout
	@rm -f build/layout/pa_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pa_core.tcl > build/layout/pa_core.log 2>&1 < /dev/null
	@test -s build/layout/pa_core.gds

# Magic's extraction through signoff, with the finger arrays merged for simulation
extract: layout netlists
	signoff extract layout/extract.toml pa_core
	$(PYTHON) layout/merge_fingers.py build/extracted/pa_core.spice build/extracted/pa_core_merged.spice

layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/pa_core.gds doc/pa_core_layout.png

# STUDIES OUTSIDE CI
# Every bench at the crossings of the specification's ranges, and the rows with spiral self-capacitance
crossings: netlists extract
	signoff sim studies/crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 | tee build/crossings.log

coil-study: netlists extract
	$(PYTHON) studies/coil_capacitance.py | tee build/coil_study.log
