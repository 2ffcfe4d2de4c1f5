# Width sweep cases and judge

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root tests sweep.tcl]
source [file join $::root tests sweep_judge.tcl]

# a scratch build folder holding these driver statuses
proc statuses {pairs} {
    set build [file join $::root build tests sweep]
    file delete -force $build
    file mkdir [file join $build mag]
    foreach {name text} $pairs {
        set channel [open [file join $build mag $name.status] w]
        puts $channel $text
        close $channel
    }
    return $build
}

proc case_names {} { lmap case [sweep::cases] {lindex $case 0} }

test sweep-1.1 {widths step by 0.1 um from the least width, leave out the avoided band and end at the limit} {
    list [sweep::steps 1.04] [sweep::steps 0.9]
} {{420 520 650 720 820 920 1020 1040} {420 520 650 720 820 900}}

test sweep-1.2 {a width's partner is its kind's limit, or less where the pair limit binds} {
    list [sweep::partner p 420] [sweep::partner p 1040] [sweep::partner n 1200] [sweep::partner n 650]
} {1200 1125 965 1040}

test sweep-1.3 {the nine reported cases are in the sweep, the drawn ones to draw and the others refused} {
    set result {}
    foreach case [sweep::cases] {
        lassign $case name n p fingers expect
        if {$name in {swinv_f1_n0690_p0520 swinv_f1_n0700_p0830 swinv_f1_n1060_p1100 swinv_f1_n0530_p1270}} {
            lappend result $name [lindex $expect 0]
        }
    }
    set result
} {swinv_f1_n0530_p1270 refuse swinv_f1_n0690_p0520 draw swinv_f1_n0700_p0830 draw swinv_f1_n1060_p1100 refuse}

test sweep-1.4 {a case 5 nm past each limit is refused, and every finger count sweeps both limits} {
    set names [case_names]
    list [expr {"swinv_f1_n0415_p0420" in $names}] [expr {"swinv_f1_n1045_p0420" in $names}] \
        [expr {"swinv_f1_n0420_p1205" in $names}] [expr {"swinv_f1_n0970_p1200" in $names}] \
        [expr {"swinv_f4_n1040_p0420" in $names}] [expr {"swinv_f2_n0965_p1200" in $names}]
} {1 1 1 1 1 1}

test sweep-1.5 {the committed signoff configuration is the one that the script writes} {
    set channel [open [file join $::root signoff sweep.toml] r]
    set committed [read $channel]
    close $channel
    expr {$committed eq "[sweep::config]\n"}
} 1

test sweep-2.1 {a case drawn or refused as it must be passes} {
    set build [statuses {a OK b {FAIL device MN0: width 1.045 um is over the widest n finger 1.040 um}}]
    list [sweep::judge_case $build a draw] [lindex [sweep::judge_case $build b {refuse "widest n finger"}] 0]
} {{pass drawn} pass}

test sweep-2.2 {a case that must draw and is refused, or must be refused and draws, fails} {
    set build [statuses {a {FAIL no room for the gate contact of net A} b OK}]
    list [sweep::judge_case $build a draw] [sweep::judge_case $build b {refuse "widest n finger"}]
} {{fail {refused: no room for the gate contact of net A}} {fail {drawn, where 'widest n finger' must refuse it}}}

test sweep-2.3 {a refusal for another reason than the limit fails} {
    set build [statuses {b {FAIL device MP0: width 1.205 um is over the widest p finger 1.200 um}}]
    lindex [sweep::judge_case $build b {refuse "widest n finger"}] 0
} fail

test sweep-2.4 {a missing or garbled status fails} {
    set build [statuses {a {drawn, more or less}}]
    list [sweep::judge_case $build a draw] [sweep::judge_case $build missing draw]
} {{fail {status 'drawn, more or less' is neither OK nor FAIL}} {fail {no status from the driver}}}

test sweep-2.5 {a listed miss does not fail; a listed case that passes, or a row with no case, fails} {
    set build [statuses {a {FAIL no room} b OK}]
    set cases {{a 420 420 1 draw} {b 420 420 1 draw}}
    sweep::judge $build $cases {a b nosuch}
} {{a listed {refused: no room}} {b fail {passes, so its row sweep:draw:b must be removed from the pending list}} {nosuch fail {pending row sweep:draw:nosuch names no case of the sweep}}}

test sweep-2.6 {the pending rows of the sweep are read, and a missing list is an error} {
    set path [case_file pending "ibtrim:liberty  no Liberty\nsweep:draw:swinv_f1_n0420_p0420  a reason\n"]
    list [sweep::pending $path] [error_of {sweep::pending [file join $::root build tests nosuch]}]
} [list swinv_f1_n0420_p0420 "pending list [file join $::root build tests nosuch] is missing or unreadable"]

test sweep-2.7 {the report passes on a listed miss, fails on a failed case and on a missing pending list} -match glob -output {*listed a*fail a*missing or unreadable*} -body {
    set build [statuses {a {FAIL no room} b OK}]
    set pending [case_file pending "sweep:draw:a  no room yet\n"]
    set cases {{a 420 420 1 draw} {b 420 420 1 draw}}
    list [sweep::report $build $pending $cases] [sweep::report $build [case_file empty ""] $cases] \
        [sweep::report $build [file join $::root build tests nosuch] $cases]
} -result {0 1 1}

cleanupTests
