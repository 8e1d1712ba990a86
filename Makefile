PDK ?= ihp-sg13g2
export PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(abspath build/xschem-home)
CONFIGS := $(wildcard signoff/*.toml)
CELLS := bias ota1 ota2 cmfb int1_sw int2_sw comp clkgen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3

.PHONY: netlists sim test unit signoff pending crossings clean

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

sim: netlists
	signoff sim signoff/papsd2.toml mod --corner typ

# each block's shortest bench at the crossings of the supply, temperature and passive ranges
CROSSINGS := slow_cold,fast_hot_low,slow_bcs_cold,slow_bcs_hot,fast_wcs_hot,fast_wcs_cold
CROSSING_BENCHES := bias ota1_ac ota2_loop cmfb switch int2_sign comp clkgen int1_settle

crossings: netlists
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/crossings -j 2

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: netlists unit signoff pending

clean:
	rm -rf build
