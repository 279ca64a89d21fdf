PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all install test signoff layout extraction params layout-plot rtl logic lock vco tuning plots clean

all: signoff

install:
	$(PYTHON) -m pip install -q numpy scipy matplotlib pytest cocotb

test: install
	$(PYTHON) -m pytest -q

signoff: install extraction
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "pending:"; cat signoff/pending

layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/vco.tcl < /dev/null > magic.log 2>&1 || true
	@test -s build/layout/vco.gds || { tail -20 build/layout/magic.log; echo "layout: no build/layout/vco.gds"; exit 1; }

# Magic's extraction of the drawn block through the sign-off tool, then its fingers merged
extraction: layout
	signoff extract signoff/vco.toml vco
	$(PYTHON) tools/merge_fingers.py build/extracted/vco.spice build/layout/vco.merged.spice

# the logic bench's tt parameters and the closed-loop plot, from the model bench's own
# measurement of the drawn block's extraction and the other blocks' schematics
PARAM_CELLS := $(filter-out vco,pfd pump filter dac vco d2s clkbuf divcell divlogic wires)
params: install extraction
	rm -rf build/params && mkdir -p build/params
	{ echo "* the drawn block's merged extraction and the other blocks' schematics"; \
	  cat build/layout/vco.merged.spice $(PARAM_CELLS:%=spice/%.spice); } > build/params/cells.spice
	SIGNOFF_NETLIST=$(CURDIR)/build/params/cells.spice $(PYTHON) benches/model.py --corner tt --blocks-only \
	  --folder build/params/tt --write-params benches/logic/params_tt.json
	$(PYTHON) doc/closed_loop.py

rtl:
	bash rtl/check.sh

logic: install
	$(PYTHON) benches/logic.py --folder build/logic/bench

lock:
	$(PYTHON) benches/lock.py --corner $(CORNER)

vco:
	$(PYTHON) benches/vco.py --corner $(CORNER)

tuning:
	$(PYTHON) benches/vco.py --corner $(CORNER) --curves --folder build/tuning/$(CORNER)

plots:
	$(PYTHON) doc/plots.py

layout-plot: layout
	klayout -zz -r doc/layout.py

clean:
	rm -rf build
