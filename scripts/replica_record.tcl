#!/usr/bin/env tclsh
# Records the channel's responsivity over the fixed mismatch samples at
# overdrive codes 0 and 4, typical corner, and writes doc/replica_record.rst.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches common statistics.tcl]
cd $root

set codes {0 4}
set samples 20
set cores [expr {[info exists env(CORES)] ? $env(CORES) : [exec nproc]}]
set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain -- xschem spice benches signoff layout] ne ""} {append commit " with uncommitted changes"}

proc responsivity {log} {
    if {![file exists $log]} {error "no run log $log"}
    set text [read [set channel [open $log]]]
    close $channel
    if {![regexp -line {^resp_kvw\s*=\s*(\S+)} $text -> value] || ![string is double -strict $value]} {
        error "no responsivity in $log"
    }
    return $value
}

# RUNS
# signoff runs the nominal channel and one run a sample, sample N with seed N.
set table {}
foreach code $codes {
    # temp=27 holds every responsivity row to the typical temperature, so each
    # sample is one run.
    set folder build/replica/code_$code
    set command "signoff sim signoff/parix.toml channel --corner typical --samples $samples --at ov_code=$code --at temp=27 -j $cores --out $folder"
    puts "== $command"
    if {[catch {exec {*}$command 2>@1} text]} {
        error "'$command' failed: [lindex [split [string trim $text] \n] end]"
    }
    set folder $folder/spec/channel
    set runs [glob -nocomplain -directory $folder -type d *]
    set nominal [lsearch -all -inline -not -glob [lmap run $runs {file tail $run}] *_sample_*]
    if {[llength $nominal] != 1} {error "expected one nominal run in $folder, found: $nominal"}
    set values {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        lappend values [responsivity $folder/${nominal}_sample_$sample/run.log]
    }
    dict set table $code nominal [responsivity $folder/$nominal/run.log]
    dict set table $code values $values
}

# RECORD
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set out [open doc/replica_record.rst w]
puts $out "Replica record
==============

The gate bias copies the threshold of a replica built from detector-sized
units, so a pixel's responsivity spreads with the mismatch between the
replica and its own detector. This record runs the whole channel at the
typical corner over the fixed mismatch samples, at overdrive code 0, the
lowest, where a threshold error weighs most, and at code 4 (about 200 mV), the operating
point. Sample N is the kit's mismatch draw with seed N.

Written by \`\`make replica-record\`\` (scripts/replica_record.tcl) on $date at commit $commit,
from \`\`signoff sim signoff/parix.toml channel --corner typical --samples $samples
--at ov_code=CODE --at temp=27\`\`, schematic netlists except the cells with a layout key.

.. list-table::
   :header-rows: 1

   * - Code
     - Nominal (kV/W)
     - Mean (kV/W)
     - Sigma (kV/W)
     - Sigma/mean
     - Lowest (kV/W)
     - Highest (kV/W)"
foreach code $codes {
    lassign [statistics [dict get $table $code values]] mean sigma low high
    puts $out [format "   * - %d\n     - %.1f\n     - %.1f\n     - %.2f\n     - %.1f%%\n     - %.1f\n     - %.1f" \
        $code [dict get $table $code nominal] $mean $sigma [expr {100*$sigma/$mean}] $low $high]
}
puts $out "
.. list-table:: Responsivity of each sample, kV/W
   :header-rows: 1

   * - Sample
     - Code 0
     - Code 4"
for {set sample 1} {$sample <= $samples} {incr sample} {
    puts -nonewline $out "   * - $sample"
    foreach code $codes {
        puts -nonewline $out [format "\n     - %.1f" [lindex [dict get $table $code values] [expr {$sample - 1}]]]
    }
    puts $out ""
}
close $out
puts "doc/replica_record.rst written"
