# The own checks: the contact and margin decks on small cases

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root checks run.tcl]

# write the rule file and the cases
set folder [file join $::root build tests checks]
file delete -force $folder
file mkdir $folder
set rules [file join $folder rules.txt]
exec tclsh [file join $::root tech rules.tcl] $rules
exec $::env(PYTHON_EXE) [file join $::root tests cases checks_cases.py] $rules $folder
set cases [file join $folder cases.gds]
set empty [file join $folder empty.gds]
set garbled [case_file garbled.gds "this is no GDS"]
set broken [case_file broken_rules.txt "margin 0.02\nrule li.3 0.17\n"]

# read the case list: {cell {{case rule fails x1 y1 x2 y2} ...} ...}
set listing {}
set channel [open [file join $folder cases.txt] r]
foreach line [split [read $channel] \n] {
    if {[llength $line] == 8} {
        dict lappend listing [lindex $line 0] [lrange $line 1 end]
    }
}
close $channel

# a copy of the rule file without the lines that match any of the patterns
proc rules_without {name patterns} {
    set channel [open $::rules r]
    set kept {}
    foreach line [split [string trimright [read $channel]] \n] {
        set keep 1
        foreach pattern $patterns {
            if {[string match $pattern $line]} {
                set keep 0
            }
        }
        if {$keep} {
            lappend kept $line
        }
    }
    close $channel
    return [case_file $name [join $kept \n]\n]
}
set lacking_margins [rules_without lacking_margins.txt {{rule nsd.5b *} {edge *} {band *}}]
set lacking_contacts [rules_without lacking_contacts.txt {{rule licon.5a *} {two_cut tap *}}]
set channel [open $rules r]
set unknown_edge [case_file unknown_edge.txt "[read $channel]edge met2 0.08 met2.2\n"]
close $channel

# plant the fault margins_wrong_layers in a copy of checks/
set faulty [file join $folder faulty]
file mkdir $faulty
file copy [file join $::root checks] [file join $faulty checks]
set planted [catch {exec patch --batch --forward -s -p1 -d $faulty \
    -i [file join $::root tests faults margins_wrong_layers.patch]} planting]

# Every run goes through checks/run.tcl up front, three at a time, because
# each klayout run takes about 2 s to start. The margin and contact cases
# share a cell a deck, and each case is told by its box. Each job is
# {root deck cell gds rules}.
proc job {deck cell {gds ""} {rulefile ""} {root ""}} {
    if {$gds eq ""} { set gds $::cases }
    if {$rulefile eq ""} { set rulefile $::rules }
    if {$root eq ""} { set root $::root }
    return [list $root $deck $cell $gds $rulefile]
}
set jobs [list [job contacts contacts] [job margins margins_at] [job margins margins_under] \
    [job margins margins_under "" "" $faulty] [job margins margins_at "" "" $faulty] \
    [job contacts no_boundary] [job margins no_boundary] [job contacts empty $empty] [job margins empty $empty] \
    [job contacts contacts [file join $folder nosuch.gds]] [job margins x $garbled] \
    [job margins margins_at "" [file join $folder nosuch.txt]] [job margins margins_at "" $broken] \
    [job margins margins_at "" $lacking_margins] [job contacts contacts "" $lacking_contacts] \
    [job margins margins_at "" $unknown_edge] [job contacts two_boundaries] [job margins two_boundaries]]
set list [open [file join $folder jobs.txt] w]
set k 0
foreach job $jobs {
    lassign $job root deck cell gds rulefile
    puts $list "[file join $root checks run.tcl] $deck $cell $gds $rulefile [file join $folder $k.lyrdb] [file join $folder $k.out]"
    dict set outputs $job [file join $folder $k.out]
    incr k
}
close $list
puts "checks.test: [llength $jobs] klayout runs, three at a time"
set start [clock seconds]
exec sh -c "xargs -P 3 -L 1 sh -c 'tclsh \$0 \$1 \$2 \$3 \$4 \$5 >\$6 2>&1; echo exit \$? >>\$6' \
    <[file join $folder jobs.txt]"
puts "checks.test: the runs took [expr {[clock seconds] - $start}] s"

