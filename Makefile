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
PYTHON_EXE ?= python3
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT   := layout/gm.tcl layout/draw.tcl layout/gm_core.tcl layout/gm_low.tcl layout/gm_out.tcl

.PHONY: all netlists layout plot test typical signoff pending check ktest crossings kspread clean

all: netlists layout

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
# Drawn gm: GDS, Magic's extraction, and the n-well junctions added
# ----------------------------------------------------------------------------

layout: build/pex/gm.spice

build/gds/gm.gds: $(LAYOUT)
	@rm -rf build/layout && mkdir -p build/layout $(@D)
	cd build/layout && GM_GDS=$(abspath $@) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath layout/gm.tcl) > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; tail -20 build/layout/magic.log; exit 1; }

build/extracted/gm.spice: build/gds/gm.gds build/netlist/gm.spice layout/extract.toml
	signoff extract layout/extract.toml gm

build/pex/gm.spice: build/extracted/gm.spice tools/pex.tcl tcl/wells.tcl tcl/netlist.tcl
	tclsh tools/pex.tcl build/gds/gm.gds gm build/extracted/gm.spice $@

# The layout picture in doc/, remade by hand after a layout change
plot: build/gds/gm.gds
	$(PYTHON_EXE) tools/plot.py $< $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
	    doc/gm_layout.png 500 570

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------

test: netlists layout
	tclsh tests/all.tcl

# Every bench once at the typical corner, with the table of figures
typical: netlists layout
	tclsh tools/typical.tcl $(CONFIG)

signoff: netlists layout
	signoff run $(CONFIG)

pending:
	@echo "==== signoff/pending"
	@cat signoff/pending

# The test command of .ci/run
check: netlists layout
	tclsh tests/all.tcl
	signoff run signoff/gm.toml
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

# Test-mode ratios K15 and K30 from the typical run
ktest: netlists layout
	tclsh tools/ktest.tcl $(CONFIG) benches/ktest.tcl

# Records outside CI, committed with their generators
crossings: netlists layout
	tclsh tools/crossings.tcl tools/crossings.toml doc/records/crossings.md

kspread: netlists layout
	tclsh tools/kspread.tcl $(CONFIG) 10 doc/records/kspread.md

clean:
	rm -rf build
