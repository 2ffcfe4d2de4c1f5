# The own checks: the contact and margin decks on small cases

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root checks run.tcl]

set folder [file join $::root build tests checks]
file delete -force $folder
file mkdir $folder
set rules [file join $folder rules.txt]
exec tclsh [file join $::root tech rules.tcl] $rules
set cases [file join $folder cases.gds]
exec $::env(PYTHON_EXE) [file join $::root tests cases checks_cases.py] $cases
set garbled [case_file garbled.gds "this is no GDS"]
set broken [case_file broken_rules.txt "margin 0.02\nrule li.3 0.17\n"]

# Every case runs through checks/run.tcl up front, side by side, because each
# klayout run takes about 3 s to start. Each job is {deck cell gds rules}.
set jobs {}
foreach cell {drain_0650_two drain_0650_one drain_0645_one pad_0670_two pad_0670_one pad_0665_one
        tap_0810_two tap_0810_one tap_0805_one} {
    lappend jobs [list contacts $cell $cases $rules]
}
foreach kind {space separation enclosure one_direction extension edge} {
    foreach end {at under} {
        lappend jobs [list margins ${kind}_$end $cases $rules]
    }
}
lappend jobs [list contacts drain_0650_two [file join $folder nosuch.gds] $rules] \
    [list margins x $garbled $rules] [list margins space_at $cases [file join $folder nosuch.txt]] \
    [list margins space_at $cases $broken]
set list [open [file join $folder jobs.txt] w]
set k 0
foreach job $jobs {
    puts $list "[join $job { }] [file join $folder $k.lyrdb] [file join $folder $k.out]"
    dict set outputs $job [file join $folder $k.out]
    incr k
}
close $list
exec sh -c "xargs -P \$(nproc) -L 1 sh -c 'tclsh [file join $::root checks run.tcl] \$0 \$1 \$2 \$3 \$4 >\$5 2>&1; echo exit \$? >>\$5' \
    <[file join $folder jobs.txt]"

# what checks/run.tcl printed and its exit code for one job: {exit lines}
proc ran {deck cell {gds ""} {rulefile ""}} {
    if {$gds eq ""} { set gds $::cases }
    if {$rulefile eq ""} { set rulefile $::rules }
    set channel [open [dict get $::outputs [list $deck $cell $gds $rulefile]] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    regexp {^exit ([0-9]+)$} [lindex $lines end] -> code
    return [list $code [lrange $lines 0 end-1]]
}

# the violations that a deck found in one case
proc deck {deck cell} {
    lassign [ran $deck $cell] code lines
    if {![regexp {([0-9]+) violations$} [lindex $lines end] -> count]} {
        return "no summary: $lines"
    }
    return $count
}

test checks-1.1 {the rule file gives the two-cut lengths and each rule at the kit value and drawn value} {
    set channel [open $rules r]
    set lines [split [read $channel] \n]
    close $channel
    list [lsearch -inline $lines "two_cut diff *"] [lsearch -inline $lines "two_cut poly *"] \
        [lsearch -inline $lines "two_cut tap *"] [lsearch -inline $lines "rule li.3 *"]
} {{two_cut diff 0.65} {two_cut poly 0.67} {two_cut tap 0.81} {rule li.3 0.17 0.19 spacing}}

test checks-2.1 {a drain 0.65 um long holds two cuts: one is a violation, and one on 0.645 um is not} {
    list [deck contacts drain_0650_two] [deck contacts drain_0650_one] [deck contacts drain_0645_one]
} {0 1 0}

test checks-2.2 {a poly pad 0.67 um long holds two cuts: one is a violation, and one on 0.665 um is not} {
    list [deck contacts pad_0670_two] [deck contacts pad_0670_one] [deck contacts pad_0665_one]
} {0 1 0}

test checks-2.3 {a tap 0.81 um long holds two cuts: one is a violation, and one on 0.805 um is not} {
    list [deck contacts tap_0810_two] [deck contacts tap_0810_one] [deck contacts tap_0805_one]
} {0 1 0}

test checks-3.1 {each kind of margin rule passes at its drawn value and fails 5 nm under it} {
    set result {}
    foreach kind {space separation enclosure one_direction extension edge} {
        lappend result $kind [deck margins ${kind}_at] [expr {[deck margins ${kind}_under] > 0}]
    }
    set result
} {space 0 1 separation 0 1 enclosure 0 1 one_direction 0 1 extension 0 1 edge 0 1}

test checks-4.1 {a missing GDS, a garbled GDS and a missing rule file fail with their reason} {
    set result {}
    foreach job [list [list contacts drain_0650_two [file join $folder nosuch.gds]] [list margins x $garbled] \
            [list margins space_at $cases [file join $folder nosuch.txt]]] {
        lassign [ran {*}$job] code lines
        lappend result $code
    }
    lassign [ran contacts drain_0650_two [file join $folder nosuch.gds]] -> missing
    lassign [ran margins x $garbled] -> unreadable
    lassign [ran margins space_at $cases [file join $folder nosuch.txt]] -> norules
    list $result [string match "*GDS*nosuch.gds* is missing or unreadable*" $missing] \
        [string match "*FAIL the margins deck ended without its summary line: ERROR:*" $unreadable] \
        [string match "*rule file*nosuch.txt* is missing or unreadable*" $norules]
} {{1 1 1} 1 1 1}

test checks-4.2 {a rule file line that can't be read fails the deck} {
    lassign [ran margins space_at $cases $broken] code lines
    list $code [string match "*rule file*line 2 can't be read: rule li.3 0.17*" $lines]
} {1 1}

test checks-4.3 {a deck that ends without its summary line fails} {
    set stub [file join $::root build tests stub]
    file mkdir [file join $stub checks]
    set channel [open [file join $stub checks contacts.drc] w]
    puts $channel {puts "contacts: checked nothing"}
    close $channel
    error_of {run_check $stub contacts drain_0650_two $cases $rules [file join $folder stub.lyrdb]}
} {the contacts deck ended without its summary line}

cleanupTests
