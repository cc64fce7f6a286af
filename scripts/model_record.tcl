#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root benches model_fit.tcl]

set records $argv
if {![llength $records] || [llength [lmap record $records {if {$record ni {code power nep}} {set record} else continue}]]} {
    puts stderr "usage: tclsh scripts/model_record.tcl code|power|nep ..."
    exit 2
}
set folder [file join $root build model_record]
file delete -force $folder
file mkdir $folder

# BASE RUN
# The model bench at typical leaves the corner's header, the cells as signoff
# gives them (drawn cells extracted) and its start-up file, which the model
# runs below reuse at other temperatures.
proc signoff_sim {arguments out} {
    set command [list signoff sim signoff/parix.toml {*}$arguments --out $out]
    puts "== $command"
    if {[catch {exec {*}$command 2>@1} text]} {
        error "'$command' failed: [lindex [split [string trim $text] \n] end]"
    }
    return $text
}

proc run_value {out bench name} {
    set runs [glob -nocomplain -directory $out/spec/$bench -type d *]
    if {[llength $runs] != 1} {error "expected one run in $out/spec/$bench, found [llength $runs]"}
    # A deck's run writes run.log, and a command bench's run command.log
    set log [lindex $runs 0]/run.log
    if {![file exists $log]} {set log [lindex $runs 0]/command.log}
    set values [figures [slurp $log]]
    return [figure $values $name $log]
}

set base [file join $folder base]
signoff_sim {model --corner typical} $base
set base_run [lindex [glob -directory $base/spec/model -type d *] 0]
set env(SPICE_USERINIT_DIR) [file join $base spice]
if {![file exists $env(SPICE_USERINIT_DIR)/.spiceinit]} {error "no start-up file in $base/spice"}

proc corner_at {temp overrides} {
    global base_run folder
    set header [file join $folder header_$temp.spice]
    set text [slurp $base_run/header.spice]
    if {![regsub -line {^\.temp .*$} $text ".temp $temp" text]} {error "the header has no .temp line"}
    spit $header $text
    return [dict create name typical header $header netlist $base_run/cells.spice \
        vdd 1.2 temp $temp overrides $overrides]
}

proc model_resp {name corner fit} {
    global folder
    set deck [channel_deck $folder $name $corner [model_card $fit $corner]]
    return [figure [finish_ngspice [start_ngspice $deck]] resp_kvw $deck]
}

# Transistor checks run two at a time, each through signoff on its own folder.
proc transistor_checks {checks} {
    global folder
    set results {}
    foreach {first second} $checks {
        set jobs {}
        foreach check [list $first $second] {
            if {$check eq ""} continue
            lassign $check label arguments
            set out [file join $folder check_$label]
            set command [list signoff sim signoff/parix.toml {*}$arguments --out $out]
            puts "== $command"
            lappend jobs $label $out [lindex $arguments 0] [open [list | {*}$command 2>@1] r]
        }
        foreach {label out bench pipe} $jobs {
            read $pipe
            if {[catch {close $pipe} message]} {error "transistor check $label failed: $message"}
            dict set results $label [run_value $out $bench resp_kvw]
        }
    }
    return $results
}

set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
proc table_header {out title columns} {
    puts $out ".. list-table:: $title\n   :header-rows: 1\n"
    table_row $out $columns
}
# Prose is written indented like the code around it, and leaves it flush left
proc prose {out text} {
    puts $out [regsub -all -line {^    } $text {}]
}
proc table_row {out cells} {
    puts $out "   * - [lindex $cells 0]"
    foreach cell [lrange $cells 1 end] {puts $out "     - $cell"}
}
proc error_db {model transistor} {
    return [format %.2f [expr {20*log10($model/$transistor)}]]
}

