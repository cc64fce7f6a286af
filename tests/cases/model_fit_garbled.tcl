# Model fit: a gate sweep whose conductance falls with the gate must fail
source [file join [file dirname [info script]] .. .. benches model_fit.tcl]

set gate_rows {}
for {set step 0} {$step <= 200} {incr step} {
    set gate [expr {0.4 + 0.002*$step}]
    lappend gate_rows [list $gate [expr {1e-3/(1 + 10*$gate)}]]
}
set channel_rows {}
for {set step 0} {$step <= 40} {incr step} {
    lappend channel_rows [list [expr {0.001*$step}] [expr {1e-4*exp(-5*0.001*$step)}]]
}

if {[catch {detector_parameters $gate_rows $channel_rows 0.68 0.02 300.15} message]} {
    puts "Error: $message"
    exit 1
}
puts "slope_factor = [dict get $message slope_factor]"
