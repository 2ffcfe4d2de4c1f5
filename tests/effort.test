# The logical-effort engine against the worked examples of "Logic effort and gate sizing"

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root effort effort.tcl]
source [file join $::root effort fit.tcl]

# A path's figures as text at the precision that the reference prints them:
# exact fractions as a/b or whole numbers, doubles to the given digits, and
# the sizes to their own
proc figures {result digits {size_digits 3}} {
    set out {}
    foreach key {G B H F N best best_without_g f P D} {
        set value [dict get $result $key]
        lappend out $key [expr {[string is integer -strict $value] || [ibt::fraction::exact $value] ? [ibt::fraction::text $value] : [format %.${digits}g $value]}]
    }
    lappend out sizes [lmap size [dict get $result sizes] {
        expr {[ibt::fraction::exact $size] ? [ibt::fraction::text $size] : [format %.${size_digits}g $size]}
    }]
    return $out
}

# The figures that differ between a result and the reference's, as {key ours reference}
proc differences {ours reference} {
    set result {}
    dict for {key value} $reference {
        if {[dict get $ours $key] ne $value} {
            lappend result [list $key [dict get $ours $key] $value]
        }
    }
    return $result
}

# "Logic effort and gate sizing", pages 15 and 16: a NAND2, a NAND3 and a
# NOR2 from 8 units of input to 45 of load, the NAND2's output driving three
# such paths and the NAND3's two. The sizes x = 10 and y = 15 come with the
# input's 8 as the first stage's.
set three_stage {G 100/27 B 6 H 45/8 F 125 N 3 best 3 best_without_g 3 f 5 P 7 D 22 sizes {8 10 15}}

test effort-1.1 {the 3-stage path of pages 14 to 16 gives the reference's G, B, H, F, f, P, D and sizes} {
    differences [figures [ibt::effort::path {nand2 nand3 nor2} 8 45 {3 2 1}] 3] $three_stage
} {}

test effort-1.2 {a load of 46 units, or a NAND3 branching three ways, no longer gives the reference's figures} {
    list [lmap d [differences [figures [ibt::effort::path {nand2 nand3 nor2} 8 46 {3 2 1}] 3] $three_stage] {lindex $d 0}] \
        [lmap d [differences [figures [ibt::effort::path {nand2 nand3 nor2} 8 45 {3 3 1}] 3] $three_stage] {lindex $d 0}]
} {{H F f D sizes} {B F best f D sizes}}

# "Logic effort and gate sizing", pages 20 and 21: a 16-word register-file
# decoder as an inverter, a NAND4 and an inverter, from 10 units of input to
# 32 bits of 3 units each, the input's inverter driving 8 NAND4s. The
# reference prints F as 154 and 153.6, f about 5.36, D about 22.1, and the
# sizes z = 18 and y = 6.7; N = 3 is its own estimate from BH, log4 76.8.
set decoder {G 2 B 8 H 48/5 F 768/5 N 3 best_without_g 3 f 5.36 P 6 D 22.1 sizes {10 6.7 18}}

test effort-2.1 {the decoder of pages 19 to 21 gives the reference's H, B, G, F, N, f, D and sizes} {
    set ours [figures [ibt::effort::path {inv nand4 inv} 10 96 {8 1 1}] 3 2]
    list [differences [dict remove $ours best] $decoder] [format %.1f [ibt::fraction::value [dict get [ibt::effort::path {inv nand4 inv} 10 96 {8 1 1}] H]]] \
        [format %.0f [ibt::fraction::value [dict get [ibt::effort::path {inv nand4 inv} 10 96 {8 1 1}] F]]]
} {{} 9.6 154}

test effort-2.2 {a decoder whose inputs drive 4 gates, or whose words load 2 units a bit, no longer gives the reference's figures} {
    list [lmap d [differences [dict remove [figures [ibt::effort::path {inv nand4 inv} 10 96 {4 1 1}] 3 2] best] $decoder] {lindex $d 0}] \
        [lmap d [differences [dict remove [figures [ibt::effort::path {inv nand4 inv} 10 64 {8 1 1}] 3 2] best] $decoder] {lindex $d 0}]
} {{B F f D sizes} {H F f D sizes}}

test effort-3.1 {the best number of stages to drive 64 units from one is three, as on page 17} {
    list [ibt::effort::best_stages {64 1}] [ibt::effort::best_stages {63 1}] [ibt::effort::best_stages {66 1}]
} {3 3 3}

test effort-3.2 {the catalogue of page 7: an inverter, NAND2 to NAND4 and NOR2 to NOR4} {
    lmap name {inv nand2 nand3 nand4 nor2 nor3 nor4} {
        set gp [ibt::effort::gate $name]
        list $name [ibt::fraction::text [dict get $gp g]] [ibt::fraction::text [dict get $gp p]]
    }
} {{inv 1 1} {nand2 4/3 2} {nand3 5/3 3} {nand4 2 4} {nor2 5/3 2} {nor3 7/3 3} {nor4 3 4}}

