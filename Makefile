PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all install test signoff layout extraction params layout-plot rtl logic flow lock vco tuning stress currents pump d2s plots clean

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

# the logic bench's parameters and the closed-loop plot, from the model bench's own
# measurement of the drawn block's extraction and the other blocks' schematics: tt, and a
# typical die at each end of the supply and temperature ranges for the drift case
PARAM_CELLS := $(filter-out vco,pfd pump filter dac vco d2s clkbuf divcell divlogic wires)
PARAM_CORNERS := tt tt_cold_1v89 tt_hot_1v71
params: $(PARAM_CORNERS:%=params-%)
	$(PYTHON) doc/closed_loop.py

build/params/cells.spice: install extraction
	mkdir -p build/params
	{ echo "* the drawn block's merged extraction and the other blocks' schematics"; \
	  cat build/layout/vco.merged.spice $(PARAM_CELLS:%=spice/%.spice); } > $@

params-%: build/params/cells.spice
	rm -rf build/params/$*
	SIGNOFF_NETLIST=$(CURDIR)/build/params/cells.spice $(PYTHON) benches/model.py --corner $* --blocks-only \
	  --folder build/params/$* --write-params benches/logic/params_$*.json

rtl:
	bash rtl/check.sh

logic: install
	$(PYTHON) benches/logic.py --folder build/logic/bench

# the logic through the stock OpenROAD flow, on two threads
flow:
	$(PYTHON) benches/flow.py --cores 2

lock:
	$(PYTHON) benches/lock.py --corner $(CORNER)

vco:
	$(PYTHON) benches/vco.py --corner $(CORNER)

tuning:
	$(PYTHON) benches/vco.py --corner $(CORNER) --curves --folder build/tuning/$(CORNER)

# B over the control window with the drawn diffusion lengths, before and after the redraw (tt)
stress:
	rm -rf build/stress && mkdir -p build/stress
	$(PYTHON) -c "from ragwort.corners import write_header; write_header('tt', 'build/stress')"
	cp build/stress/tt.spice build/stress/corner.spice
	echo "set num_threads=1" > build/stress/.spiceinit
	cd build/stress && ngspice -b ../../benches/vco/stress.sp | grep -E "^(point|code|lock|0.5 v|b_)"

# the drawn block's supply and device currents on its merged extraction at ff, 1.89 V, 125 C, for
# the supply path test: the lock point for 800 MHz and band 7 at code 31
currents: extraction
	rm -rf build/currents
	$(PYTHON) benches/vco/currents.py --netlist build/layout/vco.merged.spice --folder build/currents \
	  --out tests/cases/vco_currents_ff_hot.json

# the pump's decks (schematic) at the specification's corners and at the crossings of
# ragwort.corners; pulsed takes about 11 minutes a corner (PUMP_DECKS=mismatch for the dc deck)
PUMP_CORNERS := tt ss_hot ff_cold ss_cold_1v71 ff_hot_1v71 ss_hot_rc_low ff_cold_rc_high
PUMP_DECKS ?= mismatch pulsed
PUMP_FOLDER ?= build/pump
pump:
	@for c in $(PUMP_CORNERS); do \
	  rm -rf $(PUMP_FOLDER)/$$c && mkdir -p $(PUMP_FOLDER)/$$c || exit 1; \
	  $(PYTHON) -c "from ragwort.corners import write_header; write_header('$$c', '$(PUMP_FOLDER)/$$c')" || exit 1; \
	  cp $(PUMP_FOLDER)/$$c/$$c.spice $(PUMP_FOLDER)/$$c/corner.spice; \
	  echo "set num_threads=1" > $(PUMP_FOLDER)/$$c/.spiceinit; \
	  for d in $(PUMP_DECKS); do \
	    (cd $(PUMP_FOLDER)/$$c && ngspice -b $(CURDIR)/benches/pump/$$d.sp > $$d.log 2>&1) \
	      || { tail -5 $(PUMP_FOLDER)/$$c/$$d.log; echo "pump: $$d failed at $$c"; exit 1; }; \
	    grep -E "^(mismatch_pct_worst|mismatch_pct_max|spe_ps_max) = [-0-9]" $(PUMP_FOLDER)/$$c/$$d.log \
	      | sed "s/^/$$c $$d /" | grep . || { echo "pump: no figure from $$d at $$c"; exit 1; }; \
	  done; \
	done

# the D2S's duty cycle and delay at 800 MHz and its standby current (schematic), band 4 with
# vctl for 800 MHz at each corner as the duty deck's f_mhz reads it
D2S_CORNERS := tt ss_hot ff_cold
D2S_VCTL_tt := 0.9
D2S_VCTL_ss_hot := 0.8907
D2S_VCTL_ff_cold := 0.8149
D2S_FOLDER ?= build/d2s
d2s: $(D2S_CORNERS:%=d2s-%)

d2s-%:
	rm -rf $(D2S_FOLDER)/$* && mkdir -p $(D2S_FOLDER)/$*
	$(PYTHON) -c "from ragwort.corners import write_header; write_header('$*', '$(D2S_FOLDER)/$*')"
	cp $(D2S_FOLDER)/$*/$*.spice $(D2S_FOLDER)/$*/corner.spice
	echo "set num_threads=1" > $(D2S_FOLDER)/$*/.spiceinit
	printf '.param band=4\n.param vctl_set=%s\n' $(D2S_VCTL_$*) > $(D2S_FOLDER)/$*/point.spice
	@for d in duty standby; do \
	  (cd $(D2S_FOLDER)/$* && ngspice -b $(CURDIR)/benches/d2s/$$d.sp > $$d.log 2>&1) \
	    || { tail -5 $(D2S_FOLDER)/$*/$$d.log; echo "d2s: $$d failed at $*"; exit 1; }; \
	  grep -E "^(f_mhz|duty_pct|delay_ps|parked|standby_na) = [-0-9]" $(D2S_FOLDER)/$*/$$d.log \
	    | sed "s/^/$* /" | grep . || { echo "d2s: no figure from $$d at $*"; exit 1; }; \
	done

plots:
	$(PYTHON) doc/plots.py

layout-plot: layout
	klayout -zz -r doc/layout.py

clean:
	rm -rf build
