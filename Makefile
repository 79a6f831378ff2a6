CELLS := bias vco divider pfd helper_cp sspd sscp loop_filter dcc spine
CORNER ?= tt
N ?= 24
VENV := .venv
PYTHON := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN := $(patsubst xschem/%.sch,build/netlist/%.spice,$(wildcard xschem/*.sch))

# Arguments are refused before anything runs. Only the tuning and unit benches have run at the crossings. The blocks
# bench has run at the further point too, whose set the logic bench reads.
CROSSINGS := ss_cold ff_hot ss_low_passives ff_high_passives
FURTHER_POINTS := ff_hot_high_supply
ifneq ($(filter loop sampling settle trim duty model,$(MAKECMDGOALS)),)
ifeq ($(filter $(CORNER),tt ss ff),)
$(error unknown corner '$(CORNER)': choose tt, ss or ff)
endif
endif
ifneq ($(filter blocks,$(MAKECMDGOALS)),)
ifeq ($(filter $(CORNER),tt ss ff $(FURTHER_POINTS)),)
$(error unknown corner '$(CORNER)': choose tt, ss, ff or $(FURTHER_POINTS))
endif
endif
ifneq ($(filter tuning unit,$(MAKECMDGOALS)),)
ifeq ($(filter $(CORNER),tt ss ff $(CROSSINGS) $(FURTHER_POINTS)),)
$(error unknown corner '$(CORNER)': choose tt, ss, ff, a crossing ($(CROSSINGS)) or $(FURTHER_POINTS))
endif
endif
ifneq ($(filter loop model,$(MAKECMDGOALS)),)
ifeq ($(filter $(N),12 13 14 15 16 17 18 19 20 21 22 23 24),)
$(error N = $(N) is outside 12 to 24)
endif
endif

.PHONY: all setup netlists unit loop blocks sampling trim duty tuning range-sweep settle jitter model logic flow cases trim-tables drawing layout datasheet test pytest signoff clean

all: netlists

# SET-UP
setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# NETLISTS
netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist itself is checked.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/netlist/$*.log)"; rm -f $@; exit 1; }

# BENCHES
unit: setup $(DRAWN) drawing
	@test -n "$(CELL)" || { echo "usage: make unit CELL=name CORNER=tt"; exit 2; }
	$(PYTHON) -m dryss.unit $(CELL) $(CORNER)

loop: setup netlists drawing
	$(PYTHON) -m dryss.bench loop --corner $(CORNER) --n $(N)

tuning: setup netlists drawing
	$(PYTHON) -m dryss.bench tuning --corner $(CORNER)

# Every band at the window's bottom, middle and top at every corner and crossing into doc/range_sweep.md, JOBS corners
# at once, one ngspice process each.
JOBS ?= 3

range-sweep: setup netlists drawing
	$(PYTHON) -m dryss.range_sweep --jobs $(JOBS)

settle: setup netlists drawing
	$(PYTHON) -m dryss.bench settle --corner $(CORNER)

# The jitter row is judged at ss, so the estimate runs there.
jitter: setup netlists drawing
	$(PYTHON) -m dryss.bench jitter --corner ss
	$(PYTHON) -m dryss.plots phase-noise build/jitter/ss ss

blocks: setup netlists drawing
	$(PYTHON) -m dryss.bench blocks --corner $(CORNER)
	@echo "fitted parameters: build/blocks/$(CORNER)/parameters.json"

sampling: setup netlists drawing
	$(PYTHON) -m dryss.bench sampling --corner $(CORNER)

trim: setup netlists
	$(PYTHON) -m dryss.bench trim --corner $(CORNER)

# The duty bench at one corner without mismatch, each case's progress as it ends. signoff runs its mismatch samples.
duty: setup netlists
	@echo "duty: dcc and spine at $(CORNER), 0.6 and 1.2 GHz with 42% and 58% inputs, about 40 s of CPU"
	$(PYTHON) -m dryss.duty --corner $(CORNER)

# MODEL AND LOGIC
# The model reads the corner's last blocks run, or else the committed parameter set of that corner.
PARAMETERS ?= $(firstword $(wildcard build/blocks/$(CORNER)/parameters.json) tests/cases/parameters_$(CORNER).json)

model: setup
	$(PYTHON) -m dryss.model --n $(N) --parameters $(PARAMETERS)

logic: setup
	$(PYTHON) -m dryss.logic

# The logic through the kit's OpenROAD flow into build/flow, then timed one corner at a time on its extracted wires.
flow: setup
	@echo "flow: rtl/ through OpenROAD-flow-scripts on sky130hd into build/flow, about 20 minutes on 2 cores"
	$(PYTHON) -m dryss.flow

# The logic bench's plants, copied from the blocks runs at every corner and the further point to
# tests/cases/parameters_CORNER.json, and the jitter bench's open-loop source spectra at ss, copied to
# tests/cases/jitter_sources_ss.csv for make model.
cases:
	@test -f build/jitter/ss/jitter_sources.csv || { echo "no build/jitter/ss/jitter_sources.csv: run make jitter"; exit 1; }
	@for corner in tt ss ff $(FURTHER_POINTS); do \
	  test -f build/blocks/$$corner/parameters.json || { echo "no build/blocks/$$corner/parameters.json: run make blocks CORNER=$$corner"; exit 1; }; \
	  cp build/blocks/$$corner/parameters.json tests/cases/parameters_$$corner.json; done
	@cp build/jitter/ss/jitter_sources.csv tests/cases/jitter_sources_ss.csv

# The trim rule's tables in Python and SystemVerilog, from every corner's parameters.
trim-tables: setup
	$(PYTHON) -m dryss.trim_tables --write-tables tests/cases/parameters_tt.json tests/cases/parameters_ss.json tests/cases/parameters_ff.json

# LAYOUT
# The vco drawn by Magic (layout/vco.tcl) into build/layout. Magic reads /dev/null so that it never waits at its prompt.
# The benches of the core simulate signoff's extraction of it with the parallel fingers folded (dryss/layout.py).
drawing: build/layout/vco.spice

build/layout/vco.spice: build/layout/vco.mag build/netlist/vco.spice dryss/layout.py | setup
	signoff extract signoff/vco.toml vco
	$(PYTHON) -m dryss.layout build/extracted/vco.spice --fold $@

build/layout/vco.mag: layout/vco.tcl
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/vco.tcl \
	  < /dev/null > build/layout/magic.log 2>&1 || { tail -n 20 build/layout/magic.log; rm -f $@; exit 1; }

# The drawn vco signed off on its own (DRC, LVS, extraction and vco_top), where its capacitance sits, its picture, and
# the tuning and loop benches at tt on its extraction.
layout: setup netlists drawing
	@echo "layout: signoff/vco.toml, DRC in Magic and KLayout, LVS, extraction, vco_top at tt, ss and ff"
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/vco.toml
	@echo "layout: where the extracted capacitance sits"
	$(PYTHON) -m dryss.layout build/extracted/vco.spice
	$${PYTHON_EXE:?needs a Python with the klayout module} -m dryss.layout --render build/layout/vco.gds doc/plots/vco_layout.png
	@echo "layout: tuning bench at tt on the extracted vco"
	$(MAKE) --no-print-directory tuning CORNER=tt
	@echo "layout: loop bench at tt on the extracted vco"
	$(MAKE) --no-print-directory loop CORNER=tt

# DOCUMENTS
# The datasheet and its plots from the sign-off run under BUILD/signoff, build/ unless given. RUN names the run.
BUILD ?= build

datasheet: setup
	$(PYTHON) -m dryss.datasheet --build $(BUILD) $(if $(RUN),--run "$(RUN)")

# TESTS
pytest: setup
	$(PYTHON) -m pytest -q tests

# signoff runs the benches with the venv's python, so it comes first on PATH.
signoff: setup netlists drawing
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/vco.toml
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/dryss.toml
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff

clean:
	rm -rf build
