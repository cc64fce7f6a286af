#!/usr/bin/env tclsh
# Records the calibration over the fixed mismatch samples from both signs of
# starting offset at every corner, and writes doc/offset_record.rst.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches common files.tcl]
source [file join $root benches common statistics.tcl]
cd $root

set corners {typical slow fast slow_cold fast_hot_low}
set starts {-0.004 0.004}
set samples 20
set cores [expr {[info exists env(CORES)] ? $env(CORES) : [exec nproc]}]

proc figure {log name} {
    if {![file exists $log]} {error "no run log $log"}
    set text [slurp $log]
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no $name in $log"
    }
    return $value
}

# RUNS
# One command a corner and sign, so that each folder holds one nominal run
# and its samples, sample N with seed N.
set table {}
foreach corner $corners {
    foreach start $starts {
        set folder build/offset_record/${corner}_$start
        set command "signoff sim signoff/parix.toml cal --corner $corner --samples $samples --at start_offset=$start -j $cores --out $folder"
        puts "== $command"
        if {[catch {exec {*}$command 2>@1} text]} {
            error "'$command' failed: [lindex [split [string trim $text] \n] end]"
        }
        set folder $folder/spec/cal
        set runs [lmap run [glob -nocomplain -directory $folder -type d *] {file tail $run}]
        set nominal [lsearch -all -inline -not -glob $runs *_sample_*]
        if {[llength $nominal] != 1} {error "expected one nominal run in $folder, found: $nominal"}
        set trimmed {}
        set before {}
        for {set sample 1} {$sample <= $samples} {incr sample} {
            set log $folder/${nominal}_sample_$sample/run.log
            lappend trimmed [figure $log offset_abs_mv]
            lappend before [figure $log offset_pre_mv]
        }
        dict set table $corner $start trimmed $trimmed
        dict set table $corner $start before $before
    }
}

# RECORD
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set commit [exec git -C $root rev-parse --short HEAD]
set out [open doc/offset_record.rst w]
puts $out "Offset record
=============

The search runs once at start-up, so the trimmed offset of every pixel must
hold at the corner where it runs. CI samples mismatch at typical only. This
record runs the calibration bench over the fixed mismatch samples at every
corner, from a starting offset of -4 mV and of +4 mV. Sample N is the kit's
mismatch draw with seed N. The trim quantises the offset to half an LSB
(about 0.20 mV), so about 0.05 mV of the 0.25 mV stretch row is left for the
comparator, the settling and the measurement.

Written by \`\`make offset-record\`\` (scripts/offset_record.tcl) on $date at commit $commit,
from \`\`signoff sim signoff/parix.toml cal --corner CORNER --samples $samples
--at start_offset=START\`\`, with the drawn cells extracted and the others on
their schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst trimmed (mV)
     - Worst sign
     - Mean trimmed (mV)
     - Over 0.25 mV
     - Over 0.5 mV
     - Sigma before trim (mV)
     - Mean before trim (mV)"
set worst_corner ""
set worst_all 0
foreach corner $corners {
    set all {}
    set worst 0
    set worst_start ""
    foreach start $starts {
        foreach value [dict get $table $corner $start trimmed] {
            lappend all $value
            if {$value > $worst} {set worst $value; set worst_start $start}
        }
    }
    if {$worst > $worst_all} {set worst_all $worst; set worst_corner $corner}
    set over_stretch 0
    set over_row 0
    foreach value $all {
        if {$value > 0.25} {incr over_stretch}
        if {$value > 0.5} {incr over_row}
    }
    # The offset before trim leaves the bench's start out, so one sign gives it
    lassign [statistics [dict get $table $corner -0.004 before]] mean_before sigma_before
    lassign [statistics $all] mean_trimmed
    puts $out [format "   * - %s\n     - %.3f\n     - %+g mV\n     - %.3f\n     - %d of %d\n     - %d of %d\n     - %.3f\n     - %.3f" \
        $corner $worst [expr {1e3*$worst_start}] $mean_trimmed $over_stretch [llength $all] $over_row [llength $all] \
        $sigma_before $mean_before]
}
puts $out [format "
The worst trimmed offset over every corner, sample and sign is %.3f mV, at %s." $worst_all $worst_corner]
puts $out "
.. list-table:: Trimmed offset of each sample, mV, from -4 mV / +4 mV
   :header-rows: 1

   * - Sample"
foreach corner $corners {puts $out "     - $corner"}
for {set sample 0} {$sample < $samples} {incr sample} {
    puts -nonewline $out "   * - [expr {$sample + 1}]"
    foreach corner $corners {
        puts -nonewline $out [format "\n     - %.3f / %.3f" \
            [lindex [dict get $table $corner -0.004 trimmed] $sample] [lindex [dict get $table $corner 0.004 trimmed] $sample]]
    }
    puts $out ""
}
close $out
puts "doc/offset_record.rst written"
