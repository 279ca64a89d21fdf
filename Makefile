PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all install test signoff rtl logic lock vco tuning plots clean

all: signoff

install:
	$(PYTHON) -m pip install -q numpy scipy matplotlib pytest cocotb

test: install
	$(PYTHON) -m pytest -q

signoff: install
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "pending:"; cat signoff/pending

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

clean:
	rm -rf build
