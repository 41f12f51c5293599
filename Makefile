PYTHON ?= python3
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_FLAGS = -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
LEAVES = pa_driver pa_splitter pa_cell pa_combiner pa_match pa_bias
NETLISTS = $(LEAVES:%=build/xschem/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES = drive sparam odd_loop large_signal iq_trim startup driver_loop

.PHONY: all setup netlists typical test unit signoff clean

all: setup netlists typical

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(HOME)/.xschem

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o build/xschem $<
	@test -s $@

# The PA at the typical corner, every bench, with its results table
typical: netlists
	signoff sim signoff/pa.toml $(BENCHES) --corner tt --samples 0 | tee build/typical.log
	@cat build/signoff/pa.sim.*/spec/table.md 2>/dev/null || true

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: setup netlists unit signoff

clean:
	rm -rf build
