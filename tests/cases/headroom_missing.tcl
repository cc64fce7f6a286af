# Headroom measure: a log that lacks one device's value must fail
source [file join [file dirname [info script]] .. .. benches measure headroom.tcl]

set devices {{x0 d1 vcn s3 vss sg13_lv_nmos} {x3 tail inn s3 vdd sg13_lv_pmos}}
set log {
vsat_high_0 = 1.2e-01
vsat_high_1 = 5.5e-02
vsat_low_0 = 1.1e-01
}
if {[catch {headroom_values $log $devices {high low}} message]} {
    puts "Error: $message"
    exit 1
}
puts "values = [dict size $message]"
