# Static functions that the strap router refused, drawn by the grid router

source [file join [file dirname [file normalize [info script]]] common.tcl]

set build [file join $::root build tests functions]
set config [file join $::root tests cases functions.toml]
set cases {ibt_case_aoi21 ibt_case_oai21 ibt_case_tgmux ibt_case_latch2}

# draw every case and the tap cell side by side, each in its own Magic process
file delete -force $build
file mkdir $build
set jobs [open [file join $build jobs.txt] w]
foreach name $cases {
    puts $jobs "$name [file join $::root tests cases $name.tcl]"
}
puts $jobs "ibt_tap_1 [file join $::root layout cells ibt_tap_1.tcl]"
close $jobs
puts "functions.test: drawing [llength $cases] cases and ibt_tap_1"
set start [clock seconds]
exec sh -c "xargs -P \$(nproc) -L 1 sh -c 'bash [file join $::root layout draw.sh] \$0 \$1 [list $build] || true' \
    <[file join $build jobs.txt]" 2>@1
puts "functions.test: drawn in [expr {[clock seconds] - $start}] s"

# the driver's status of one case: OK, or the reason it was refused
proc status {name} {
    set path [file join $::build mag $name.status]
    if {![file readable $path]} {
        return "no status"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

# the sites of a drawn case, from its LEF
proc sites {name} {
    set channel [open [file join $::build lef $name.lef] r]
    set text [read $channel]
    close $channel
    regexp {SIZE\s+([0-9.]+)\s+BY} $text -> width
    return [expr {round($width / 0.48)}]
}

# signoff's drawn checks on the cases, once for every case below
set signoff [run_in_root signoff run $config --only drc,abutment,lvs,pex,lef,original]
set report [file join $::root build signoff functions report.json]
puts [lindex $signoff 1]

# the failing items of a check for one cell, from signoff's report
proc failures {check name} {
    set script {import json,sys
r=json.load(open(sys.argv[1]))
for item in r["checks"][sys.argv[2]]["items"]:
    if item["name"].split("/")[0]==sys.argv[3] and item["status"]!="pass": print(item["name"])}
    exec $::env(PYTHON_EXE) -c $script $::report $check $name
}

foreach name $cases number {1 2 3 4} {
    test functions-$number.1 "$name plans and draws" {
        listed_miss release1:router:$name [status $name] OK
    } OK

    test functions-$number.2 "$name passes signoff's drawn checks" {
        set failed {}
        if {[status $name] eq "OK"} {
            foreach check {drc abutment lvs pex lef original} {
                lappend failed {*}[failures $check $name]
            }
        } else {
            set failed "not drawn"
        }
        listed_miss release1:router:$name $failed {}
    } {}
}

test functions-5.1 {the cases take the sites that their devices and routes need} {
    lmap name $cases {expr {[status $name] eq "OK" ? [sites $name] : "-"}}
} {6 6 9 21}

cleanupTests
