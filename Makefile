PDK ?= ihp-sg13g2
export PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(abspath build/xschem-home)
CONFIGS := $(wildcard signoff/*.toml)
CELLS := bias ota1 ota2 cmfb int1_sw int2_sw comp clkgen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3

.PHONY: history netlists layout merged layout-rules plots sim model flow test unit signoff pending crossings clean

netlists: $(NETLISTS) build/netlist/int1_cell.spice

# xschem exits 0 on a missing symbol, so the subcircuit line is checked too
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -qi 'symbol not found\|^\*\* *error' $@ || { echo "broken netlist $@"; rm -f $@; exit 1; }

# int1 as one cell with its three leaves, for its own configuration
build/netlist/int1_cell.spice: netlist/int1.spice build/netlist/ota1.spice build/netlist/int1_sw.spice build/netlist/cmfb.spice
	cat build/netlist/ota1.spice build/netlist/int1_sw.spice build/netlist/cmfb.spice netlist/int1.spice > $@

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LEAVES := ota1 cmfb int1_sw

layout: build/layout/int1.gds

merged: build/merged/ota1.spice


# magic reads a cell from disk before drawing it anew, so the folder starts empty
build/layout/int1.gds: layout/int1.tcl
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl </dev/null > build/layout.log 2>&1 \
	  || { tail -20 build/layout.log; exit 1; }
	@grep -q '^int1 drawn' build/layout.log || { tail -20 build/layout.log; echo "layout/int1.tcl did not finish"; exit 1; }

# Magic gives each finger its own transistor, which doubled the time of a
# modulator run, so papsd2 simulates the leaves with their fingers merged
build/merged/ota1.spice: build/layout/int1.gds $(LEAVES:%=build/netlist/%.spice) tools/merge_fingers.py
	rm -rf build/extracted build/merged
	signoff extract layout/leaves.toml $(LEAVES)
	mkdir -p build/merged
	for cell in $(LEAVES); do \
	  $(PYTHON) tools/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || { rm -rf build/merged; exit 1; }; \
	done

# stands in for the int1_rules rows, which signoff can't judge (signoff/pending)
layout-rules: build/layout/int1.gds
	$(PYTHON) tools/layout_rules.py $< --top int1 --check

# the curves come from the files that a sign-off run leaves (RUN), named in the datasheet;
# they need matplotlib (requirements-plots.txt), which CI does not install
RUN ?= build/signoff/papsd2/spec
LOOP_CORNER ?= fast_hot
SETTLE_CORNER ?= slow_cold
SPECTRUM_CORNER ?= fast_hot

plots: doc/plots/int1_layout.png
	$(PYTHON) tools/plot_curves.py loop $(RUN)/ota1_loop/$(LOOP_CORNER)/loop_p2.txt \
	  $(RUN)/ota1_loop/$(LOOP_CORNER)/loop_p1.txt --output doc/plots/ota1_loop.png \
	  --title 'OTA1 loop gain in int1, $(LOOP_CORNER), extracted'
	$(PYTHON) tools/plot_curves.py settle $(RUN)/int1_settle/$(SETTLE_CORNER)/settle.txt \
	  $(RUN)/int1_settle/$(SETTLE_CORNER)/settle_marks.txt --output doc/plots/int1_settle.png \
	  --title 'int1 transfer of a 0.6 V step, $(SETTLE_CORNER), extracted'
	$(PYTHON) tools/plot_curves.py spectrum $(RUN)/model/$(SPECTRUM_CORNER)/model/bits.txt \
	  --output doc/plots/model_spectrum.png \
	  --title 'model, 50 Hz 125 mV, $(SPECTRUM_CORNER), block-run parameters'

doc/plots/int1_layout.png: build/layout/int1.gds tools/plot_layout.py
	$(PYTHON) tools/plot_layout.py $< $@ --top int1

sim: netlists layout merged
	signoff sim signoff/papsd2.toml mod --corner typ

# sinc3 through the kit's stock openroad flow, in build/flow
flow:
	flow/run.sh

# each block's shortest bench at the crossings of the supply, temperature and passive ranges
CROSSINGS := slow_cold,fast_hot_low,slow_bcs_cold,slow_bcs_hot,fast_wcs_hot,fast_wcs_cold
CROSSING_BENCHES := bias ota1_ac ota2_loop cmfb switch int2_sign comp clkgen int1_settle

crossings: netlists layout merged
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/crossings -j 2

# int1's step for each decision after D high and after D low, from the same w1
history: netlists layout merged
	signoff sim sweeps/history.toml int1_history --corner typ --out build/history

# the real-number model at typ, 2^18 clocks of a 125 mV 50 Hz sine
model:
	$(PYTHON) tools/run_model.py --params tests/cases/model_typ.params --spectrum

unit:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each into its own log, so that int1's
# runs fill the cores while papsd2 works through its long benches
signoff: netlists layout merged
	@mkdir -p build/logs; rm -f build/logs/signoff-*.log; pids=""; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for log in build/logs/signoff-*.log; do cat $$log; done; \
	exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: netlists layout merged unit layout-rules signoff pending

clean:
	rm -rf build
