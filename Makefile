# Gunbiq build, benches and sign-off

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(abspath build/xschem_home)
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CONFIG := signoff/gunbiq.toml
PYTHON ?= python3

BENCH ?= function
CORNER ?= tt

.PHONY: all netlist schematics sim main blocks trim-sweep test check signoff pending clean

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

# One bench at one corner
sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Whole macro at typical, five responses
main: netlist
	signoff sim $(CONFIG) function --corner tt --out build/main
	$(PYTHON) benches/responses.py build/main/spec/function/tt

# Recorded block benches at every corner (no row judges them)
blocks: netlist
	signoff sim $(CONFIG) dvcc rbank agnd ctl --corner tt,ss_cold,ff_hot --out build/blocks

# Untrimmed f0 spread and the codes each die needs, at every corner and mismatch sample
trim-sweep: netlist
	signoff sim $(CONFIG) trim --corner tt,ss_cold,ff_hot --out build/trim-sweep

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

# Everything that CI runs
check: netlist test signoff

pending:
	@cat signoff/pending

clean:
	rm -rf build
