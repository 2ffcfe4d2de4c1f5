# The trim order check and the trimmed stage's bench

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root char trim_order.tcl]

# the when of a trim code, written with its pins in this order
proc when_of {code {order {T2 T1 T0}}} {
    set terms {}
    foreach pin $order {
        set shift [dict get {T2 2 T1 1 T0 0} $pin]
        lappend terms [expr {$code >> $shift & 1 ? $pin : "!$pin"}]
    }
    join $terms &
}

# A Liberty file of ibt_dlyt3_1 with one timing group a code, in the order
# given, whose 2 x 2 cell_rise and cell_fall tables hold the delays (ns) of
# each code at every point, except where odd {kind code row column value}
# says, and whose when is that of its code or of the code that labels names
proc trim_liberty {name rises falls {codes {0 1 2 3 4 5 6 7}} {odd {}} {labels {}}} {
    set groups {}
    foreach code $codes {
        set label [expr {[dict exists $labels $code] ? [dict get $labels $code] : $code}]
        set group "            timing () {\n                related_pin : \"A\";\n                when : \"[when_of $label]\";\n"
        foreach kind {cell_rise cell_fall} delays [list $rises $falls] {
            if {$delays eq "-"} continue
            set rows {}
            foreach row {0 1} {
                set entries {}
                foreach column {0 1} {
                    set value [lindex $delays $code]
                    foreach change $odd {
                        lassign $change k c r j v
                        if {$k eq $kind && $c == $code && $r == $row && $j == $column} { set value $v }
                    }
                    lappend entries $value
                }
                lappend rows "\"[join $entries {, }]\""
            }
            append group "                $kind (\"t\") {\n                    index_1 (\"0.01, 0.1\");\n\
                    index_2 (\"0.001, 0.01\");\n                    values ([join $rows {, }]);\n                }\n"
        }
        append group "            }\n"
        lappend groups $group
    }
    case_file $name "library (\"case\") {\n    cell (\"ibt_dlyt3_1\") {\n        pin (\"Y\") {\n[join $groups {}]        }\n    }\n}\n"
}

# delays from 0.1 ns whose steps in ps are these seven
proc delays_of {steps} {
    set d 100.0
    set result [list [format %.4f [expr {$d / 1000}]]]
    foreach step $steps {
        set d [expr {$d + $step}]
        lappend result [format %.4f [expr {$d / 1000}]]
    }
    return $result
}

# the check of a file as {failing-steps least-share}, or its error
proc trim_check {path} {
    if {[catch {ibt::trim::check $path} result]} {
        return $result
    }
    lassign $result failures least
    list [llength $failures] [format %.3f $least]
}

set even [delays_of {10 10 10 10 10 10 10}]

test trim-1.1 {a step just over half the mean step passes, one just under fails at each of its points} {
    # one step s and six of 10 ps: half the mean step is (s + 60) / 14, 4.615 ps at s = 4.615
    set inside [trim_liberty inside.lib [delays_of {10 10 10 4.7 10 10 10}] $even]
    set past [trim_liberty past.lib [delays_of {10 10 10 4.5 10 10 10}] $even]
    list [trim_check $inside] [trim_check $past] [lindex [ibt::trim::check $past] 0 0]
} {{0 1.017} {4 0.977} {cell_rise at slew 0.01 ns and load 0.001 pF: code 3 to 4 steps 4.50 ps, under half the mean step of 4.61 ps}}

test trim-1.2 {a step of zero or below fails} {
    list [trim_check [trim_liberty flat.lib [delays_of {10 10 0 10 10 10 10}] $even]] \
        [trim_check [trim_liberty falling.lib $even [delays_of {10 10 -2 10 10 10 10}]]]
} {{4 0.000} {4 -0.483}}

test trim-1.3 {the least share is the worse table's, whichever edge it is} {
    set small [delays_of {10 10 10 6 10 10 10}]
    set smaller [delays_of {10 10 10 5 10 10 10}]
    list [trim_check [trim_liberty rise_worse.lib $smaller $small]] [trim_check [trim_liberty fall_worse.lib $small $smaller]]
} {{0 1.077} {0 1.077}}

test trim-1.4 {one grid point past the limit fails alone, at either of two corners of the table} {
    set inside [delays_of {10 10 10 10 10 10 10}]
    list [trim_check [trim_liberty point_low.lib $inside $even {0 1 2 3 4 5 6 7} {{cell_fall 4 0 1 0.1305}}]] \
        [trim_check [trim_liberty point_high.lib $inside $even {0 1 2 3 4 5 6 7} {{cell_fall 4 1 0 0.1305}}]]
} {{1 0.100} {1 0.100}}

test trim-1.5 {the same tables written in another order give the same verdict} {
    set rises [delays_of {10 10 10 4.7 10 10 10}]
    list [trim_check [trim_liberty ordered.lib $rises $even]] [trim_check [trim_liberty shuffled.lib $rises $even {6 2 7 0 5 3 1 4}]]
} {{0 1.017} {0 1.017}}

test trim-1.6 {tables of codes 5 and 6 under each other's when fail where the step reverses, at every point of both edges} {
    # delays 0.15 and 0.16 ns read as codes 6 and 5: a step of -10 ps against half the mean step of 5 ps
    trim_check [trim_liberty swapped.lib $even $even {0 1 2 3 4 5 6 7} {} {5 6 6 5}]
} {8 -2.000}