# what checks/run.tcl printed and its exit code for one job: {exit lines}
proc ran {job} {
    set channel [open [dict get $::outputs $job] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![regexp {^exit ([0-9]+)$} [lindex $lines end] -> code]} {
        error "the run of [lrange $job 1 2] has no exit line"
    }
    return [list $code [lrange $lines 0 end-1]]
}

# the violations that a run counted in its summary line
proc deck {job} {
    lassign [ran $job] code lines
    lassign $job root deck cell
    if {![regexp "^$deck: $cell: .* (\[0-9\]+) violations\$" [lindex $lines end] -> count]} {
        error "the $deck run on $cell printed no summary line"
    }
    return $count
}

# the markers of a run as {rule x1 y1 x2 y2 ...}; a line that is neither a
# marker nor the summary is an error
proc markers {job} {
    set count [deck $job]
    lassign [ran $job] code lines
    lassign $job root deck cell
    set number {(-?[0-9.]+)}
    set box "\\($number,$number;$number,$number\\)"
    set result {}
    foreach line [lrange $lines 0 end-1] {
        if {[regexp "^contacts: $cell: \[a-z\]+ node at $box holds one cut where two fit\$" $line -> x1 y1 x2 y2]} {
            lappend result [list two_cuts $x1 $y1 $x2 $y2]
        } elseif {[regexp "^margins: $cell: (\\S+) at $box\$" $line -> rule x1 y1 x2 y2]} {
            lappend result [list $rule $x1 $y1 $x2 $y2]
        } else {
            error "the $deck run on $cell printed a line that is no marker: $line"
        }
    }
    if {[llength $result] != $count} {
        error "the $deck run on $cell printed [llength $result] markers and counted $count"
    }
    return $result
}

# the rules of the markers in each case's box, as {case {rule ...} ...}
proc found {job} {
    set cell [lindex $job 2]
    set result {}
    set left [markers $job]
    foreach entry [dict get $::listing $cell] {
        lassign $entry name rule fails x1 y1 x2 y2
        set rules {}
        set outside {}
        foreach marker $left {
            lassign $marker on a b c d
            if {$a <= $x2 && $c >= $x1 && $b <= $y2 && $d >= $y1} {
                lappend rules $on
            } else {
                lappend outside $marker
            }
        }
        set left $outside
        dict set result $name [lsort $rules]
    }
    if {[llength $left]} {
        error "the run on $cell has markers in no case's box: $left"
    }
    return $result
}

# the cases of a cell that do not give what the case list asks, each a sentence
proc misses {job} {
    set cell [lindex $job 2]
    set given [found $job]
    set result {}
    foreach entry [dict get $::listing $cell] {
        lassign $entry name rule fails
        set rules [dict get $given $name]
        if {$fails && $rule ni $rules} {
            lappend result "case $name of $cell does not fail for $rule (markers: $rules)"
        } elseif {!$fails && [llength $rules]} {
            lappend result "case $name of $cell fails for $rules"
        }
    }
    return $result
}

# the misses of a run, each printed
proc report_misses {job} {
    set result [misses $job]
    foreach miss $result {
        puts $miss
    }
    return $result
}

# how many markers a contact case gives
proc contact {name} {
    llength [dict get [found [job contacts contacts]] $name]
}

test checks-1.1 {the rule file gives the two-cut lengths and each rule at the kit value and drawn value} {
    set channel [open $rules r]
    set lines [split [read $channel] \n]
    close $channel
    list [lsearch -inline $lines "two_cut diff *"] [lsearch -inline $lines "two_cut poly *"] \
        [lsearch -inline $lines "two_cut tap *"] [lsearch -inline $lines "rule li.3 *"]
} {{two_cut diff 0.65} {two_cut poly 0.67} {two_cut tap 0.81} {rule li.3 0.17 0.19 spacing}}

test checks-1.2 {each margin cell holds a case of each of the 29 rules, both implants, five edges on both sides and two bands at both ends, and the under cell six shapes outside their enclosing layer} {
    set result {}
    foreach cell {margins_at margins_under} {
        set names [lmap entry [dict get $listing $cell] {lindex $entry 0}]
        set checked [lsort -unique [lmap entry [dict get $listing $cell] {lindex $entry 1}]]
        lappend result [llength $names] [llength [lsearch -all -inline -not -glob $checked edge.*]] \
            [llength [lsearch -all -glob $names edge.*]] [llength [lsearch -all -glob $names band.*]] \
            [lsort [lsearch -all -inline -glob $names *_outside]]
    }
    set result
} {46 29 10 4 {} 52 29 10 4 {ct.4_outside difftap.10_outside difftap.8_outside met1.4_outside nsd.5a_outside nsd.5b_outside}}

