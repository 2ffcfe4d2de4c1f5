# Draw one Ibtrim cell in Magic

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]

# fix the random seed so that each run writes the same files
random seed 1

set name ""
if {[info exists env(IBT_CELL)]} {
    set name $env(IBT_CELL)
}
set build [file join $root build]
if {[info exists env(IBT_BUILD)]} {
    set build [file normalize $env(IBT_BUILD)]
}
set source [file join $root layout cells $name.tcl]
if {[info exists env(IBT_SOURCE)]} {
    set source [file normalize $env(IBT_SOURCE)]
}
file mkdir [file join $build mag]
set status [file join $build mag $name.status]
file delete $status

if {$name eq ""} {
    puts stderr "drawcell: IBT_CELL is not set"
    quit -noprompt
}

# Draw the cell, or say why not. Magic exits 0 whatever a script does, so
# layout/draw.sh reads the result from BUILD/mag/NAME.status.
set failed [catch {
    ibt::draw::write $name $source $build
    ibt::draw::site_lef [file join $build lef ibtrim_site.lef]
} message]
set channel [open $status w]
if {$failed} {
    puts $channel "FAIL $message"
    puts stderr "drawcell: $name: $message"
} else {
    puts $channel "OK"
    puts "drawcell: $name drawn"
}
close $channel
quit -noprompt