test effort-3.3 {a path with no stages, a negative load, a garbled gate name and a branch under one are refused} {
    list [error_of {ibt::effort::path {} 8 45 {}}] [error_of {ibt::effort::path {inv} 8 -45 {1}}] \
        [error_of {ibt::effort::path {nand2 nandx} 8 45 {1 1}}] [error_of {ibt::effort::path {inv} 8 45 {1/2}}] \
        [error_of {ibt::effort::path {inv} 8 4x5 {1}}]
} {{a path needs at least one stage} {a load of -45 is not above zero} {unknown gate 'nandx'; the gates are inv, nand2 to nand9 and nor2 to nor9} {a branching effort of 1/2 is under 1} {'4x5' is not a whole number, a fraction a/b or a decimal}}

test effort-3.4 {fractions: lowest terms, a decimal taken exactly, an exact root only of a power, and a zero denominator refused} {
    list [ibt::fraction::text [ibt::fraction::make 30 -12]] [ibt::fraction::text [ibt::fraction::parse 9.6]] \
        [ibt::fraction::text [ibt::fraction::root {125 8} 3]] [format %.4f [ibt::fraction::root {126 1} 3]] \
        [error_of {ibt::fraction::parse 1/0}]
} {-5/2 48/5 5/2 5.0133 {a fraction with a zero denominator}}

test effort-4.1 {a least-squares line through points on a line is that line with no residual, and too few or equal x are refused} {
    lassign [ibt::fit::line {1 2 3 4} {5 7 9 11}] a c residual
    list $a $c $residual [error_of {ibt::fit::line {1} {2}}] [error_of {ibt::fit::line {2 2} {1 3}}] [error_of {ibt::fit::line {1 2} {1}}]
} {2.0 3.0 0.0 {a line needs two or more points with one value each, not 1 and 1} {a line needs two different x} {a line needs two or more points with one value each, not 2 and 1}}

# lines files of the reference inverter and of one more cell in a scratch build
proc fit_case {name residual} {
    set build [file dirname [scratch_path $name/x]]
    file delete -force $build
    foreach cell {ibt_inv_1 ibt_nand2_1} slope {10.0 12.0} {
        set lines [dict create]
        foreach label [expr {$cell eq "ibt_inv_1" ? "A" : "A B"}] {
            foreach edge {rise fall mean} {
                dict set lines $label $edge [list $slope 20.0 [expr {$cell eq "ibt_inv_1" ? 0.001 : $residual}]]
            }
        }
        ibt::files::write [file join $build effort $cell tt_025C_1v80 lines.txt] $lines\n
    }
    return $build
}

test effort-4.2 {a residual just past 5% of the mean delay is listed, one just under is not, and g and p are taken against the inverter} {
    lassign [ibt::fit::report [fit_case over 0.0501] {ibt_inv_1 ibt_nand2_1} tt_025C_1v80 0.05] rows - over
    lassign [ibt::fit::report [fit_case under 0.0499] {ibt_inv_1 ibt_nand2_1} tt_025C_1v80 0.05] - - under
    list [lrange [lindex $rows end] 0 6] $over $under
} {{ibt_nand2_1 B 4/3 2 1.20 1.00 5.0} {{ibt_nand2_1 A at tt_025C_1v80: 5.0%} {ibt_nand2_1 B at tt_025C_1v80: 5.0%}} {}}

test effort-4.3 {a cell with no fit at a corner is refused} {
    error_of {ibt::fit::report [fit_case missing 0.01] {ibt_inv_1 ibt_mux2i_1} tt_025C_1v80 0.05}
} {no fit of ibt_mux2i_1 at tt_025C_1v80; run it first}

# The fitted g of NAND2's input A at tt against a hand calculation from two
# of the simulated delays: the slope from fanout 1 to fanout 8 of the mean of
# both edges, over that of the inverter. The two netlists come from signoff
# extract into this suite's scratch folder.
test effort-4.4 {the fitted g of ibt_nand2_1's A agrees with the ratio of two-point slopes of its delays and the inverter's within 2%} {
    set build [file dirname [scratch_path sweep/x]]
    file delete -force $build
    exec signoff extract [file join $::root signoff ibtrim.toml] ibt_inv_1 ibt_nand2_1 --to [file join $build extracted] 2>@1
    foreach cell {ibt_inv_1 ibt_nand2_1} {
        ibt::fit::run $build $cell tt_025C_1v80
    }
    set inv [ibt::files::read [file join $build effort ibt_inv_1 tt_025C_1v80 lines.txt]]
    set nand [ibt::files::read [file join $build effort ibt_nand2_1 tt_025C_1v80 lines.txt]]
    set slope {{delays} {expr {([lindex $delays end] - [lindex $delays 0]) / 7.0}}}
    set hand [expr {[apply $slope [dict get $nand A mean_delays]] / [apply $slope [dict get $inv A mean_delays]]}]
    set fitted [lindex [dict get [ibt::fit::efforts $nand [dict get $inv A]] A mean] 0]
    puts "  g of ibt_nand2_1 A at tt: fitted [format %.4f $fitted], from two delays [format %.4f $hand]"
    expr {abs($fitted - $hand) < 0.02 * $hand}
} 1

cleanupTests