test trim-1.7 {a missing code, a missing table, a garbled value and a when of two codes are refused} {
    set missing_code [trim_liberty missing_code.lib $even $even {0 1 2 3 4 5 6}]
    set missing_table [trim_liberty missing_table.lib $even -]
    set garbled [trim_liberty garbled.lib $even $even {0 1 2 3 4 5 6 7} {{cell_rise 2 0 0 0.12x}}]
    set channel [open [trim_liberty two_codes.lib $even $even] r]
    set text [read $channel]
    close $channel
    set two [case_file two_codes.lib [string map {"when : \"!T2&!T1&!T0\"" "when : \"!T2&!T1\""} $text]]
    lmap path [list $missing_code $missing_table $garbled $two] {
        string map [list "[scratch_path {}]/" ""] [trim_check $path]
    }
} {{ibt_dlyt3_1 in missing_code.lib has no cell_rise table for code 7} {ibt_dlyt3_1 in missing_table.lib, cell_fall of code 0 is missing} {values of ibt_dlyt3_1 in garbled.lib, cell_rise of code 2 holds '0.12x', which is not a decimal number} {ibt_dlyt3_1 in two_codes.lib: when "!T2&!T1" holds in codes 0, 1, not in one}}

test trim-1.8 {a missing Liberty file and one without the cell are refused} {
    set other [case_file no_cell.lib "library (\"case\") {\n    cell (\"ibt_inv_1\") {\n    }\n}\n"]
    list [string match "*is missing or unreadable" [trim_check [scratch_path nosuch.lib]]] \
        [string map [list "[scratch_path {}]/" ""] [trim_check $other]]
} {1 {Liberty no_cell.lib holds no cell ibt_dlyt3_1}}

test trim-1.9 {the committed Liberty of each corner keeps the trim order at every point} {
    set result {}
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        lassign [trim_check [file join $::root lib ibtrim__$corner.lib]] count least
        if {$count} {
            lappend result "$corner: $count failing steps, least step $least of half the mean step"
        }
    }
    set result
} {}

# The figures that signoff prints for one run of a bench, as a dict, from
# its line "BENCH CORNER: name=value, ..."; a missing line is refused
proc bench_figures {output bench corner} {
    set line [lsearch -inline -glob [split $output \n] "$bench $corner: *"]
    if {$line eq ""} {
        error "no figures of bench $bench at $corner"
    }
    set figures [dict create]
    foreach item [split [string range $line [string length "$bench $corner: "] end] ,] {
        if {![regexp {^\s*(\w+)=(\S+)$} $item -> name value]} {
            error "can't read the figure '$item'"
        }
        dict set figures $name $value
    }
    return $figures
}

# the least step from each code's delay to the next, and d(7)/d(0), of one edge
proc least_step {figures edge} {
    set delays {}
    for {set code 0} {$code < 8} {incr code} {
        set name ${edge}_ps_code$code
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "no delay $name"
        }
        lappend delays [dict get $figures $name]
    }
    set least ""
    foreach a [lrange $delays 0 end-1] b [lrange $delays 1 end] {
        if {$least eq "" || $b - $a < $least} { set least [expr {$b - $a}] }
    }
    list $least [expr {double([lindex $delays 7]) / [lindex $delays 0]}]
}

test trim-2.1 {the least step and the ratio of each edge come from the eight delays, in both orders of two small steps} {
    set up {rise_ps_code0 70 rise_ps_code1 80 rise_ps_code2 84 rise_ps_code3 94 rise_ps_code4 99 rise_ps_code5 109 rise_ps_code6 115 rise_ps_code7 140}
    set down {rise_ps_code0 70 rise_ps_code1 80 rise_ps_code2 85 rise_ps_code3 95 rise_ps_code4 99 rise_ps_code5 109 rise_ps_code6 115 rise_ps_code7 140}
    list [least_step $up rise] [least_step $down rise]
} {{4 2.0} {4 2.0}}

test trim-2.2 {a missing or garbled delay, and a bench that printed no line, are refused} {
    list [error_of {least_step {rise_ps_code0 70} rise}] [error_of {least_step {rise_ps_code0 70 rise_ps_code1 8x} rise}] \
        [error_of {bench_figures "nothing here" dlyt3 tt_025C_1v80}] [error_of {bench_figures "dlyt3 tt_025C_1v80: rise" dlyt3 tt_025C_1v80}]
} {{no delay rise_ps_code1} {no delay rise_ps_code1} {no figures of bench dlyt3 at tt_025C_1v80} {can't read the figure 'rise'}}

test trim-2.3 {the bench dlyt3 prints the least step of each edge that its eight delays give, at tt} {
    set failed [catch {exec signoff sim [file join $::root signoff ibtrim.toml] dlyt3 --corner tt_025C_1v80 2>@1} output]
    set figures [bench_figures $output dlyt3 tt_025C_1v80]
    set result [list $failed]
    foreach edge {rise fall} {
        lassign [least_step $figures $edge] least ratio
        puts "  dlyt3 at tt, $edge: least step [dict get $figures least_step_${edge}_ps] ps printed, $least ps from the delays"
        lappend result [expr {abs($least - [dict get $figures least_step_${edge}_ps]) < 0.01}] \
            [expr {abs($ratio - [dict get $figures ratio_$edge]) < 0.001}]
    }
    set result
} {0 1 1 1 1}

cleanupTests
