PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all install test signoff layout extraction layout-plot rtl logic lock vco tuning plots clean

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
