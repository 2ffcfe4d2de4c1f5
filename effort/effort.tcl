# The method of logical effort, as "Logic effort and gate sizing" states it
# (page 22): path logical effort G, branching effort B, electrical effort H,
# path effort F = GBH, the best number of stages, the best stage effort
# f = F^(1/N), the path delay D = N F^(1/N) + P, and the gate sizes found by
# working back from the load. Products of efforts stay exact fractions where
# the inputs are fractions, so that results print as the reference prints them.

source [file join [file dirname [file normalize [info script]]] fraction.tcl]

namespace eval ibt::effort {
    # the stage effort whose logarithm gives the best number of stages
    # ("Logic effort and gate sizing", pages 18 and 22: N = log4 F)
    variable best_stage_effort 4
}

# The logical effort g and parasitic delay p of a gate, as fractions
# ("Logic effort and gate sizing", page 7): an inverter g = 1, p = 1; an
# n-input NAND g = (n+2)/3, p = n; an n-input NOR g = (2n+1)/3, p = n
proc ibt::effort::gate {name} {
    if {$name eq "inv"} {
        return [dict create g [ibt::fraction::make 1] p [ibt::fraction::make 1]]
    }
    if {[regexp {^(nand|nor)([2-9])$} $name -> kind inputs]} {
        set g [expr {$kind eq "nand" ? [ibt::fraction::make [expr {$inputs + 2}] 3] : [ibt::fraction::make [expr {2 * $inputs + 1}] 3]}]
        return [dict create g $g p [ibt::fraction::make $inputs]]
    }
    error "unknown gate '$name'; the gates are inv, nand2 to nand9 and nor2 to nor9"
}

# The best number of stages of a path effort (a fraction): the whole number
# nearest log4 F, at least one
proc ibt::effort::best_stages {effort} {
    variable best_stage_effort
    set value [ibt::fraction::value $effort]
    if {$value <= 0} {
        error "a path effort of [ibt::fraction::text $effort] has no number of stages"
    }
    expr {max(1, round(log($value) / log($best_stage_effort)))}
}

# A path of gates from an input capacitance to a load, with the branching
# effort b = (on path + off path) / on path at each stage's output, the last
# stage's b the load's share of the output. Every figure is text: a whole
# number, a fraction a/b or a decimal, taken exactly.
# The result: G B H F P as fractions, N the path's stages, best the best
# number of stages of F and best_without_g that of BH, as the reference
# first estimates a decoder's (page 20), f the stage effort and D the delay
# (fractions where F is an N-th power, else doubles), and sizes, the input
# capacitance of each stage found by working back from the load, the first
# of which must be the path's input capacitance.
proc ibt::effort::path {gates input load branches} {
    if {![llength $gates]} {
        error "a path needs at least one stage"
    }
    if {[llength $branches] != [llength $gates]} {
        error "the path has [llength $gates] stages but [llength $branches] branching efforts"
    }
    set input [positive $input "input capacitance"]
    set load [positive $load "load"]
    set one [ibt::fraction::make 1]
    set G $one
    set B $one
    set P [ibt::fraction::make 0]
    set stages {}
    foreach name $gates text $branches {
        set b [ibt::fraction::parse $text]
        if {[ibt::fraction::value $b] < 1} {
            error "a branching effort of $text is under 1"
        }
        set gp [gate $name]
        set G [ibt::fraction::times $G [dict get $gp g]]
        set B [ibt::fraction::times $B $b]
        set P [ibt::fraction::plus $P [dict get $gp p]]
        lappend stages [dict merge $gp [dict create b $b]]
    }
    set H [ibt::fraction::over $load $input]
    set F [ibt::fraction::times [ibt::fraction::times $G $B] $H]
    set N [llength $gates]
    set f [ibt::fraction::root $F $N]
    set D [expr {[ibt::fraction::exact $f] ? [ibt::fraction::plus [ibt::fraction::times [ibt::fraction::make $N] $f] $P] \
        : $N * $f + [ibt::fraction::value $P]}]
    dict create G $G B $B H $H F $F N $N best [best_stages $F] best_without_g [best_stages [ibt::fraction::times $B $H]] \
        f $f P $P D $D sizes [sizes $stages $load $f]
}

# a figure of the path as a fraction that must be above zero
proc ibt::effort::positive {text what} {
    set value [ibt::fraction::parse $text]
    if {[lindex $value 0] <= 0} {
        error "a $what of $text is not above zero"
    }
    return $value
}

# The input capacitance of each stage, from the first, working back from
# the load: a stage's input is g times its output load over f, and the stage
# before it drives that input times its own branching effort
proc ibt::effort::sizes {stages load f} {
    set exact [ibt::fraction::exact $f]
    set out [expr {$exact ? $load : [ibt::fraction::value $load]}]
    set result {}
    for {set k [expr {[llength $stages] - 1}]} {$k >= 0} {incr k -1} {
        set stage [lindex $stages $k]
        if {$exact} {
            set driven [ibt::fraction::times $out [dict get $stage b]]
            set in [ibt::fraction::over [ibt::fraction::times [dict get $stage g] $driven] $f]
        } else {
            set driven [expr {$out * [ibt::fraction::value [dict get $stage b]]}]
            set in [expr {[ibt::fraction::value [dict get $stage g]] * $driven / $f}]
        }
        set result [linsert $result 0 $in]
        set out $in
    }
    return $result
}
