#!/usr/bin/env tclsh
# Known-answer tests of the flow bench's report reader

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow.tcl]
source [file join $root tests cases.tcl]

# Cases listed in tests/misses may fail without failing the run
set misses {}
if {[file exists [file join $root tests misses]]} {
    foreach line [split [string trim [exec cat [file join $root tests misses]]] \n] {
        if {[regexp {^\s*(\S+)} $line -> name] && ![string match #* $name]} {lappend misses $name}
    }
}

cd [file join $root tests cases]
set failures 0
set listed 0
foreach {folder expected} $flow_known {
    set failed [catch {flow_figures $folder $folder} figures]
    set problems {}
    if {$expected eq "fails"} {
        if {!$failed} {lappend problems "read [join $figures { }], but the reports must be refused"}
    } elseif {$failed} {
        lappend problems "refused: $figures"
    } else {
        foreach {name value tolerance} $expected {
            if {![dict exists $figures $name]} {
                lappend problems "$name missing"
            } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
                lappend problems "$name = [dict get $figures $name], expected $value +- $tolerance"
            }
        }
    }
    if {![llength $problems]} {
        puts "pass $folder"
    } elseif {$folder in $misses} {
        puts "miss $folder (listed in tests/misses): [join $problems {; }]"
        incr listed
    } else {
        puts "FAIL $folder: [join $problems {; }]"
        incr failures
    }
}
puts "[expr {[llength $flow_known] / 2}] cases, $failures failed, $listed listed misses"
exit [expr {$failures > 0}]
