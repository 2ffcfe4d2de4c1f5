# The report of the fit: each input's g and p beside the catalogue's, as
# Markdown ("Logic effort and gate sizing", page 7)

source [file join [file dirname [file dirname [file normalize [info script]]]] datasheet page.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tech files.tcl]

namespace eval ibt::fit {}

# the textbook g and p (in p_inv) of page 7, where the catalogue has the input's gate
proc ibt::fit::catalogue {cell label} {
    switch -- $cell/$label {
        ibt_inv_1/A - ibt_inv_4/A { return {1 1} }
        ibt_nand2_1/A - ibt_nand2_1/B { return {4/3 2} }
        ibt_mux2i_1/A0 - ibt_mux2i_1/A1 { return {2 4} }
    }
    return {- -}
}

# a share as a percentage with one decimal
proc ibt::fit::percent {share} { format %.1f [expr {$share * 100}] }

# The report of every cell at both corners as Markdown: each input's g and
# p (p in multiples of p_inv) from the mean of its edges beside the
# catalogue's, the residual, and each edge alone; and the inputs whose
# residual passes limit
proc ibt::fit::report {build cells corners limit} {
    variable reference
    set rows {}
    set edge_rows {}
    set over {}
    set values [dict create]
    foreach corner $corners {
        set ref [ibt::files::read [file join $build effort $reference $corner lines.txt] "no fit of $reference at $corner; run it first"]
        set ref [dict get $ref A]
        foreach cell $cells {
            set fits [ibt::files::read [file join $build effort $cell $corner lines.txt] "no fit of $cell at $corner; run it first"]
            dict for {label figures} [efforts $fits $ref] {
                dict set values $cell $label $corner $figures
            }
        }
    }
    dict for {cell labels} $values {
        dict for {label corners_figures} $labels {
            lassign [catalogue $cell $label] g p
            set row [list $cell $label $g $p]
            set edge_row [list $cell $label]
            foreach corner $corners {
                lassign [dict get $corners_figures $corner mean] fg fp residual pinv
                lappend row [format %.2f $fg] [format %.2f [expr {$fp / $pinv}]] [percent $residual]
                if {$residual > $limit} {
                    lappend over "$cell $label at $corner: [percent $residual]%"
                }
                foreach edge {rise fall} {
                    lassign [dict get $corners_figures $corner $edge] eg ep eresidual epinv
                    lappend edge_row [format %.2f $eg] [format %.2f [expr {$ep / $epinv}]] [percent $eresidual]
                }
            }
            lappend rows $row
            lappend edge_rows $edge_row
        }
    }
    return [list $rows $edge_rows $over]
}

# Write BUILD/effort/fit.md from every cell's lines at the corners, and
# print the inputs whose residual passes 5% of their mean delay
proc ibt::fit::write_report {build corners cells} {
    lassign [report $build $cells $corners 0.05] rows edge_rows over
    set header {Cell Input "Catalogue g" "Catalogue p"}
    set edge_header {Cell Input}
    foreach corner $corners {
        lappend header "g $corner" "p $corner" "Residual $corner (%)"
        foreach edge {rise fall} {
            lappend edge_header "g $edge $corner" "p $edge $corner" "Residual (%)"
        }
    }
    set lines [list "<!-- Written by effort/fit.tcl from the runs of make fit; do not edit. -->" \
        "# The fitted g and p" "" \
        "g and p of each input from the mean of its two output edges, p in multiples of p_inv, against tau and p_inv of ibt_inv_1's own fit at the same corner, and the least-squares residual as a share of the input's mean delay." "" \
        [ibt::sheet::table $header $rows] "" "Each edge alone:" "" [ibt::sheet::table $edge_header $edge_rows] ""]
    lappend lines "Inputs whose residual passes 5% of their mean delay: [expr {[llength $over] ? [join $over {; }] : {none}}]."
    ibt::files::write [file join $build effort fit.md] [join $lines \n]\n
    puts "fit: [llength $rows] inputs at [llength $corners] corners, [llength $over] residuals over 5%[expr {[llength $over] ? ": [join $over {; }]" : ""}]"
}
