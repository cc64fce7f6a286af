#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model_fit.tcl]

proc main {} {
    global root env
    set folder $env(SIGNOFF_DIR)
    set corner [corner_from_environment]

    # TRANSISTOR CHANNEL
    # It runs beside the fit, as the second of two simulations.
    set deck [channel_deck $folder transistor_channel $corner {}]
    set transistor [start_ngspice $deck]

    # FIT AND MODEL
    set fit [fit_model $folder $corner]
    set model_deck [channel_deck $folder model_channel $corner [model_card $fit $corner]]
    set model_values [finish_ngspice [start_ngspice $model_deck]]
    set transistor_values [finish_ngspice $transistor]

    set model_resp [figure $model_values resp_kvw $model_deck]
    set transistor_resp [figure $transistor_values resp_kvw $deck]
    if {$model_resp <= 0 || $transistor_resp <= 0} {
        error "responsivity is not positive: model $model_resp, transistors $transistor_resp kV/W"
    }

    # FIGURES
    set noise [model_noise $folder $corner $fit]
    set vn [dict get $noise vn_nv]
    puts "resp_err_db = [format %.4f [expr {abs(20*log10($model_resp/$transistor_resp))}]]"
    puts "resp_kvw = [format %.3f $model_resp]"
    puts "transistor_resp_kvw = [format %.3f $transistor_resp]"
    puts "vn_nv = [format %.3f $vn]"
    puts "nep_pw = [format %.4f [nep_pw $vn $model_resp [dict get $noise gain_100k]]]"
    foreach name {threshold slope_factor conductance gate_base gate_step drain_capacitance
                  return_capacitance return_resistance compare_level return_error lsb gain
                  bandwidth offset readout_noise flicker_corner} {
        puts "fit_$name = [format %.6g [dict get $fit $name]]"
    }
    puts "fit_code = [dict get $fit code]"
    foreach {name seconds} [timings] {
        puts "${name}_s = [format %.1f $seconds]"
    }
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "model bench failed: $message"
        exit 1
    }
}
