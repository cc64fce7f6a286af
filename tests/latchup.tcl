#!/usr/bin/env tclsh
# Latch-up tie distances of the drawn cells, every part of each diffusion
# judged (layout/latchup.drc), and the deck's known answer on a patched copy
# that the Makefile's layout target builds
#
#   tclsh tests/latchup.tcl CELL ...   (make latchup-test names the drawn cells)

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![llength $argv]} {
    puts stderr "usage: tclsh tests/latchup.tcl CELL ..."
    exit 2
}
set cells $argv

# The LU.a and LU.b marker counts of a cell; a run that prints either count
# not at all fails
proc markers {gds cell} {
    set text [exec klayout -b -r [file join $::root layout latchup.drc] -rd input=$gds -rd topcell=$cell 2>@1]
    set counts [dict create]
    foreach rule {LU.a LU.b} {
        if {![regexp -line "^[string map {. \\.} $rule] (\\d+)$" $text -> count]} {
            error "the latch-up deck printed no $rule count for $cell:\n$text"
        }
        dict set counts $rule $count
    }
    return $counts
}

set failures 0

# CELLS AS DRAWN
foreach cell $cells {
    set counts [markers [file join build layout $cell.gds] $cell]
    if {[dict get $counts LU.a] == 0 && [dict get $counts LU.b] == 0} {
        puts "pass $cell: no diffusion out of a tie's reach"
    } else {
        puts "FAIL $cell: [dict get $counts LU.a] LU.a and [dict get $counts LU.b] LU.b markers"
        incr failures
    }
}

# KNOWN ANSWER
# The patched copy of parix_amp has no substrate tie over its cascode row,
# so the deck must mark LU.b there and nothing under LU.a.
set folder [file join $root build tests latchup]
file delete -force $folder
file mkdir $folder
file copy layout $folder/layout
exec patch -p1 -d $folder --batch -i [file join $root tests latchup cascode_tie_missing.patch] 2>@1
exec make --no-print-directory -f [file join $root Makefile] -C $folder layout 2>@1
set counts [markers [file join $folder build layout parix_amp.gds] parix_amp]
if {[dict get $counts LU.b] > 0 && [dict get $counts LU.a] == 0} {
    puts "pass cascode_tie_missing.patch: [dict get $counts LU.b] LU.b markers, none under LU.a"
} else {
    puts "FAIL cascode_tie_missing.patch: [dict get $counts LU.b] LU.b and [dict get $counts LU.a] LU.a markers"
    incr failures
}
exit [expr {$failures > 0}]
