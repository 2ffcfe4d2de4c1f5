# Reading and writing files

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root tech files.tcl]

set folder [file join $::root build tests files]
file delete -force $folder
file mkdir $folder

test files-1.1 {a file is read whole, last newline included} {
    ibt::files::read [case_file two_lines.txt "first\nsecond\n"]
} "first\nsecond\n"

test files-1.2 {a missing file is refused with the caller's sentence, or with its path} {
    set path [file join $folder nosuch.txt]
    list [error_of {ibt::files::read $path "no load index at $path"}] [error_of {ibt::files::read $path}]
} [list "no load index at [file join $folder nosuch.txt]" "[file join $folder nosuch.txt] is missing or unreadable"]

test files-1.3 {a folder is no readable file} {
    string match "*is missing or unreadable" [error_of {ibt::files::read $folder}]
} 1

test files-2.1 {a written file holds the text as given and leaves no temporary file} {
    set path [file join $folder deep written.txt]
    ibt::files::write $path "one\ntwo"
    list [ibt::files::read $path] [file exists $path.part]
} [list "one\ntwo" 0]

# a check that refuses a text without the word good
proc needs_good {path} {
    if {[string first good [ibt::files::read $path]] < 0} {
        error "$path is not good"
    }
}

test files-2.2 {a check that refuses the temporary file keeps the old file and leaves no temporary one} {
    set path [file join $folder checked.txt]
    ibt::files::write $path "good old text"
    set message [error_of {ibt::files::write $path "bad new text" needs_good}]
    list $message [ibt::files::read $path] [file exists $path.part]
} [list "[file join $folder checked.txt].part is not good" "good old text" 0]

test files-2.3 {a check that passes lets the new text take the old file's place} {
    set path [file join $folder checked.txt]
    ibt::files::write $path "good new text" needs_good
    ibt::files::read $path
} "good new text"

cleanupTests