test checks-2.1 {a drain 0.65 um long holds two cuts: one is a violation, and one on 0.645 um is not} {
    list [contact drain_at_two] [contact drain_at_one] [contact drain_under_one]
} {0 1 0}

test checks-2.2 {a poly pad 0.67 um long holds two cuts: one is a violation, and one on 0.665 um is not} {
    list [contact pad_at_two] [contact pad_at_one] [contact pad_under_one]
} {0 1 0}

test checks-2.3 {a tap 0.81 um long holds two cuts: one is a violation, and one on 0.805 um is not} {
    list [contact tap_at_two] [contact tap_at_one] [contact tap_under_one]
} {0 1 0}

# The least width that holds a cut is the cut and the drawn enclosure across
# it on both sides: tap 0.17 + 2 * 0 = 0.17 um (licon.7 asks its 0.14 um along
# the stack only), diffusion 0.17 + 2 * 0.06 (licon.5a) = 0.29 um, poly
# 0.17 + 2 * 0.07 (licon.8) = 0.31 um. Each node is one two-cut length long,
# holds one cut, and is drawn upright and turned. A tap 0.165 um wide can't
# hold a cut inside, so the under tap is 0.165 um wide with a 0.17 um square
# where its one cut stands, drawn as one polygon. The earlier under case, a
# plain 0.165 um strip whose cut stuck out of it, held no cut inside and
# passed even with the deck's tap enclosure set to -0.01 um in a trial copy,
# so it tested nothing that this case does not, and it was replaced.
test checks-2.4 {a tap 0.81 um long holds two cuts from 0.17 um wide, and not at 0.165 um with its cut inside} {
    lmap name {under under_x at at_x over over_x} {contact tap_width_$name}
} {0 0 1 1 1 1}

test checks-2.8 {a tap of the two-cut length drawn as two boxes that meet is one node, and one cut on it is a violation} {
    contact tap_two_boxes_one
} 1

test checks-2.5 {a diffusion 0.65 um long holds two cuts from 0.29 um wide, and not at 0.285 um} {
    lmap name {under under_x at at_x over over_x} {contact diff_width_$name}
} {0 0 1 1 1 1}

test checks-2.6 {a poly pad 0.67 um long holds two cuts from 0.31 um wide, and not at 0.305 um} {
    lmap name {under under_x at at_x over over_x} {contact poly_width_$name}
} {0 0 1 1 1 1}

test checks-2.7 {the contact cell gives a violation in each case that asks for one and nowhere else} {
    set job [job contacts contacts]
    list [lindex [ran $job] 0] [deck $job] [report_misses $job]
} {1 16 {}}

test checks-3.1 {every margin case at its drawn value passes} {
    set job [job margins margins_at]
    list [lindex [ran $job] 0] [deck $job] [report_misses $job]
} {0 0 {}}

test checks-3.2 {every margin case 5 nm under its drawn value fails for its own rule} {
    set job [job margins margins_under]
    list [lindex [ran $job] 0] [expr {[deck $job] > 0}] [report_misses $job]
} {1 1 {}}

test checks-3.3 {a run that ended without its summary line has no count} {
    error_of {deck [job margins x $garbled]}
} {the margins run on x printed no summary line}

test checks-4.1 {a missing GDS, a garbled GDS and a missing rule file fail with their reason} {
    set result {}
    foreach job [list [job contacts contacts [file join $folder nosuch.gds]] [job margins x $garbled] \
            [job margins margins_at "" [file join $folder nosuch.txt]]] {
        lassign [ran $job] code lines
        lappend result $code
    }
    lassign [ran [job contacts contacts [file join $folder nosuch.gds]]] -> missing
    lassign [ran [job margins x $garbled]] -> unreadable
    lassign [ran [job margins margins_at "" [file join $folder nosuch.txt]]] -> norules
    list $result [string match "*GDS*nosuch.gds* is missing or unreadable*" $missing] \
        [string match "*FAIL the margins deck ended without its summary line: ERROR:*" $unreadable] \
        [string match "*rule file*nosuch.txt* is missing or unreadable*" $norules]
} {{1 1 1} 1 1 1}

