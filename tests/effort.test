# The logical-effort engine against the worked examples of "Logic effort and gate sizing"

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root effort effort.tcl]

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

cleanupTests
