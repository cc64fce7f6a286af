#!/usr/bin/env tclsh
# Writes the table of run times into README.md, between the lines
# "<!-- times: begin -->" and "<!-- times: end -->", from one CI run.
#
#   tclsh scripts/ci_times.tcl CHECKOUT COMMIT WALL_S CPU_S
#
# CHECKOUT is the clean clone that ran .ci/run, COMMIT its commit, and
# WALL_S and CPU_S the wall and processor seconds of the whole run, as the
# shell's `time` read them. Each configuration's processor time is the
# shell's time that `make signoff` wrote to build/check/NAME.time. Within the
# channel configuration, a run's time is the span between the first and the
# last file written in its folder (under spec/, and under faults/ for the
# reruns of the planted faults): wall time, but that configuration runs at
# normal priority one run a core, beside the two others at the lowest, so it
# stands for the run's processor time.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches common files.tcl]
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/ci_times.tcl CHECKOUT COMMIT WALL_S CPU_S"
    exit 2
}
lassign $argv checkout commit wall cpu

# BUDGETS
# Processor minutes that each bench of the channel configuration may take in
# CI, its planted faults' reruns included, and each of the two other
# configurations as a whole. They add up to 157 of CI's 160; the rest is the
# build and the project's own tests, which took under a minute.
set budgets {
    parix/cal 40 parix/channel 30 parix/model 20 parix/startup 2
    parix/startup_slow 7 parix/front 10 parix/loop 5
    parix/sar 4 parix/flow 2 parix/power 1 parix/trim 4 parix/noise 2
    parix/headroom 2 parix/drift 2 parix/thz 1
    parix_blocks 21 parix_core 4
}

proc budget_of {key} {
    global budgets
    if {![dict exists $budgets $key]} {error "no budget for $key"}
    return [dict get $budgets $key]
}

proc median {values} {
    set values [lsort -real $values]
    set count [llength $values]
    if {$count % 2} {return [lindex $values [expr {$count/2}]]}
    return [expr {([lindex $values [expr {$count/2 - 1}]] + [lindex $values [expr {$count/2}]])/2.0}]
}

# Spans of the runs in the bench folders of one spec folder.
proc spans {spec} {
    set found [dict create]
    foreach bench [glob -nocomplain -directory $spec -type d *] {
        foreach run [glob -nocomplain -directory $bench -type d *] {
            set stamps [lmap file [glob -nocomplain -directory $run -type f *] {file mtime $file}]
            if {[llength $stamps] == 0} {error "$run holds no file"}
            dict lappend found [file tail $bench] [expr {[tcl::mathfunc::max {*}$stamps] - [tcl::mathfunc::min {*}$stamps]}]
        }
    }
    return $found
}

proc config_seconds {checkout config} {
    set path [file join $checkout build check $config.time]
    if {![file exists $path]} {error "$path is missing"}
    set fields [string trim [slurp $path]]
    if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 1]]} {error "$path does not hold wall, user and system seconds"}
    lassign $fields real user system
    return [list $real [expr {$user + $system}]]
}

set rows {}
set budget_total 0
set configs_cpu 0.0

# CHANNEL CONFIGURATION
set base [file join $checkout build signoff parix]
if {![file isdirectory $base/spec]} {error "$base/spec is missing"}
set runs [spans $base/spec]
set faulted [dict create]
foreach fault [glob -nocomplain -directory $base/faults -type d *] {
    dict for {bench times} [spans $fault/run/spec] {
        foreach time $times {dict lappend runs $bench $time; dict incr faulted $bench}
    }
}
lassign [config_seconds $checkout parix] real parix_cpu
set configs_cpu [expr {$configs_cpu + $parix_cpu}]
foreach bench [lsort [dict keys $runs]] {
    set times [dict get $runs $bench]
    set minutes [budget_of parix/$bench]
    incr budget_total $minutes
    set count [llength $times]
    if {[dict exists $faulted $bench]} {append count " ([dict get $faulted $bench] for faults)"}
    lappend rows "| $bench | $count | [format %.0f [median $times]] s | [format %.1f [expr {[tcl::mathop::+ {*}$times]/60.0}]] min | $minutes min |"
}
lappend rows "| all of parix | | | [format %.1f [expr {$parix_cpu/60.0}]] min processor, [format %.1f [expr {$real/60.0}]] min wall | |"

# BLOCK AND CORE CONFIGURATIONS
foreach config {parix_blocks parix_core} {
    set spec [file join $checkout build signoff $config spec]
    if {![file isdirectory $spec]} {error "$spec is missing"}
    set count 0
    dict for {bench times} [spans $spec] {incr count [llength $times]}
    lassign [config_seconds $checkout $config] real seconds
    set configs_cpu [expr {$configs_cpu + $seconds}]
    set minutes [budget_of $config]
    incr budget_total $minutes
    lappend rows "| all of $config | $count | | [format %.1f [expr {$seconds/60.0}]] min processor, [format %.1f [expr {$real/60.0}]] min wall | $minutes min |"
}

set lines [list "<!-- Written by scripts/ci_times.tcl from the run below; do not edit by hand. -->" \
    "" \
    "The clean-clone CI run of commit $commit took [expr {int($wall)/60}] min [expr {int($wall)%60}] s of wall time and" \
    "[format %.0f [expr {$cpu/60.0}]] processor minutes on 8 cores, against 25 minutes and 160; the three" \
    "configurations took [format %.0f [expr {$configs_cpu/60.0}]] of those minutes and the build and tests the rest." \
    "For each bench of the channel configuration, its runs (with the reruns of the" \
    "planted faults), the median and the sum of their times; for the two other" \
    "configurations, their processor time as a whole. Budgets are processor minutes" \
    "([set budget_total] in all):" \
    "" \
    "| Bench | Runs | Median a run | Sum | Budget |" \
    "|---|---|---|---|---|" {*}$rows ""]

replace_marked [file join $root README.md] times $lines
puts "wrote the run times of $commit into README.md"
