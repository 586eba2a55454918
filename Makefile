# fanloop: `make` builds every layout and netlist built so far and signs them
# off; `make test` is the test command that .ci/run calls.
PY      ?= python3
MAGIC   ?= magic
SIGNOFF ?= signoff
TIME    := /usr/bin/time -f "time %C: %e s wall, %U s user, %S s sys"
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := signoff/primitives.toml signoff/ota.toml signoff/comparator.toml signoff/logic.toml signoff/adcsf.toml

.PHONY: all gen prim check-layout check-prim unit signoff test clean

all: gen signoff

# Layouts (.mag, .gds) and schematics (.spice) of every primitive of the sweep
# and of the blocks (build/blocks/*.gds); each GDS with rppd resistors gets
# the EXTBlock that Magic does not write.
gen:
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) magic/gen.tcl </dev/null
	$(PY) magic/lib/extblock.py build/gds/res_array_*.gds build/blocks/*.gds

# The primitives alone, for the layout check's faults.
prim:
	FL_BLOCKS=0 $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) magic/gen.tcl </dev/null
	$(PY) magic/lib/extblock.py build/gds/res_array_*.gds

check-layout: gen
	$(PY) checks/layout_check.py build/gds/*.gds

check-prim: prim
	$(PY) checks/layout_check.py build/gds/*.gds

unit: gen
	$(TIME) $(PY) -m pytest -q --durations=10 tests

# Each configuration's last line is its verdict; only SIGNOFF PASS is signed off.
# Its wall and core time go to a file of their own, so the verdict stays last.
signoff: gen
	@status=0; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  $(TIME) -o build/$$n.time $(SIGNOFF) run $$c > build/$$n.verdict 2>&1 || status=1; \
	  cat build/$$n.verdict build/$$n.time; \
	done; exit $$status

test: unit check-layout signoff

clean:
	rm -rf build
