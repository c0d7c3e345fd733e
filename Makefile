# ----------------------------------------------------------------------------
# Makefile
# Netlists, tests and sign-off runs of rangmc
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS    := gm gmbuf bias testsw slicer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/rangmc.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all netlists test typical signoff pending check ktest crossings kspread clean

all: netlists

# ----------------------------------------------------------------------------
# Netlists from the xschem schematics
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# Runs that start together need their own undo store and an existing ~/.xschem.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@grep -qi '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------

test: netlists
	tclsh tests/all.tcl

# Every bench once at the typical corner, with the table of figures
typical: netlists
	tclsh tools/typical.tcl $(CONFIG)

signoff: netlists
	signoff run $(CONFIG)

pending:
	@echo "==== signoff/pending"
	@cat signoff/pending

# The test command of .ci/run
check: netlists
	tclsh tests/all.tcl
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

# Test-mode ratios K15 and K30 from the typical run
ktest: netlists
	tclsh tools/ktest.tcl $(CONFIG) benches/ktest.tcl

# Records outside CI, committed with their generators
crossings: netlists
	tclsh tools/crossings.tcl tools/crossings.toml doc/records/crossings.md

kspread: netlists
	tclsh tools/kspread.tcl $(CONFIG) 10 doc/records/kspread.md

clean:
	rm -rf build
