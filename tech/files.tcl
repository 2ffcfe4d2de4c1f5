# Reading and writing files

namespace eval ibt::files {}

# The whole text of a file. A file that is missing or unreadable is refused
# with the caller's sentence, or with one that names the path.
proc ibt::files::read {path {refusal ""}} {
    if {![file isfile $path] || ![file readable $path]} {
        if {$refusal eq ""} {
            set refusal "$path is missing or unreadable"
        }
        error $refusal
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# Write a file through a temporary name, so that a run that fails leaves no
# half-written file under the real one. The check, where one is given, is a
# command that is called with the temporary path before the rename, and a
# refusal from it leaves no file at all.
proc ibt::files::write {path text {check ""}} {
    file mkdir [file dirname $path]
    set part $path.part
    set channel [open $part w]
    puts -nonewline $channel $text
    close $channel
    if {$check ne "" && [catch {{*}$check $part} message]} {
        file delete $part
        error $message
    }
    file rename -force $part $path
}
