# Width sweep judge

source [file join [file dirname [file dirname [file normalize [info script]]]] tech files.tcl]

# rows of the pending list under sweep:draw:, as a list of case names
proc sweep::pending {path} {
    set names {}
    foreach line [split [ibt::files::read $path "pending list $path is missing or unreadable"] \n] {
        if {[regexp {^sweep:draw:(\S+)} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# the driver's verdict on one case, as {OK} or {FAIL message}; anything else is an error
proc sweep::status {build name} {
    set path [file join $build mag $name.status]
    set text [string trim [ibt::files::read $path "no status from the driver"]]
    if {$text eq "OK"} {
        return [list OK]
    }
    if {[regexp {^FAIL (.+)$} $text -> message]} {
        return [list FAIL $message]
    }
    error "status '$text' is neither OK nor FAIL"
}

# one case against what it expects: pass, or fail with the reason
proc sweep::judge_case {build name expect} {
    if {[catch {status $build $name} status]} {
        return [list fail $status]
    }
    lassign $status verdict message
    lassign $expect kind text
    switch -- $kind {
        draw {
            if {$verdict eq "OK"} { return [list pass drawn] }
            return [list fail "refused: $message"]
        }
        refuse {
            if {$verdict eq "OK"} { return [list fail "drawn, where '$text' must refuse it"] }
            if {[string first $text $message] < 0} { return [list fail "refused for another reason: $message"] }
            return [list pass "refused: $message"]
        }
    }
    return [list fail "unknown expectation '$expect'"]
}

# every case, with the pending list applied: {name verdict reason}, verdict pass, fail or listed
proc sweep::judge {build cases listed} {
    set result {}
    foreach case $cases {
        lassign $case name n p fingers expect
        lassign [judge_case $build $name $expect] verdict reason
        if {$name in $listed} {
            if {$verdict eq "pass"} {
                set verdict fail
                set reason "passes, so its row sweep:draw:$name must be removed from the pending list"
            } else {
                set verdict listed
            }
        }
        lappend result [list $name $verdict $reason]
    }
    foreach name $listed {
        if {$name ni [lmap case $cases {lindex $case 0}]} {
            lappend result [list $name fail "pending row sweep:draw:$name names no case of the sweep"]
        }
    }
    return $result
}

# print the verdicts and the count; 0 where nothing failed that is not listed
proc sweep::report {build pending {cases ""}} {
    if {$cases eq ""} {
        set cases [cases]
    }
    if {[catch {judge $build $cases [pending $pending]} verdicts]} {
        puts "sweep: $verdicts"
        return 1
    }
    set count [dict create pass 0 fail 0 listed 0]
    foreach row $verdicts {
        lassign $row name verdict reason
        dict incr count $verdict
        if {$verdict ne "pass" || [string match refused* $reason]} {
            puts "sweep: $verdict $name: $reason"
        }
    }
    puts "sweep: [dict get $count pass] cases as expected, [dict get $count fail] failed,\
        [dict get $count listed] listed misses"
    return [expr {[dict get $count fail] > 0}]
}
