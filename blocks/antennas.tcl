# Check a routed block's antennas (OpenROAD)
#
#   openroad -exit -no_init blocks/antennas.tcl   with ODB and REPORT set

source [file join [file dirname [file normalize [info script]]] antenna_report.tcl]

proc check_block {odb report} {
    if {![file readable $odb]} {
        error "database $odb is missing or unreadable"
    }
    read_db $odb
    if {[ord::get_db_block] eq "NULL"} {
        error "database $odb holds no block"
    }

    # OpenROAD's report lists only the violating nets, so it is empty on a clean
    # block. Its counts go to the log, so they are kept and written after it.
    set nets $report.nets
    file delete -force $report $nets
    tee -variable counts -quiet [list check_antennas -report_file $nets]
    set listed [ibt::files::read $nets "antenna report $nets is missing or unreadable"]
    file delete $nets

    # write the report with its header, the nets and the counts
    set channel [open $report w]
    puts $channel "# Written by blocks/antennas.tcl from check_antennas on [file tail $odb]"
    puts -nonewline $channel $listed
    puts $channel [string trim $counts]
    close $channel

    # judge the report as it stands
    ibt::antenna::verdict $report
    puts "antennas: report $report"
    puts "antennas: no net of $odb violates an antenna ratio"
}

if {[catch {check_block $::env(ODB) $::env(REPORT)} message]} {
    puts "antennas: FAIL $message"
    exit 1
}
