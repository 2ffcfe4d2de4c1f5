# Cell functions and timing arcs

namespace eval ibt::arcs {
    # Each logic cell: its inputs, and for each output its Liberty function and
    # arcs as {related_pin timing_sense when}. An arc with no when is measured
    # at the slowest side-input state that sensitises it. A cell whose output
    # moves slowly with no load at all names the least settling time of its
    # windows at tt (settle, ns), which grows with the process's slowdown. The
    # trim loads of ibt_dlyt3_1 hang on Y: at code 7, the slowest input and
    # the least load Y took 0.47 ns at tt, and its second edge needed about
    # 0.89 ns of settling at tt to end three transitions before its window did
    # (trial runs of the cell with its loads weighted again, not kept). A
    # cell with a floating node names how many expected output transitions
    # its windows leave after that (transitions), where the deck's count is
    # too few. A cell whose delays depend on how long an input has been held
    # names both start levels of its arcs (starts {0 1}): a node of
    # ibt_mux2i_1's stacks floats while the input is high and loses its
    # charge over microseconds, so the rise after a settled input is up to
    # 13% slower than after one window. The other logic cells, run from both
    # starts at both corners (trial runs, not kept), moved no delay or slew
    # by more than 0.1%. A flop names its clock, data, clear and output pins
    # and the latch nodes of its master and slave, which a clear sets high
    # (flop).
    variable cells {
        ibt_inv_1 {
            inputs {A}
            outputs {Y {function "!A" arcs {{A negative_unate ""}}}}
        }
        ibt_inv_4 {
            inputs {A}
            outputs {Y {function "!A" arcs {{A negative_unate ""}}}}
        }
        ibt_buf_2 {
            inputs {A}
            outputs {X {function "A" arcs {{A positive_unate ""}}}}
        }
        ibt_nand2_1 {
            inputs {A B}
            outputs {Y {function "!(A&B)" arcs {{A negative_unate ""} {B negative_unate ""}}}}
        }
        ibt_mux2i_1 {
            inputs {A0 A1 S}
            transitions 8
            starts {0 1}
            outputs {Y {function "!((A0&!S)|(A1&S))" arcs {
                {A0 negative_unate ""}
                {A1 negative_unate ""}
                {S positive_unate "A0&!A1"}
                {S negative_unate "!A0&A1"}
            }}}
        }
        ibt_dlyt3_1 {
            inputs {A T0 T1 T2}
            settle 0.9
            outputs {Y {function "!A" arcs {
                {A negative_unate "!T2&!T1&!T0"}
                {A negative_unate "!T2&!T1&T0"}
                {A negative_unate "!T2&T1&!T0"}
                {A negative_unate "!T2&T1&T0"}
                {A negative_unate "T2&!T1&!T0"}
                {A negative_unate "T2&!T1&T0"}
                {A negative_unate "T2&T1&!T0"}
                {A negative_unate "T2&T1&T0"}
            }}}
        }
        ibt_dfrtp_1 {
            inputs {CLK D RESET_B}
            flop {clock CLK data D clear RESET_B output Q master m2 slave s1}
            settle 1.0
            outputs {Q {function "IQ" arcs {}}}
        }
        ibt_tie_1 {
            inputs {}
            outputs {HI {function "1" arcs {}} LO {function "0" arcs {}}}
        }
    }

    # power pins of every cell, as {name pg_type}
    variable supplies {
        VGND primary_ground
        VNB  pwell
        VPB  nwell
        VPWR primary_power
    }
}

# the description of a logic cell
proc ibt::arcs::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "no arcs are written for cell $name"
    }
    return [dict get $cells $name]
}
