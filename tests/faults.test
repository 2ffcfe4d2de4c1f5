# The fault drop_contact in a copy of the project

source [file join [file dirname [file normalize [info script]]] common.tcl]

# a copy of the project's sources with the drawn GDS, in a folder of its own
proc project_copy {name} {
    set copy [file join $::root build tests $name]
    file delete -force $copy
    file mkdir $copy
    foreach entry [glob -directory $::root -tails *] {
        if {$entry ne "build"} {
            file copy [file join $::root $entry] [file join $copy $entry]
        }
    }
    file mkdir [file join $copy build]
    file copy [file join $::root build gds] [file join $copy build gds]
    return $copy
}

# the status of each item of a signoff report, as {check item status ...}
proc report_items {path} {
    set script {
import json, sys
report = json.load(open(sys.argv[1]))
for check, body in report["checks"].items():
    for item in body["items"]:
        print(check, item["name"], item["status"])
}
    set result {}
    foreach line [split [exec $::env(PYTHON_EXE) -c $script $path] \n] {
        lappend result {*}$line
    }
    return $result
}

test faults-1.1 {drop_contact leaves ibt_inv_1 clean in drc and lvs, and the contact deck fails it} {
    set copy [project_copy drop_contact]
    exec patch -s -p1 -d $copy -i [file join $::root tests faults drop_contact.patch]
    exec make -C $copy draw CELL=ibt_inv_1 >@stdout
    catch {exec sh -c "cd [list $copy] && signoff run signoff/ibtrim.toml --only drc,lvs" >@stdout 2>@1}
    set items [report_items [file join $copy build signoff ibtrim report.json]]
    set statuses [dict create drc {} lvs {}]
    foreach {check item status} $items {
        if {[string match ibt_inv_1* $item]} { dict lappend statuses $check $status }
    }
    exec tclsh [file join $copy tech rules.tcl] [file join $copy build checks rules.txt]
    set failed [catch {exec tclsh [file join $copy checks run.tcl] contacts ibt_inv_1 \
        [file join $copy build gds ibt_inv_1.gds] [file join $copy build checks rules.txt] \
        [file join $copy build checks ibt_inv_1.contacts.lyrdb]} output]
    list [lsort -unique [dict get $statuses drc]] [lsort -unique [dict get $statuses lvs]] \
        $failed [string match "*holds one cut where two fit*1 violations*" $output]
} {pass pass 1 1}

cleanupTests
