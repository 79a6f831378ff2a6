CELLS := bias vco divider pfd helper_cp sspd sscp loop_filter dcc spine
CORNER ?= tt
N ?= 24
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN := $(patsubst xschem/%.sch,build/netlist/%.spice,$(wildcard xschem/*.sch))

.PHONY: all netlists unit loop blocks tuning test signoff clean

all: netlists

# NETLISTS
netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist itself is checked.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/netlist/$*.log)"; rm -f $@; exit 1; }

# BENCHES
unit: $(DRAWN)
	@test -n "$(CELL)" || { echo "usage: make unit CELL=name CORNER=tt"; exit 2; }
	$(PYTHON) -m dryss.unit $(CELL) $(CORNER)

clean:
	rm -rf build
