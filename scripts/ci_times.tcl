#!/usr/bin/env tclsh
# Writes the table of run times into README.md, between the lines
# "<!-- times: begin -->" and "<!-- times: end -->", from the run folders of
# one CI run.
#
#   tclsh scripts/ci_times.tcl CHECKOUT COMMIT WALL_S CPU_S
#
# CHECKOUT is the clean clone that ran .ci/run, COMMIT its commit, and
# WALL_S and CPU_S the wall and processor seconds of the whole run, as the
# shell's `time` read them. A run's time is the span between the first and
# the last file written in its folder under build/signoff/CONFIG/spec, so it
# is wall time: close to the run's processor time for the channel
# configuration, which runs at normal priority one run a core, and longer for
# the two others, which run at the lowest priority beside it.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches common files.tcl]
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/ci_times.tcl CHECKOUT COMMIT WALL_S CPU_S"
    exit 2
}
lassign $argv checkout commit wall cpu

# BUDGETS
# Processor minutes that each bench may take in CI, all runs and planted
# faults together; they add up to 150 of CI's 160.
set budgets {
    parix/cal 40 parix/channel 22 parix/model 20 parix/startup 8 parix/loop 6
    parix/sar 5 parix/flow 3 parix/power 1 parix/trim 3 parix/noise 2
    parix/headroom 3 parix/drift 3 parix/thz 1
    parix_blocks/* 24 parix_core/* 9
}

proc budget_of {config bench} {
    global budgets
    foreach {key minutes} $budgets {
        if {[string match $key $config/$bench]} {return $minutes}
    }
    error "no budget for $config/$bench"
}

proc median {values} {
    set values [lsort -real $values]
    set count [llength $values]
    if {$count % 2} {return [lindex $values [expr {$count/2}]]}
    return [expr {([lindex $values [expr {$count/2 - 1}]] + [lindex $values [expr {$count/2}]])/2.0}]
}

set rows {}
set total 0.0
set budget_total 0
foreach config {parix parix_blocks parix_core} {
    set spec [file join $checkout build signoff $config spec]
    if {![file isdirectory $spec]} {error "$spec is missing"}
    set group_seconds 0.0
    set group_runs 0
    foreach bench [lsort [glob -nocomplain -directory $spec -type d *]] {
        set times {}
        foreach run [glob -nocomplain -directory $bench -type d *] {
            set stamps [lmap file [glob -nocomplain -directory $run -type f *] {file mtime $file}]
            if {[llength $stamps] == 0} {error "$run holds no file"}
            lappend times [expr {[tcl::mathfunc::max {*}$stamps] - [tcl::mathfunc::min {*}$stamps]}]
        }
        if {[llength $times] == 0} {continue}
        set name [file tail $bench]
        set sum [tcl::mathop::+ {*}$times]
        set total [expr {$total + $sum}]
        if {$config eq "parix"} {
            set minutes [budget_of $config $name]
            incr budget_total $minutes
            lappend rows "| $name | $config | [llength $times] | [format %.0f [median $times]] s | [format %.1f [expr {$sum/60.0}]] min | $minutes min |"
        } else {
            lappend rows "| $name | $config | [llength $times] | [format %.0f [median $times]] s | [format %.1f [expr {$sum/60.0}]] min | |"
            set group_seconds [expr {$group_seconds + $sum}]
        }
    }
    if {$config ne "parix"} {
        set minutes [budget_of $config any]
        incr budget_total $minutes
        lappend rows "| all of $config | $config | | | [format %.1f [expr {$group_seconds/60.0}]] min | $minutes min |"
    }
}

set lines [list "<!-- times: begin -->" \
    "<!-- Written by scripts/ci_times.tcl from the run folders of the run below; do not edit by hand. -->" \
    "" \
    "The clean-clone CI run of commit $commit took [expr {int($wall)/60}] min [expr {int($wall)%60}] s of wall time and" \
    "[format %.0f [expr {$cpu/60.0}]] processor minutes on 8 cores, against 25 minutes and 160 processor minutes." \
    "Each bench's runs, including the reruns of the planted faults, with the median wall" \
    "time of one run and the sum over its runs ([format %.0f [expr {$total/60.0}]] minutes in all), against the" \
    "processor minutes that it may take ([set budget_total] in all):" \
    "" \
    "| Bench | Configuration | Runs | Median a run | Sum | Budget |" \
    "|---|---|---|---|---|---|" {*}$rows "" "<!-- times: end -->"]

set path [file join $root README.md]
set text [slurp $path]
set begin [string first "<!-- times: begin -->" $text]
set end [string first "<!-- times: end -->" $text]
if {$begin < 0 || $end < $begin} {error "README.md has no times markers"}
set end [expr {$end + [string length "<!-- times: end -->"]}]
spit $path [string replace $text $begin [expr {$end - 1}] [join $lines \n]]
puts "wrote the run times of $commit into README.md"
