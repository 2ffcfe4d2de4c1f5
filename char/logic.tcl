# Boolean functions and side-input states

namespace eval ibt::logic {}

# the value of a Liberty function (! & | and parentheses) for a dict of input values
proc ibt::logic::value {function inputs} {
    if {![regexp {^[A-Za-z0-9_!&|() ]+$} $function]} {
        error "function '$function' holds a character other than names, ! & | and parentheses"
    }
    set expression [string map {& " && " | " || "} $function]
    set expression [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {$values(&)}]
    array set values $inputs
    if {[catch {expr $expression} result]} {
        error "function '$function' can't be evaluated: $result"
    }
    return [expr {$result ? 1 : 0}]
}

# the codes in which a when holds, each code read with the first pin as its most significant bit
proc ibt::logic::codes {when pins} {
    set found {}
    for {set code 0} {$code < 1 << [llength $pins]} {incr code} {
        set state {}
        set shift [llength $pins]
        foreach pin $pins {
            incr shift -1
            dict set state $pin [expr {$code >> $shift & 1}]
        }
        if {[value $when $state]} {
            lappend found $code
        }
    }
    return $found
}

# every assignment of these pins, as dicts, the first pin slowest to change
proc ibt::logic::states {pins} {
    set result [list {}]
    foreach pin $pins {
        set next {}
        foreach state $result {
            foreach bit {0 1} {
                lappend next [dict merge $state [dict create $pin $bit]]
            }
        }
        set result $next
    }
    return $result
}

# side-input states in which the related pin switches the output and the when holds
proc ibt::logic::side_states {inputs function related when} {
    set others [lmap pin $inputs {expr {$pin eq $related ? [continue] : $pin}}]
    set result {}
    foreach state [states $others] {
        set low [value $function [dict merge $state [dict create $related 0]]]
        set high [value $function [dict merge $state [dict create $related 1]]]
        if {$low == $high} continue
        if {$when ne "" && ![value $when [dict merge $state [dict create $related 0]]]} continue
        lappend result $state
    }
    if {![llength $result]} {
        error "no side-input state lets $related switch '$function' with when '$when'"
    }
    return $result
}

# the sense of an arc in a state: positive where the output follows the related pin
proc ibt::logic::sense {function related state} {
    set low [value $function [dict merge $state [dict create $related 0]]]
    return [expr {$low == 0 ? "positive_unate" : "negative_unate"}]
}

# index of the slower of several states' delays; the first of equals
proc ibt::logic::slowest {delays} {
    if {![llength $delays]} {
        error "no delay to choose from"
    }
    set best 0
    for {set i 1} {$i < [llength $delays]} {incr i} {
        if {[lindex $delays $i] > [lindex $delays $best]} {
            set best $i
        }
    }
    return $best
}
