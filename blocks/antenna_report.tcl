# Reading an antenna report

namespace eval ibt::antenna {}
source [file join [file dirname [file dirname [file normalize [info script]]]] tech files.tcl]

# The report as {nets pins listed violations}: the counts of OpenROAD's closing
# lines, the nets and the pins that the report lists with a violation, and one
# line for each violation. A ratio past a required ratio above zero counts whether or not
# OpenROAD flags it; a required ratio of zero is a rule the LEF does not give.
proc ibt::antenna::parse {text} {
    set counts [dict create]
    set listed [dict create net {} pin {}]
    set violations {}
    lassign {} net pin layer ratio
    set judged 0
    set number {([0-9]+(?:\.[0-9]+)?)}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match "# *" $line]} continue
        if {[regexp {^\[INFO ANT-000([12])\] Found ([0-9]+) (net|pin) violations\.$} $line -> - count kind]} {
            if {[dict exists $counts $kind]} {
                error "the antenna report counts violating ${kind}s twice"
            }
            dict set counts $kind $count
        } elseif {[regexp {^Net: (\S+)$} $line -> next]} {
            check_judged $net $judged
            lassign [list $next "" "" "" 0] net pin layer ratio judged
        } elseif {[regexp {^  Pin: +(\S+) \(\S+\)$} $line -> pin]} {
            lassign {"" ""} layer ratio
        } elseif {[regexp {^    Layer: (\S+)$} $line -> layer]} {
            set ratio ""
        } elseif {[regexp "^      (?:Partial|Cumulative) area ratio: +$number\$" $line -> ratio]} {
        } elseif {[regexp "^      Required ratio: +$number \\((\[A-Za-z \]+)\\) ?(\\(VIOLATED\\))? ?\$" $line -> required rule flag]} {
            if {$ratio eq "" || $layer eq ""} {
                error "the antenna report gives a required ratio with no ratio: '$line'"
            }
            incr judged
            if {$flag ne "" || ($required > 0 && $ratio > $required)} {
                lappend violations "$net at $pin on $layer, $ratio over $required ($rule)"
                dict lappend listed net $net
                dict lappend listed pin "$net $pin"
            }
            set ratio ""
        } else {
            error "can't read the antenna report line '$line'"
        }
    }
    check_judged $net $judged
    foreach kind {net pin} {
        if {![dict exists $counts $kind]} {
            error "the antenna report holds no count of violating ${kind}s"
        }
    }
    return [list [dict get $counts net] [dict get $counts pin] $listed $violations]
}

# a net that the report lists must give at least one ratio with its required ratio
proc ibt::antenna::check_judged {net judged} {
    if {$net ne "" && !$judged} {
        error "the antenna report lists net $net with no ratio and its required ratio"
    }
}

# "no net violates an antenna ratio", or an error that names the violations
proc ibt::antenna::verdict {path} {
    lassign [parse [ibt::files::read $path "antenna report $path is missing or unreadable"]] nets pins listed violations
    foreach kind {net pin} count [list $nets $pins] {
        set names [llength [lsort -unique [dict get $listed $kind]]]
        if {$count != $names} {
            error "the antenna report counts $count violating ${kind}s and lists $names"
        }
    }
    if {$nets || $pins || [llength $violations]} {
        error "[plural $nets net] and [plural $pins pin] violate an antenna ratio: [join $violations "; "]"
    }
    return "no net violates an antenna ratio"
}

proc ibt::antenna::plural {count noun} {
    expr {$count == 1 ? "1 $noun" : "$count ${noun}s"}
}