foreach record $records {
    set folder [file join $root build model_record $record]
    file mkdir $folder
    switch $record {
        code {
            # RESPONSIVITY AGAINST CODE AND TEMPERATURE
            set temps {-40 27 125}
            set table {}
            foreach temp $temps {
                set corner [corner_at $temp {}]
                set fit [fit_model $folder $corner]
                for {set code 0} {$code < 8} {incr code} {
                    set run_corner [dict replace $corner overrides [list ov_code $code]]
                    dict set table $temp $code [model_resp model_${temp}_$code $run_corner $fit]
                }
            }
            set checks {{code0_27 {channel --corner typical --at ov_code=0 --at temp=27}}
                        {code7_m40 {channel --corner typical --at ov_code=7 --at temp=-40}}
                        {code4_125 {channel --corner typical --at ov_code=4 --at temp=125}}}
            set results [transistor_checks $checks]
            set points {code0_27 {0 27} code7_m40 {7 -40} code4_125 {4 125}}

            set out [open doc/model_code_record.rst w]
            prose $out "Model responsivity against overdrive code and temperature
    ========================================================

    The Verilog-A channel is fitted to the typical corner's blocks at each
    temperature and run on the channel testbench at -30 dBm available power,
    one run a code. The overdrive is 40 mV times (code + 1) above the replica
    threshold, so the responsivity falls with the code as the channel leaves
    moderate inversion.

    Written by \`\`make model-code-record\`\` (scripts/model_record.tcl) on $date.
    The fits read the header and cells of \`\`signoff sim signoff/parix.toml model
    --corner typical\`\`, with parix_amp, parix_fb and parix_dac extracted and the
    other cells from their schematics.
    "
            table_header $out "Responsivity of the model" {Code {Temperature (C)} {Responsivity (kV/W)}}
            foreach temp $temps {
                for {set code 0} {$code < 8} {incr code} {
                    table_row $out [list $code $temp [format %.1f [dict get $table $temp $code]]]
                }
            }
            prose $out "\nThree points are checked against the transistor channel
    (\`\`signoff sim signoff/parix.toml channel --corner typical --at ov_code=CODE --at temp=T\`\`).\n"
            table_header $out "Transistor checks" {Code {Temperature (C)} {Model (kV/W)} {Transistors (kV/W)} {Difference (dB)}}
            foreach {label point} $points {
                lassign $point code temp
                set model [dict get $table $temp $code]
                set transistor [dict get $results $label]
                table_row $out [list $code $temp [format %.1f $model] [format %.1f $transistor] [error_db $model $transistor]]
            }
            close $out
        }
        power {
            # RESPONSIVITY AGAINST AVAILABLE POWER
            set levels {-50 -45 -40 -35 -30 -27 -25 -23 -21 -20 -19 -17 -15}
            set corner [corner_at 27 {}]
            set fit [fit_model $folder $corner]
            set table {}
            foreach level $levels {
                set power [format %.6g [expr {10**(($level - 30)/10.0)}]]
                set run_corner [dict replace $corner overrides [list pavail $power]]
                set resp [model_resp model_power_[string map {- m} $level] $run_corner $fit]
                dict set table $level [list $resp [expr {$resp*1e3*$power*1e3}]]
            }
            set checks {}
            foreach level {-40 -25 -20} {
                set power [format %.6g [expr {10**(($level - 30)/10.0)}]]
                lappend checks [list power_[string map {- m} $level] \
                    [list channel --corner typical --at pavail=$power --at temp=27]]
            }
            set results [transistor_checks $checks]

            set out [open doc/model_power_record.rst w]
            prose $out "Model responsivity against available power
    ==========================================

    The Verilog-A channel is fitted to the typical corner's blocks and run on the
    channel testbench at overdrive code 4, with the available power of the keyed
    carrier swept. The output rests near vcmp and steps down with the rectified
    signal, so the responsivity stays flat until the step reaches the lower
    output swing, where it compresses.

    Written by \`\`make model-power-record\`\` (scripts/model_record.tcl) on $date.
    The fit reads the header and cells of \`\`signoff sim signoff/parix.toml model
    --corner typical\`\`, with parix_amp, parix_fb and parix_dac extracted and the
    other cells from their schematics.
    "
            table_header $out "Responsivity of the model" {{Available power (dBm)} {Responsivity (kV/W)} {Output step (mV)}}
            foreach level $levels {
                lassign [dict get $table $level] resp step
                table_row $out [list $level [format %.1f $resp] [format %.1f $step]]
            }
            prose $out "\nThree points are checked against the transistor channel
    (\`\`signoff sim signoff/parix.toml channel --corner typical --at pavail=WATTS --at temp=27\`\`).\n"
            table_header $out "Transistor checks" {{Available power (dBm)} {Model (kV/W)} {Transistors (kV/W)} {Difference (dB)}}
            foreach level {-40 -25 -20} {
                set model [lindex [dict get $table $level] 0]
                set transistor [dict get $results power_[string map {- m} $level]]
                table_row $out [list $level [format %.1f $model] [format %.1f $transistor] [error_db $model $transistor]]
            }
            close $out
        }
        nep {
            # NOISE-EQUIVALENT POWER
            set corner [corner_at 27 {}]
            set fit [fit_model $folder $corner]
            set resp [model_resp model_nep $corner $fit]
            set card [model_card [dict replace $fit code 32] $corner]
            set deck [list "Parix model noise spectrum at the antenna" ".temp 27" ".param vdd=1.2 ov_code=4" \
                {*}$card "vdd vdd 0 {vdd}" \
                "xchannel vdd 0 rf ret out ov0 ov1 ov2 clk rst_n cal done parix_channel" \
                "cload out 0 1p" "vantenna antenna ret dc 0 ac 1" "rantenna antenna rf 92" \
                ".control" "set num_threads=1" "noise v(out) vantenna dec 4 1k 10meg" "setplot previous" \
                "wrdata [file join $folder spectrum.txt] inoise_spectrum onoise_spectrum" ".endc" ".end"]
            set path [file join $folder model_spectrum.sp]
            spit $path [join $deck \n]
            finish_ngspice [start_ngspice $path]
            set rows {}
            foreach line [split [string trim [slurp [file join $folder spectrum.txt]]] \n] {
                lassign $line frequency input - output
                lappend rows [list $frequency $input $output]
            }
            if {[llength $rows] < 10} {error "the model's noise spectrum holds [llength $rows] points"}

            # transistor noise from the fit's own run, transistor responsivity from the base run
            set transistor_resp [run_value $base model transistor_resp_kvw]
            set transistor_nep [expr {[dict get $fit noise_100k]*1e9*[dict get $fit gain_100k]/$transistor_resp}]
            set model_100k {}
            foreach row $rows {
                lassign $row frequency input output
                if {abs($frequency/100e3 - 1) < 1e-6} {set model_100k $row}
            }
            if {$model_100k eq ""} {error "the spectrum has no point at 100 kHz"}
            set model_nep [expr {[lindex $model_100k 2]*1e9/$resp}]

            set out [open doc/model_nep_record.rst w]
            prose $out "Model noise-equivalent power
    ============================

    The noise-equivalent power is the model's output noise density over its
    responsivity at -30 dBm, code 4, typical corner. The input noise is referred
    to the antenna through the 92 ohm source. The readout's white and 1/f noise
    are fitted to the transistor channel at 10 and 100 kHz, and the antenna and
    detector channel add their thermal noise in the model itself. Above the
    readout's pole the output noise falls, so the noise-equivalent power is only
    meaningful within the readout's bandwidth.

    Written by \`\`make model-nep-record\`\` (scripts/model_record.tcl) on $date.
    The fit reads the header and cells of \`\`signoff sim signoff/parix.toml model
    --corner typical\`\`, with parix_amp, parix_fb and parix_dac extracted and the
    other cells from their schematics. The model's responsivity is
    [format %.1f $resp] kV/W.
    "
            table_header $out "Noise of the model" {{Frequency (Hz)} {Input noise (nV/rtHz)} {NEP (pW/rtHz)}}
            foreach row $rows {
                lassign $row frequency input output
                table_row $out [list [format %.4g $frequency] [format %.2f [expr {$input*1e9}]] \
                    [format %.2f [expr {$output*1e9/$resp}]]]
            }
            prose $out "\nThree points are checked against the transistor channel: the input noise at
    1 kHz and 1 MHz from the fit's own noise run of the channel's analog part
    (code held at mid-scale, as in the noise testbench), and the noise-equivalent
    power at 100 kHz from that noise and the transistor channel's responsivity in
    the model testbench's own run. The 10 and 100 kHz points are the fit's own, so they
    are not checks.\n"
            table_header $out "Transistor checks" {Point Model Transistors {Difference (%)}}
            foreach {label frequency key} {{Input noise at 1 kHz (nV/rtHz)} 1e3 noise_1k {Input noise at 1 MHz (nV/rtHz)} 1e6 noise_1meg} {
                foreach row $rows {
                    lassign $row f input output
                    if {abs($f/$frequency - 1) < 1e-6} {set model [expr {$input*1e9}]}
                }
                set transistor [expr {[dict get $fit $key]*1e9}]
                table_row $out [list $label [format %.2f $model] [format %.2f $transistor] \
                    [format %.1f [expr {100*($model/$transistor - 1)}]]]
            }
            table_row $out [list "NEP at 100 kHz (pW/rtHz)" [format %.2f $model_nep] [format %.2f $transistor_nep] \
                [format %.1f [expr {100*($model_nep/$transistor_nep - 1)}]]]
            close $out
        }
    }
    puts "doc/model_${record}_record.rst written"
}
foreach {name seconds} [timings] {puts "$name: [format %.1f $seconds] s"}
