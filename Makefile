# Gunbiq build, benches and sign-off

PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(wildcard layout/*.tcl)
GDS := $(patsubst layout/%.tcl,build/gds/%.gds,$(LAYOUTS))
XSCHEM_HOME := $(abspath build/xschem_home)
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CONFIG := signoff/gunbiq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)

BENCH ?= function
CORNER ?= tt

.PHONY: all netlist layout model schematics sim main blocks trim-sweep trim-yield datasheet crossings rules layout-plots test check signoff pending clean

all: netlist

netlist: $(NETLISTS)

# The xschem leaves are written by cells/schgen.py from the hand-written cells/src/*.cir
schematics:
	$(PYTHON) cells/schgen.py

# Netlist each xschem leaf as a subcircuit. xschem wants its own folder under HOME,
# and the undo buffer is kept in memory so that parallel runs do not collide.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(XSCHEM_HOME)/.xschem build/netlist
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath build/netlist) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist: $@ has no .subckt $*"; rm -f $@; exit 1; }

# Draw each block with Magic in a fresh scratch folder, since Magic would load an old
# .mag of the same name; the script writes GDS_OUT
layout: $(GDS)

build/gds/%.gds: layout/%.tcl
	@rm -rf build/layout/$* $@ && mkdir -p build/layout/$* build/gds
	cd build/layout/$* && GDS_OUT=$(abspath $@) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath $<) </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@! grep -q 'Error parsing' build/layout/$*/magic.log || { echo "layout: $< stopped on a Tcl error"; \
	  tail -20 build/layout/$*/magic.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; tail -20 build/layout/$*/magic.log; exit 1; }

# Measure LU.b and the wide-metal spacing on every drawn block
rules: $(GDS)
	$(KLAYOUT_PYTHON) layout/rules.py $(GDS)

# Pictures of the drawn blocks for the documents
layout-plots: $(GDS)
	$(KLAYOUT_PYTHON) layout/plot.py $(foreach g,$(GDS),$(g) doc/layout_$(notdir $(basename $(g))).png)

# The Verilog-A conveyor, compiled by OpenVAF
model: build/model/dvcc.osdi

build/model/dvcc.osdi: model/dvcc.va
	@mkdir -p build/model
	openvaf $< -o $@

# One bench at one corner
sim: netlist layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Whole macro at typical, five responses
main: netlist layout
	signoff sim $(CONFIG) function --corner tt --out build/main
	$(PYTHON) benches/responses.py build/main/spec/function/tt

# Recorded block benches at every corner (no row judges them)
blocks: netlist layout
	signoff sim $(CONFIG) dvcc rbank agnd ctl --corner tt,ss_cold,ff_hot --out build/blocks

# Untrimmed f0 spread and the codes each die needs, at every corner and mismatch sample
TRIM_SAMPLES ?= 30
trim-sweep: netlist layout
	rm -rf build/trim-sweep
	signoff sim $(CONFIG) trim --corner ss_cold,ff_hot --samples 0 --out build/trim-sweep/corners
	signoff sim $(CONFIG) trim --corner tt --samples $(TRIM_SAMPLES) --out build/trim-sweep/tt
	$(PYTHON) trim/sweep_report.py build/trim-sweep results/trim-sweep.md

# Production trim on model dice drawn from the corner and mismatch spread of the conveyor
trim-yield: netlist layout model
	rm -rf build/trim-yield
	signoff sim $(CONFIG) dvcc loop --corner tt,ss_cold,ff_hot --at temp=27 --at vdd=3.3 --samples 0 --out build/trim-yield/corners
	signoff sim $(CONFIG) dvcc --corner tt --samples 10 --out build/trim-yield/tt
	$(PYTHON) model/trim_yield.py build/trim-yield results/trim-yield.md

# Runs and plots of the datasheet; reads build/trim-yield, so run make trim-yield first
datasheet: netlist layout
	rm -rf build/datasheet
	signoff sim $(CONFIG) fcode psrr idd --corner tt,ss_cold,ff_hot --samples 0 --out build/datasheet/corners
	signoff sim $(CONFIG) noise function --corner tt --samples 0 --out build/datasheet/tt
	$(PYTHON) doc/plot_responses.py build/datasheet/tt/spec/function/tt doc/responses_tt.png \
	  "Five responses at tt, codes 15/15 (extracted core, make datasheet)"
	$(PYTHON) doc/plot_datasheet.py build/datasheet/corners build/datasheet/tt build/trim-yield/dice.csv doc

# Each block's shortest bench at the crossings of the specification's ranges (outside CI)
crossings: netlist
	$(PYTHON) crossings/run.py

test: netlist
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, each whole
signoff: netlist layout model
	@set -e; for config in $(CONFIGS); do echo "signoff: $$config"; signoff run $$config; done

# Everything that CI runs
check: netlist layout model test rules signoff

pending:
	@cat signoff/pending

clean:
	rm -rf build
