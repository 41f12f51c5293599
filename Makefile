SHELL := bash
PYTHON ?= python3
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_FLAGS = -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
LEAVES = pa_driver pa_splitter pa_cell pa_combiner pa_match pa_bias
NETLISTS = $(LEAVES:%=build/xschem/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES = drive sparam odd_loop large_signal iq_trim startup driver_loop
space := $(subst ,, )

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

# The PA at the typical corner, every bench, with its results table. signoff sim exits 1 while any row at tt
# is unmet, which the pending list already carries, so its status is printed here and not made fatal.
typical: netlists
	@signoff sim signoff/pa.toml $(BENCHES) --corner tt --samples 0 | tee build/typical.log; \
	status=$${PIPESTATUS[0]}; \
	cat "build/signoff/pa.sim.$(subst $(space),+,$(BENCHES))/spec/table.md"; \
	echo "signoff sim exit status $$status (1 while a row at tt is unmet; signoff/pending lists each)"; \
	test $$status -le 1

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: setup netlists unit signoff

clean:
	rm -rf build
