# Exact fractions {numerator denominator} of whole numbers, the denominator
# above zero and the two without a common factor

namespace eval ibt::fraction {}

proc ibt::fraction::gcd {a b} {
    set a [expr {abs($a)}]
    set b [expr {abs($b)}]
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# a fraction in lowest terms; a zero denominator is refused
proc ibt::fraction::make {numerator {denominator 1}} {
    if {$denominator == 0} {
        error "a fraction with a zero denominator"
    }
    if {$denominator < 0} {
        set numerator [expr {-$numerator}]
        set denominator [expr {-$denominator}]
    }
    set d [gcd $numerator $denominator]
    if {$d == 0} {
        return [list 0 1]
    }
    list [expr {$numerator / $d}] [expr {$denominator / $d}]
}

# A fraction from text: a whole number, a/b, or a decimal such as 9.6,
# taken exactly (48/5). Anything else is refused.
proc ibt::fraction::parse {text} {
    set text [string trim $text]
    if {[regexp {^(-?[0-9]+)/([0-9]+)$} $text -> a b]} {
        return [make [scan $a %d] [scan $b %d]]
    }
    if {[regexp {^(-?)([0-9]+)(?:\.([0-9]+))?$} $text -> sign whole part]} {
        set scale [expr {10 ** [string length $part]}]
        set value [expr {[scan $whole %d] * $scale + ($part eq "" ? 0 : [scan $part %d])}]
        return [make [expr {$sign eq "-" ? -$value : $value}] $scale]
    }
    error "'$text' is not a whole number, a fraction a/b or a decimal"
}

proc ibt::fraction::times {a b} {
    make [expr {[lindex $a 0] * [lindex $b 0]}] [expr {[lindex $a 1] * [lindex $b 1]}]
}

proc ibt::fraction::over {a b} {
    if {[lindex $b 0] == 0} {
        error "a division by zero"
    }
    make [expr {[lindex $a 0] * [lindex $b 1]}] [expr {[lindex $a 1] * [lindex $b 0]}]
}

proc ibt::fraction::plus {a b} {
    make [expr {[lindex $a 0] * [lindex $b 1] + [lindex $b 0] * [lindex $a 1]}] [expr {[lindex $a 1] * [lindex $b 1]}]
}

# the value as a double
proc ibt::fraction::value {a} {
    expr {double([lindex $a 0]) / [lindex $a 1]}
}

# the whole number r with r^n = x, or "" where there is none
proc ibt::fraction::whole_root {x n} {
    if {$x < 0} {
        return ""
    }
    set r [expr {round(pow($x, 1.0 / $n))}]
    foreach candidate [list [expr {$r - 1}] $r [expr {$r + 1}]] {
        if {$candidate >= 0 && $candidate ** $n == $x} {
            return $candidate
        }
    }
    return ""
}

# The n-th root of a fraction: exact where numerator and denominator are
# n-th powers, else a double
proc ibt::fraction::root {a n} {
    set top [whole_root [lindex $a 0] $n]
    set bottom [whole_root [lindex $a 1] $n]
    if {$top ne "" && $bottom ne ""} {
        return [make $top $bottom]
    }
    return [expr {pow([value $a], 1.0 / $n)}]
}

# whether a figure is an exact fraction rather than a double
proc ibt::fraction::exact {a} {
    expr {[llength $a] == 2}
}

# a figure as text: a fraction as a/b or a whole number, a double as given
proc ibt::fraction::text {a} {
    if {![exact $a]} {
        return $a
    }
    expr {[lindex $a 1] == 1 ? [lindex $a 0] : "[lindex $a 0]/[lindex $a 1]"}
}

# a figure as a double, exact fraction or not
proc ibt::fraction::number {a} {
    expr {[exact $a] ? [value $a] : double($a)}
}
