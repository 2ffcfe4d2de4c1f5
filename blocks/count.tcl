# Count a routed block's cells against its netlist (OpenROAD)
#
#   openroad -exit -no_init blocks/count.tcl   with ODB and NETLIST set

source [file join [file dirname [file normalize [info script]]] tally.tcl]

proc count_block {odb netlist} {
    if {![file readable $odb]} {
        error "database $odb is missing or unreadable"
    }
    set expected [ibt::tally::netlist $netlist]
    read_db $odb
    set block [ord::get_db_block]
    if {$block eq "NULL"} {
        error "database $odb holds no block"
    }

    # write the masters as lines and read them back through the listing parser
    set found [dict create]
    foreach inst [$block getInsts] {
        dict incr found [[$inst getMaster] getName]
    }
    set lines [lmap {master count} $found {string cat "master " $master " " $count}]
    set result [ibt::tally::compare $expected [ibt::tally::listing [join $lines \n]]]
    foreach line [lsort $lines] { puts "count: $line" }
    foreach pair [dict get $result physical] {
        puts "count: [lindex $pair 0] [lindex $pair 1], added by the flow"
    }
    if {[llength [dict get $result differences]]} {
        error [join [dict get $result differences] "; "]
    }
    puts "count: every cell of $netlist is in the block as often as the netlist names it"
}

if {[catch {count_block $::env(ODB) $::env(NETLIST)} message]} {
    puts "count: FAIL $message"
    exit 1
}
