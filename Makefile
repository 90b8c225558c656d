# ------------------------------------------------------------------
# Makefile : builds the agtile views and runs the tests
# ------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH   := tclsh
KLAYOUT := klayout
ROOT    := $(CURDIR)

CELLS     := ag_tap ag_fill ag_inv_1 ag_inv_2 ag_inv_4 ag_buf_4 ag_clkbuf_4 ag_clkbuf_16 ag_tiehl ag_dpg ag_ndetsaff
ARRAYS    := ag_tap_array
GDS       := $(CELLS:%=build/gds/%.gds)
LEFS      := $(CELLS:%=build/lef/%.lef) build/lef/ag_site.lef
ARRAY_LEFS := $(ARRAYS:%=build/arrays/lef/%.lef)
ARRAY_GDS  := $(ARRAYS:%=build/arrays/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS      := build/lib/agtile_tt_1p20V_25C.lib build/lib/agtile_ss_1p08V_125C.lib
VERILOG   := $(CELLS:%=build/verilog/%.v)
CHAR      := $(wildcard char/*.tcl)

.PHONY: all views models redraw block layout copy-views kit-table capture-window pass-stacks test tcltest pending clean

all: views models redraw block

views: $(GDS) $(LEFS) $(ARRAY_LEFS) $(ARRAY_GDS)

models: $(LIBS) $(VERILOG) build/bench/device_leakage.txt

# stream and abstract
build/gds/%.gds build/lef/%.lef: layout/%.mag tech/views.tcl
	@mkdir -p build/run/views-$*
	cd build/run/views-$* && AGTILE_ROOT=$(ROOT) AGTILE_CELLS=$* AGTILE_VIEWS="gds lef" \
	    $(MAGIC) $(ROOT)/tech/views.tcl > magic.out 2>&1 \
	    || { cat magic.out; exit 1; }

# arrays of leaf cells for the drc check: the abstract from the .mag, the
# GDS placed from the leaves' own GDS, as a block merges them
build/arrays/lef/%.lef: layout/arrays/%.mag $(CELLS:%=layout/%.mag) tech/views.tcl
	@mkdir -p build/run/views-$*
	cd build/run/views-$* && AGTILE_ROOT=$(ROOT) AGTILE_CELLS=$* AGTILE_VIEWS="lef" \
	    $(MAGIC) $(ROOT)/tech/views.tcl > magic.out 2>&1 \
	    || { cat magic.out; exit 1; }

build/arrays/gds/%.gds: layout/arrays/%.mag $(GDS) tech/array_gds.py
	@mkdir -p $(@D)
	$(KLAYOUT) -b -r tech/array_gds.py -rd mag=$< -rd leaves=build/gds -rd out=$@ > build/arrays/$*.placed

build/lef/ag_site.lef: tech/site_lef.tcl tech/template.tcl tech/files.tcl
	$(TCLSH) tech/site_lef.tcl $@

# flat netlists with parasitics, the ones signoff simulates
$(EXTRACTED) &: $(CELLS:%=layout/%.mag) $(CELLS:%=schematic/%.cdl)
	signoff extract signoff/agtile.toml $(CELLS)

# Liberty at every corner of the locked specification
$(LIBS) &: $(EXTRACTED) $(LEFS) $(CHAR) tech/files.tcl
	$(TCLSH) char/char.tcl -cells "$(CELLS)"

$(VERILOG) &: $(LIBS) char/verilog.tcl char/liberty.tcl tech/files.tcl
	$(TCLSH) char/verilog.tcl build/verilog $(LIBS)

# off current per um of the lv devices
build/bench/device_leakage.txt: bench/device_leakage.sp bench/device_leakage.tcl char/spice.tcl char/pool.tcl tech/files.tcl
	$(TCLSH) bench/device_leakage.tcl $@

# ------------------------------------------------------------------
# routed test block
# ------------------------------------------------------------------

FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= $(shell nproc)
BLOCK_RESULTS := build/block-run/results/agtile/agtile_block/base

block: build/block/6_final.odb build/block/6_final.gds

build/platform/agtile/config.mk: block/platform.tcl tech/template.tcl tech/files.tcl
	$(TCLSH) block/platform.tcl $(FLOW_HOME)/platforms/ihp-sg13g2 build/platform/agtile

# The flow starts from an empty folder, because its first stages do not
# depend on the leaf views.
build/block/6_final.odb build/block/6_final.gds &: build/platform/agtile/config.mk \
        block/config.mk block/agtile_block.v block/agtile_block.sdc block/keep_netlist.tcl \
        block/netlist_cells.tcl signoff/agtile.toml $(GDS) $(LEFS) $(LIBS)
	$(TCLSH) block/netlist_cells.tcl signoff/agtile.toml block/agtile_block.v
	rm -rf build/block-run build/block
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=block/config.mk NUM_CORES=$(NUM_CORES) finish \
	    > build/block-run.log 2>&1 || { tail -40 build/block-run.log; exit 1; }
	mkdir -p build/block
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/

# committed copies, held equal to the built views by signoff's rebuilt
copy-views: views models
	mkdir -p lef lib verilog
	cp $(LEFS) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

# ------------------------------------------------------------------
# drawing
# ------------------------------------------------------------------

DRAW_TOOLS  := tech/draw.tcl tech/template.tcl tech/files.tcl
ARRAY_TOOLS := $(DRAW_TOOLS) tech/draw_array.tcl tech/array_plan.tcl
REDRAWN     := $(CELLS:%=build/layout/%.mag) $(ARRAYS:%=build/layout/arrays/%.mag)

# $(call draw,KIND,NAME,FOLDER,MAG): Magic runs tech/draw_KIND.tcl for
# NAME in a run folder of its own and writes MAG, with the leaf cells
# in FOLDER
draw = dir=build/run/draw-$(subst /,-,$(3))-$(2); rm -rf $$dir; mkdir -p $$dir; rm -f $(4); \
	(cd $$dir && AGTILE_ROOT=$(ROOT) AGTILE_NAME=$(2) AGTILE_LAYOUT=$(ROOT)/$(3) \
	    $(MAGIC) $(ROOT)/tech/draw_$(1).tcl > magic.out 2>&1) \
	    && test -s $(4) \
	    || { cat $$dir/magic.out; exit 1; }

# every drawn .mag again under build/layout, held equal to layout/ by
# signoff's rebuilt
redraw: $(REDRAWN)

build/layout/%.mag: layout/draw/%.tcl tech/draw_cell.tcl $(DRAW_TOOLS)
	@$(call draw,cell,$*,build/layout,$@)

build/layout/arrays/%.mag: layout/arrays/%.tcl layout/arrays/%.rows.tcl $(ARRAY_TOOLS) \
        $(CELLS:%=build/layout/%.mag)
	@$(call draw,array,$*,build/layout,$@)

# redraw the committed leaf cells and arrays for the designer
layout: tech/draw_cell.tcl $(ARRAY_TOOLS) tech/array_cdl.tcl
	@for cell in $(CELLS); do \
	    $(call draw,cell,$$cell,layout,layout/$$cell.mag); \
	    echo "drew layout/$$cell.mag"; \
	done
	@for array in $(ARRAYS); do \
	    $(call draw,array,$$array,layout,layout/arrays/$$array.mag); \
	    $(TCLSH) tech/array_cdl.tcl layout/arrays/$$array.rows.tcl schematic/arrays/$$array.cdl || exit 1; \
	    echo "drew layout/arrays/$$array.mag and schematic/arrays/$$array.cdl"; \
	done

# README table of each combinational cell beside its kit cell, from the
# committed tt Liberty
kit-table:
	$(TCLSH) doc/kit_table.tcl -readme README.md

capture-window:
	$(TCLSH) doc/capture_window.tcl -readme README.md

# what each PULS pass stack of ag_ndetsaff buys, on the extracted cell
# and on copies without either stack; the latch nodes that the two
# stacks write are QI and QB once Q has its output stage
PASS_STACK_NODES ?= QI QB

pass-stacks: build/extracted/ag_ndetsaff.spice
	$(TCLSH) doc/pass_stacks.tcl -nodes "$(PASS_STACK_NODES)"

test: views models redraw block
	$(TCLSH) tests/all.tcl
	@$(MAKE) --no-print-directory pending
	signoff run signoff/agtile.toml

tcltest:
	$(TCLSH) tests/all.tcl

pending:
	@echo "signoff/pending:"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending

clean:
	rm -rf build
