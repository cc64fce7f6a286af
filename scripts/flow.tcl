#!/usr/bin/env tclsh

# READING THE REPORTS
# 6_corners.rpt holds one line for each corner and side, "slow max 12.3456"
# in ns, and the route step's metrics hold the violations that the detailed
# router left. A figure that is missing or read twice is an error.
proc corner_slacks {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\w+)\s+(max|min)\s+(\S+)\s*$} $line -> corner side value]
            || ![string is double -strict $value]} {
            error "unreadable line in the corner report: $line"
        }
        if {[dict exists $found $corner $side]} {
            error "the corner report gives $corner $side twice"
        }
        dict set found $corner $side $value
    }
    return $found
}

proc route_violations {text} {
    set matches [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([-+0-9.eE]+)} $text]
    if {[llength $matches] != 2} {
        error "the route metrics give [expr {[llength $matches] / 2}] counts of violations, not one"
    }
    set count [lindex $matches 1]
    if {![string is integer -strict $count] || $count < 0} {
        error "the route metrics give $count violations"
    }
    return $count
}

proc read_file {path} {
    if {![file exists $path]} {error "$path is missing"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc flow_figures {reports logs} {
    set slacks [corner_slacks [read_file [file join $reports 6_corners.rpt]]]
    set figures {}
    foreach corner {slow fast} {
        foreach {name side} {setup max hold min} {
            if {![dict exists $slacks $corner $side]} {
                error "the corner report has no $side slack at $corner"
            }
            lappend figures ${name}_slack_${corner}_ns [dict get $slacks $corner $side]
        }
    }
    lappend figures route_violations [route_violations [read_file [file join $logs 5_2_route.json]]]
    return $figures
}

# RUNNING THE FLOW
# The whole flow runs afresh in the folder given, and its log stays there.
proc run_flow {work} {
    global env
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
        error "FLOW_HOME must name the OpenROAD flow"
    }
    if {[llength [glob -nocomplain -directory $work *]] && ![file exists [file join $work flow.log]]} {
        error "$work holds no earlier flow run, so it is left as it is"
    }
    file delete -force $work
    file mkdir $work
    set work [file normalize $work]

    set start [clock seconds]
    if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
                     WORK_HOME=$work NUM_CORES=2 finish >& [file join $work flow.log]}]} {
        error "the flow failed; see [file join $work flow.log]"
    }
    set seconds [expr {[clock seconds] - $start}]

    set base [list ihp-sg13g2 parix_sar base]
    set figures [flow_figures [file join $work reports {*}$base] [file join $work logs {*}$base]]
    puts stderr "the flow took $seconds s"
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/flow.tcl FOLDER"
        exit 2
    }
    if {[catch {run_flow [lindex $argv 0]} figures]} {
        puts stderr "Error: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
