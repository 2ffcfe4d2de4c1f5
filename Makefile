# Ibtrim

SHELL := /bin/bash
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ALL_CELLS := $(sort $(basename $(notdir $(wildcard layout/cells/*.tcl))))
CELL ?= $(ALL_CELLS)
VIEWS := lef
# the cells with timing arcs, in the order of the Liberty files
LOGIC_CELLS := ibt_inv_1 ibt_inv_4 ibt_buf_2 ibt_nand2_1 ibt_mux2i_1
CORNERS := tt_025C_1v80 ss_100C_1v60

.PHONY: all draw lib views test unit signoff clean

all: draw

# draw the cells, each in its own Magic process
draw:
	@start=$$(date +%s); \
	mkdir -p build/mag; \
	printf '%s\n' $(CELL) | xargs -P $$(nproc) -I{} bash layout/draw.sh {} || exit 1; \
	echo "draw: $(words $(CELL)) cells in $$(( $$(date +%s) - start )) s"

# Extract every logic cell, characterise each at tt and then ss (ss takes the
# tt loads) with one ngspice thread a run, merge each corner and write the models
lib:
	@start=$$(date +%s); \
	signoff extract signoff/ibtrim.toml $(LOGIC_CELLS) || exit 1; \
	printf '%s\n' $(LOGIC_CELLS) | xargs -P $$(nproc) -I{} sh -c \
		'tclsh char/char.tcl {} tt_025C_1v80 && tclsh char/char.tcl {} ss_100C_1v60' || exit 1; \
	for corner in $(CORNERS); do tclsh char/merge.tcl $$corner $(LOGIC_CELLS) || exit 1; done; \
	tclsh char/verilog.tcl build/lib/ibtrim__tt_025C_1v80.lib build/verilog $(LOGIC_CELLS) || exit 1; \
	echo "lib: $(words $(LOGIC_CELLS)) cells at $(words $(CORNERS)) corners in $$(( $$(date +%s) - start )) s"

# copy the built views over the committed ones
views: draw lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# rebuild, run the unit suites and signoff, and print the open items
test:
	@bash tests/check.sh

unit:
	@tclsh tests/all.tcl

signoff:
	signoff run signoff/ibtrim.toml

clean:
	rm -rf build
