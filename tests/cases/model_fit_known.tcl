# Model fit: conductance sweeps of a known moderate-inversion channel,
# g = 100 uS * ln(1 + exp((VG - 0.4 - 1.3 Vc)/(1.3 Vt))) at 27 C
source [file join [file dirname [info script]] .. .. benches model_fit.tcl]

set kelvin 300.15
set vt [expr {$boltzmann*$kelvin/1.602176634e-19}]
proc conductance {gate channel} {
    global vt
    return [expr {100e-6*log(1 + exp(($gate - 0.4 - 1.3*$channel)/(1.3*$vt)))}]
}

set gate_rows {}
for {set step 0} {$step <= 200} {incr step} {
    set gate [expr {0.4 + 0.002*$step}]
    lappend gate_rows [list $gate [conductance $gate 0.02]]
}
set channel_rows {}
for {set step 0} {$step <= 40} {incr step} {
    set channel [expr {0.001*$step}]
    lappend channel_rows [list $channel [conductance 0.68 $channel]]
}

set fit [detector_parameters $gate_rows $channel_rows 0.68 0.02 $kelvin]
puts "slope_factor = [dict get $fit slope_factor]"
puts "overdrive = [dict get $fit overdrive]"
puts "conductance_us = [expr {1e6*[dict get $fit g]}]"
