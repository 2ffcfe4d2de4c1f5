# trimline on ibt130

export DESIGN_NAME = trimline
export DESIGN_NICKNAME = trimline
export PLATFORM = ibt130
export PLATFORM_DIR = $(IBT_ROOT)/build/platform/ibt130

# the netlist is structural, so Yosys maps nothing
export SYNTH_NETLIST_FILES = $(IBT_ROOT)/blocks/trimline/trimline.v
export SDC_FILE = $(IBT_ROOT)/blocks/trimline/trimline.sdc

# The cells take about 290 um2. The core is made about 42 um square, so that
# it holds a met4 and a met5 strap of the power grid (27 um pitch).
export CORE_UTILIZATION = 15
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.40

# The flow's steps that would change the netlist are turned off:
# remove_buffers would take out ibt_buf_2, which the netlist asks for
export REMOVE_ABC_BUFFERS = 0
# the floorplan's repair_timing may neither swap pins, clone gates, remove
# buffers nor swap threshold voltages
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1
export SKIP_BUFFER_REMOVAL = 1
export SKIP_LAST_GASP = 1
export SKIP_VT_SWAP = 1
export SKIP_CRIT_VT_SWAP = 1
# timing-driven placement calls remove_buffers
export GPL_TIMING_DRIVEN = 0
# port buffering would add buffers on IN, EN, SEL and OUT
export DONT_BUFFER_PORTS = 1
# The fixed trim codes come from the netlist's own ibt_tie_1 instances, and
# the platform names ibt_tie_1 as the tie cell. Tie repair stays off:
# repair_tie_fanout gives every tied pin a tie cell of its own, which would
# change the instance count that the block is held to.
export SKIP_REPAIR_TIE_FANOUT = 1
# timing repair after clock tree synthesis and after global routing sizes and adds cells
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
# antenna repair adds diodes, and Ibtrim has no diode cell
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
# The global routing step finds every pin's access points and keeps them in
# its database; detailed routing reads them there instead of finding them a
# second time (12 s of the block's 66 s on two cores). The other arguments are
# the ones that the flow gives detailed_route when this variable is unset.
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
