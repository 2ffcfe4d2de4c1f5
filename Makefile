# Ibtrim

SHELL := /bin/bash
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ALL_CELLS := $(sort $(basename $(notdir $(wildcard layout/cells/*.tcl))))
CELL ?= $(ALL_CELLS)
VIEWS := lef

.PHONY: all draw views test unit signoff clean

all: draw

# draw the cells, each in its own Magic process
draw:
	@start=$$(date +%s); \
	mkdir -p build/mag; \
	printf '%s\n' $(CELL) | xargs -P $$(nproc) -I{} bash layout/draw.sh {} || exit 1; \
	echo "draw: $(words $(CELL)) cells in $$(( $$(date +%s) - start )) s"

# copy the built views over the committed ones
views: draw
	cp build/lef/*.lef lef/

# rebuild, run the unit suites and signoff, and print the open items
test:
	@bash tests/check.sh

unit:
	@tclsh tests/all.tcl

signoff:
	signoff run signoff/ibtrim.toml

clean:
	rm -rf build
