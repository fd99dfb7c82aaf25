PYTHON ?= /usr/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK := ihp-sg13g2

.PHONY: all venv test layout rules extracted flow pictures typical cpu convergence crossings signoff long clean

all: venv

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

test: venv
	python3 -m pytest -q tests

# the drawn core, one GDS a cell in build/gds; CELLS="jt_load" draws one
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
layout:
	klayout -zz -r layout/draw.py

# the kit's latch-up tie distance and wide-line spacing on every drawn cell
DRAWN := jt_mirror jt_switch jt_load jt_ring
rules: venv layout
	python3 scripts/layout_rules.py $(DRAWN:%=build/gds/%.gds)

# Magic's extraction of the drawn cells, fingers merged, for the whole-circuit benches
extracted: venv layout
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml || exit 1; done
	mkdir -p build/merged
	for cell in $(DRAWN); do python3 scripts/merge_fingers.py build/extracted/$$cell.spice ip/$$cell.sp build/merged/$$cell.spice || exit 1; done

# the code register through the kit's stock OpenROAD flow into build/flow, and its
# routed netlist at transistor level for the power bench
flow: venv
	bash flow/run.sh build/flow

# the pictures in doc/layout, from the GDS of make layout
pictures: layout
	CELLS="$(DRAWN)" klayout -zz -r layout/png.py

# the six codes side by side, about 33 CPU minutes each on this machine, as CI runs them
# and each code's progress printed every three minutes (scripts/typical.py)
typical: venv extracted
	python3 scripts/typical.py

cpu: venv extracted
	python3 scripts/cpu.py --extracted

# the block benches by default; BENCHES="frame_fast" adds a whole-circuit run
BENCHES ?= pulse_edge ring divider decode_timing
convergence: venv extracted
	python3 scripts/convergence.py $(BENCHES)

# the block benches at the specification's crossings, once; writes doc/crossings.rst
crossings: venv extracted
	python3 scripts/crossings.py

signoff: venv extracted flow
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# the runs that CI refuses, at most six ngspice at once; writes doc/long_runs.rst
long: venv extracted flow
	python3 scripts/long.py

clean:
	rm -rf build
