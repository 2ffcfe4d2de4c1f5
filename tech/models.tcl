# The kit's transistor models of one process, as lines of an ngspice deck
#
# The section of a process in the kit's combined sky130.lib.spice loads every
# device of the kit, and reading it takes about 5 s of each ngspice session:
# ibt_tie_1's deck, one operating point, took 5.2 s with the section and
# 0.16 s with these lines. The cells hold the kit's FETs alone, so a deck
# takes the section's own parameters and, of its model files, the global and
# the FET ones, each named as the section names it. On the tt decks of
# ibt_inv_1 and ibt_mux2i_1 every printed result stayed the same to the last
# digit (trial runs, not kept); tests/models.test runs one deck both ways.

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval ibt::models {
    # the files of a section that a deck keeps
    variable kept {continuous/parameters_* continuous/models_global.spice continuous/models_fet.spice}
}

# the kit's combined model library
proc ibt::models::library {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's models can't be found"
    }
    file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice
}

# The .param and kept .include lines of one process's section of the kit's
# library, or of the library at path
proc ibt::models::lines {process {path ""}} {
    if {$path eq ""} {
        set path [library]
    }
    set text [ibt::files::read $path "the kit's model library $path is missing or unreadable"]
    lines_of_text $process $text [file dirname $path] $path
}

# The .param and kept .include lines of one process's section of a library's
# text, the includes with absolute paths from the library's folder. A line of
# the section that is neither a comment, a .param nor an .include is refused,
# and so is a section without the FET models or a kept file that is missing.
proc ibt::models::lines_of_text {process text folder path} {
    set inside 0
    set found 0
    set result {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $process} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$first eq ".endl"} {
            set inside 0
            continue
        }
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        switch -- $first {
            .param {
                lappend result [string trim $line]
            }
            .include {
                set file [string trim [lindex $words 1] {"'}]
                if {![matches $file]} {
                    continue
                }
                set full [file join $folder $file]
                if {![file isfile $full]} {
                    error "model file $file of section $process in $path is missing"
                }
                lappend result ".include \"$full\""
            }
            default {
                error "can't read line '[string trim $line]' of section $process in $path"
            }
        }
    }
    if {!$found} {
        error "$path has no section $process"
    }
    if {$inside} {
        error "section $process in $path has no .endl"
    }
    if {![llength [lsearch -all -glob $result "*/continuous/models_fet.spice\""]]} {
        error "section $process in $path includes no FET models"
    }
    return $result
}

# whether a file that a section includes is one a deck keeps
proc ibt::models::matches {file} {
    variable kept
    foreach pattern $kept {
        if {[string match $pattern $file]} {
            return 1
        }
    }
    return 0
}
