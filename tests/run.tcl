#!/usr/bin/env tclsh
# Known-answer tests of the measurements that the benches make

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests cases.tcl]

# ngspice prints 'name = value' for each measure, or 'plot.name = value' off
# the current plot; a failed one says so
proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(?:\w+\.)*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value]
            && [string is double -strict $value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

# A .tcl case runs a script of the benches in tclsh
proc simulate {deck} {
    global cases
    set program [expr {[file extension $deck] eq ".tcl" ? "tclsh" : "ngspice -b"}]
    set status [catch {exec {*}$program $deck 2>@1} text options]
    set failed [expr {$status != 0 || [regexp -nocase -line {^\s*(error|.*failed!)} $text]}]
    return [list $failed $text]
}

# Cases listed in tests/misses may fail without failing the run
set misses {}
if {[file exists [file join $root tests misses]]} {
    foreach line [split [string trim [exec cat [file join $root tests misses]]] \n] {
        if {[regexp {^\s*(\S+)} $line -> name] && ![string match #* $name]} {lappend misses $name}
    }
}

cd $cases
set failures 0
set listed 0
foreach {deck expected} $known {
    lassign [simulate $deck] failed text
    set values [figures $text]
    set problems {}
    if {$expected eq "fails"} {
        if {!$failed} {lappend problems "ran clean, but a garbled input must fail"}
    } elseif {$failed} {
        lappend problems "ngspice failed: [lindex [split [string trim $text] \n] end]"
    } else {
        foreach {name value tolerance} $expected {
            if {![dict exists $values $name]} {
                lappend problems "$name missing"
            } elseif {abs([dict get $values $name] - $value) > $tolerance} {
                lappend problems "$name = [dict get $values $name], expected $value +- $tolerance"
            }
        }
    }
    if {![llength $problems]} {
        puts "pass $deck"
    } elseif {$deck in $misses} {
        puts "miss $deck (listed in tests/misses): [join $problems {; }]"
        incr listed
    } else {
        puts "FAIL $deck: [join $problems {; }]"
        incr failures
    }
}
puts "[expr {[llength $known] / 2}] cases, $failures failed, $listed listed misses"
exit [expr {$failures > 0}]
