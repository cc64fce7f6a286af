# Headroom measure: a netlist without the amplifier must fail
source [file join [file dirname [info script]] .. .. benches measure headroom.tcl]

set netlist {
.subckt parix_fb out inn vss
X0 out inn vss rppd l=7.5u w=1u
.ends
}
if {[catch {subcircuit_devices $netlist parix_amp} message]} {
    puts "Error: $message"
    exit 1
}
puts "devices = [llength [lindex $message 0]]"
