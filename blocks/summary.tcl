#!/usr/bin/env tclsh
# Print a routed block's figures from the flow's metrics
#
#   tclsh blocks/summary.tcl LOGS

source [file join [file dirname [file dirname [file normalize [info script]]]] tech files.tcl]

proc metrics {folder step} {
    set path [file join $folder $step.json]
    return [ibt::files::read $path "no metrics $path"]
}

# a number of a flat metrics object, found by its key
proc value {metrics key} {
    if {![regexp "\"[string map {: \\:} $key]\"\\s*:\\s*(\[-+0-9.eE\]+)" $metrics -> number]
        || ![string is double -strict $number]} {
        error "the flow's metrics hold no $key"
    }
    return $number
}

# a number of the metrics that is an area or a length, so above zero
proc positive {metrics key} {
    set number [value $metrics $key]
    if {$number <= 0} {
        error "$key is $number in the flow's metrics, and it must be above zero"
    }
    return $number
}

proc summary {folder} {
    set floorplan [metrics $folder 2_1_floorplan]
    set placed [metrics $folder 3_5_place_dp]
    set route [metrics $folder 5_2_route]
    set die [positive $floorplan floorplan__design__die__area]
    set core [positive $floorplan floorplan__design__core__area]
    set cells [positive $placed detailedplace__design__instance__area__stdcell]
    set wire [positive $route detailedroute__route__wirelength]
    puts [format "block: die %.2f um2, core %.2f um2, cells with taps %.2f um2 (%.1f%%), routed wire %s um" \
        $die $core $cells [expr {100.0 * $cells / $core}] $wire]
}

if {[catch {summary [lindex $argv 0]} message]} {
    puts stderr "summary: $message"
    exit 1
}
