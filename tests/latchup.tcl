#!/usr/bin/env tclsh
# Latch-up tie distances of the drawn cells, every part of each diffusion
# judged (layout/latchup.drc), and the deck's known answer on a patched copy

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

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
# The cells that make layout draws, one for each layout/parix_*.tcl but the
# driver, parix_core.tcl
set cells {}
foreach path [lsort [glob -directory layout parix_*.tcl]] {
    set cell [file rootname [file tail $path]]
    if {$cell ne "parix_core"} {
        lappend cells $cell
    }
}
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
file mkdir $folder/build/layout/magic
file copy layout $folder/layout
exec patch -p1 -d $folder --batch -i [file join $root tests latchup cascode_tie_missing.patch] 2>@1
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
cd $folder
exec magic -dnull -noconsole -rcfile $magicrc layout/parix_core.tcl < /dev/null > build/layout/magic.log 2>@1
set counts [markers [file join $folder build layout magic parix_amp.gds] parix_amp]
if {[dict get $counts LU.b] > 0 && [dict get $counts LU.a] == 0} {
    puts "pass cascode_tie_missing.patch: [dict get $counts LU.b] LU.b markers, none under LU.a"
} else {
    puts "FAIL cascode_tie_missing.patch: [dict get $counts LU.b] LU.b and [dict get $counts LU.a] LU.a markers"
    incr failures
}
exit [expr {$failures > 0}]
