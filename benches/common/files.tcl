# Whole-file reads and writes for the Tcl benches and scripts.

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Puts lines in place of the block of a generated file that runs from the
# line "<!-- NAME: begin -->" to the line "<!-- NAME: end -->", both kept.
proc replace_marked {path name lines} {
    set begin_mark "<!-- $name: begin -->"
    set end_mark "<!-- $name: end -->"
    set text [slurp $path]
    set begin [string first $begin_mark $text]
    set end [string first $end_mark $text]
    if {$begin < 0 || $end < $begin} {error "$path has no $name markers"}
    set end [expr {$end + [string length $end_mark] - 1}]
    spit $path [string replace $text $begin $end [join [list $begin_mark {*}$lines $end_mark] \n]]
}