test checks-4.2 {a rule file line that can't be read fails the deck} {
    lassign [ran [job margins margins_at "" $broken]] code lines
    list $code [string match "*rule file*line 2 can't be read: rule li.3 0.17*" $lines]
} {1 1}

test checks-4.3 {a deck that ends without its summary line fails} {
    set stub [file join $::root build tests stub]
    file mkdir [file join $stub checks]
    set channel [open [file join $stub checks contacts.drc] w]
    puts $channel {puts "contacts: checked nothing"}
    close $channel
    error_of {run_check $stub contacts contacts $cases $rules [file join $folder stub.lyrdb]}
} {the contacts deck ended without its summary line}

test checks-4.4 {a rule file without a named rule, the edge lines or the band lines fails the margin deck, naming each} {
    lassign [ran [job margins margins_at "" $lacking_margins]] code lines
    list $code [string match "*rule file * lacks rule nsd.5b, edge diff, edge poly, edge li1, edge npc,\
        edge met1, band li1, band met1" [join $lines]]
} {1 1}

test checks-4.5 {a rule file without a named rule or a two-cut line fails the contact deck, naming each} {
    lassign [ran [job contacts contacts "" $lacking_contacts]] code lines
    list $code [string match "*rule file * lacks rule licon.5a, two_cut tap" [join $lines]]
} {1 1}

test checks-4.6 {a cell without a boundary fails both decks} {
    set result {}
    foreach deck {contacts margins} {
        lassign [ran [job $deck no_boundary]] code lines
        lappend result $code [string match "*FAIL *cell no_boundary has no boundary (81/4)*" $lines]
    }
    set result
} {1 1 1 1}

test checks-4.7 {a boundary of two boxes fails both decks} {
    set result {}
    foreach deck {contacts margins} {
        lassign [ran [job $deck two_boundaries]] code lines
        lappend result $code [string match "*FAIL *cell two_boundaries has a boundary (81/4) that is no single rectangle*" $lines]
    }
    set result
} {1 1 1 1}

test checks-4.8 {a GDS with no shapes fails both decks} {
    set result {}
    foreach deck {contacts margins} {
        lassign [ran [job $deck empty $empty]] code lines
        lappend result $code [string match "*FAIL *cell empty has no boundary (81/4)*" $lines]
    }
    set result
} {1 1 1 1}

test checks-4.9 {an edge line for a layer that the margin deck does not know fails it} {
    lassign [ran [job margins margins_at "" $unknown_edge]] code lines
    list $code [string match "*rule file * has edge lines for layers that the deck does not know: met2" [join $lines]]
} {1 1}

# The planted fault reads nwell and nsdm from layers that the cases don't
# draw. Every under case of a spacing to nwell or between nsdm shapes then
# passes, and every p diffusion, n tap and n diffusion of the at cases lies
# outside its nwell or implant.
test checks-5.1 {the fault margins_wrong_layers lets the nwell spacing and nsdm spacing cases pass} {
    if {$planted} {
        error "margins_wrong_layers.patch does not apply: $planting"
    }
    set missed [lmap miss [misses [job margins margins_under "" "" $faulty]] {lindex $miss 1}]
    puts "the margin deck with the fault margins_wrong_layers misses: $missed"
    lsort $missed
} {difftap.10 difftap.10_outside difftap.11 difftap.9 nsd.2_nsdm}

test checks-5.2 {the fault margins_wrong_layers fails the at cases with an nwell or an nsdm} {
    set failed [lmap miss [misses [job margins margins_at "" "" $faulty]] {lindex $miss 1}]
    puts "the margin deck with the fault margins_wrong_layers fails: $failed"
    lsort $failed
} {difftap.10 difftap.3 difftap.8 difftap.9 edge.diff_left licon.11 licon.14 licon.5a licon.5c licon.9 nsd.5a_nsdm nsd.5a_psdm nsd.5b_nsdm poly.4 poly.7 poly.8}

cleanupTests
