# Ibtrim

SHELL := /bin/bash
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ALL_CELLS := $(sort $(basename $(notdir $(wildcard layout/cells/*.tcl))))
CELL ?= $(ALL_CELLS)
VIEWS := lef
# the logic cells, each with a datasheet, and the flops, which have none
# yet; together, in the order of the Liberty files, the characterised cells
LOGIC_CELLS := ibt_inv_1 ibt_inv_4 ibt_buf_2 ibt_nand2_1 ibt_mux2i_1 ibt_dlyt3_1 ibt_tie_1
FLOP_CELLS := ibt_dfrtp_1
CHAR_CELLS := $(LOGIC_CELLS) $(FLOP_CELLS)
CORNERS := tt_025C_1v80 ss_100C_1v60
# the same cells with the longest characterisations first, to keep the cores busy
LONGEST := ibt_dfrtp_1 ibt_dlyt3_1 ibt_mux2i_1 ibt_nand2_1
CHAR_ORDER := $(LONGEST) $(filter-out $(LONGEST),$(CHAR_CELLS))
SHEET_ORDER := $(filter $(LOGIC_CELLS),$(CHAR_ORDER))

.PHONY: all draw drawn render checks contacts margins lib fit trim-order datasheets platform block views test unit signoff clean

all: draw

# the cells in the order they are drawn, the longest first to keep the cores busy
LONGEST_DRAW := ibt_dfrtp_1 ibt_dlyt3_1
DRAW_ORDER = $(filter $(LONGEST_DRAW),$(CELL)) $(filter-out $(LONGEST_DRAW),$(CELL))

# draw the cells, each in its own Magic process
draw:
	@start=$$(date +%s); \
	mkdir -p build/mag; \
	printf '%s\n' $(DRAW_ORDER) | xargs -P $$(nproc) -I{} bash layout/draw.sh {} || exit 1; \
	echo "draw: $(words $(CELL)) cells in $$(( $$(date +%s) - start )) s"

# Draw the cells and run both own checks on each as soon as it is drawn, so
# that the small cells are checked while a large one still draws
drawn:
	@start=$$(date +%s); \
	mkdir -p build/mag; \
	tclsh tech/rules.tcl build/checks/rules.txt || exit 1; \
	printf '%s\n' $(DRAW_ORDER) | xargs -P $$(nproc) -I{} sh -c 'bash layout/draw.sh {} || exit 1; \
		for deck in $(CHECK_DECKS); do $(call run_check,$$deck,{}) || exit 1; done' || exit 1; \
	echo "drawn: $(words $(CELL)) cells drawn and checked in $$(( $$(date +%s) - start )) s"

# picture each drawn cell with KLayout into build/render/
render:
	@mkdir -p build/render; \
	for cell in $(CELL); do "$(PYTHON_EXE)" layout/render.py build/gds/$$cell.gds build/render/$$cell.png || exit 1; done

# Run the own checks on every drawn cell side by side; each writes
# build/checks/CELL.DECK.lyrdb, and the rule file comes from tech/rules.tcl
CHECK_DECKS := contacts margins
# one own check on one drawn cell: $(call run_check,DECK,CELL)
run_check = tclsh checks/run.tcl $(1) $(2) build/gds/$(2).gds build/checks/rules.txt build/checks/$(2).$(1).lyrdb
checks contacts margins:
	@start=$$(date +%s); \
	tclsh tech/rules.tcl build/checks/rules.txt || exit 1; \
	decks="$(if $(filter checks,$@),$(CHECK_DECKS),$@)"; \
	for deck in $$decks; do for cell in $(CELL); do echo "$$deck $$cell"; done; done | \
		xargs -P $$(nproc) -L 1 sh -c '$(call run_check,"$$0","$$1")' || exit 1; \
	echo "$@: $$decks on $(words $(CELL)) cells in $$(( $$(date +%s) - start )) s"

# Extract every logic cell, search each one's greatest loads at tt, then
# characterise every cell at both corners side by side, the longest runs
# first, with one ngspice thread a run; merge each corner and write the models
lib:
	@start=$$(date +%s); \
	signoff extract signoff/ibtrim.toml $(CHAR_CELLS) || exit 1; \
	printf '%s\n' $(CHAR_ORDER) | xargs -P $$(nproc) -I{} tclsh char/char.tcl {} search || exit 1; \
	for cell in $(CHAR_ORDER); do for corner in ss_100C_1v60 tt_025C_1v80; do echo "$$cell $$corner"; done; done | \
		xargs -P $$(nproc) -L 1 tclsh char/char.tcl || exit 1; \
	for corner in $(CORNERS); do tclsh char/merge.tcl $$corner $(CHAR_CELLS) || exit 1; done; \
	tclsh char/verilog.tcl build/lib/ibtrim__tt_025C_1v80.lib build/verilog $(CHAR_CELLS) || exit 1; \
	echo "lib: $(words $(CHAR_CELLS)) cells at $(words $(CORNERS)) corners in $$(( $$(date +%s) - start )) s"

# Fit g and p of each logic cell's inputs to delays against fanout, one
# ngspice session a cell and corner side by side on the extracted netlists
# that make lib wrote, and write the report build/effort/fit.md
FIT_CELLS := ibt_dlyt3_1 ibt_mux2i_1 ibt_nand2_1 ibt_inv_4 ibt_buf_2 ibt_inv_1
fit:
	@start=$$(date +%s); \
	for cell in $(FIT_CELLS); do for corner in $(CORNERS); do echo "$$cell $$corner"; done; done | \
		xargs -P $$(nproc) -L 1 tclsh effort/fit.tcl run || exit 1; \
	tclsh effort/fit.tcl report "$(CORNERS)" $(FIT_CELLS) || exit 1; \
	echo "fit: $(words $(FIT_CELLS)) cells at $(words $(CORNERS)) corners in $$(( $$(date +%s) - start )) s"

# check that the committed tables of the trimmed stage rise with its trim code at every point
trim-order:
	@tclsh char/trim_order.tcl lib/ibtrim__tt_025C_1v80.lib lib/ibtrim__ss_100C_1v60.lib

# Read the kit cells' device types beside the extraction of the hd cells,
# simulate each logic cell beside its hd cell with one deck a cell side by
# side, and write the datasheets of every characterised cell from the
# committed views; a flop has no same-bench run
datasheets:
	@start=$$(date +%s); \
	tclsh datasheet/devices.tcl $(CHAR_CELLS) & devices=$$!; \
	tclsh datasheet/bench.tcl extract $(LOGIC_CELLS); extracted=$$?; \
	wait $$devices || exit 1; [ $$extracted -eq 0 ] || exit 1; \
	printf '%s\n' $(SHEET_ORDER) | xargs -P $$(nproc) -I{} tclsh datasheet/bench.tcl run {} || exit 1; \
	rm -f build/datasheets/*.md; \
	tclsh datasheet/datasheet.tcl build/datasheets $(CHAR_CELLS) || exit 1; \
	echo "datasheets: $(words $(CHAR_CELLS)) pages in $$(( $$(date +%s) - start )) s"

# write the ORFS platform ibt130 from the committed views and the drawn GDS
platform:
	tclsh tech/platform.tcl

# Place and route the trimline block on ibt130, count its cells against the
# netlist, check the final block's antennas and the logs for dropped well shapes
BLOCK_HOME := $(CURDIR)/build/blocks/trimline
FINAL_ODB := $(BLOCK_HOME)/results/ibt130/trimline/base/6_final.odb
block: platform
	@start=$$(date +%s); \
	mkdir -p $(BLOCK_HOME); \
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/blocks/trimline/config.mk \
		IBT_ROOT=$(CURDIR) WORK_HOME=$(BLOCK_HOME) NUM_CORES=$$(nproc) OR_SEED=1 \
		>$(BLOCK_HOME)/flow.log 2>&1 || { tail -n 40 $(BLOCK_HOME)/flow.log; exit 1; }; \
	ODB=$(FINAL_ODB) NETLIST=blocks/trimline/trimline.v \
		openroad -exit -no_init blocks/count.tcl >$(BLOCK_HOME)/count.log 2>&1; code=$$?; \
	grep '^count: ' $(BLOCK_HOME)/count.log; [ $$code -eq 0 ] || exit 1; \
	ODB=$(FINAL_ODB) REPORT=$(BLOCK_HOME)/antennas.rpt \
		openroad -exit -no_init blocks/antennas.tcl >$(BLOCK_HOME)/antennas.log 2>&1; code=$$?; \
	grep '^antennas: ' $(BLOCK_HOME)/antennas.log; [ $$code -eq 0 ] || exit 1; \
	tclsh blocks/warnings.tcl $(BLOCK_HOME)/logs || exit 1; \
	tclsh blocks/summary.tcl $(BLOCK_HOME)/logs/ibt130/trimline/base || exit 1; \
	echo "block: trimline routed in $$(( $$(date +%s) - start )) s"

# copy the built views over the committed ones
views: draw lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	$(MAKE) datasheets
	mkdir -p doc/datasheets
	cp build/datasheets/*.md doc/datasheets/

# rebuild, run the unit suites and signoff, and print the open items
test:
	@bash tests/check.sh

unit:
	@tclsh tests/all.tcl

signoff:
	signoff run signoff/ibtrim.toml

clean:
	rm -rf build
