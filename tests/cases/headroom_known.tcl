# Headroom measure: a netlist with a known list of devices and a log with known values
source [file join [file dirname [info script]] .. .. benches measure headroom.tcl]

set netlist {
* A cell that is not the amplifier comes first
.subckt other a b
X1 a b 0 0 sg13_lv_nmos w=1u l=1u
.ends
.subckt parix_amp vdd vss ib inp inn out
X0 d1 vcn s3 vss sg13_lv_nmos ad=1p
+ w=20u l=8u
X1 s3 s3 s3 vss sg13_lv_nmos w=10u l=8u
X2 vbn vbn vss vss sg13_lv_nmos w=10u l=8u
X3 tail inn s3 vdd sg13_lv_pmos w=12u l=2u
X4 a b vss rppd l=7.5u w=1u
X5 vdd ib out vdd sg13_lv_pmos w=20u l=4u
C1 out vss 1f
.ends parix_amp
}
lassign [subcircuit_devices $netlist parix_amp] devices diodes dummies
set names {}
foreach device $devices {lappend names [lindex $device 0]}
puts "devices = [llength $devices]"
puts "diodes = [llength $diodes]"
puts "dummies = [llength $dummies]"
puts "listed = [expr {$names eq {x0 x3 x5} && [lindex $diodes 0 0] eq {x2}}]"
puts "probed = [expr {[vsat_probe xafe.xamp [lindex $devices 1]] eq {@n.xafe.xamp.x3.nsg13_lv_pmos[vsat]}}]"

set log {
vsat_high_0         =  1.200000e-01
vsat_high_1 = 5.5e-02
vsat_high_2 = 2.0e-01
vsat_low_0 = 1.1e-01
vsat_low_1 = -2.0e-02
vsat_low_2 = 3.0e-01
}
set values [headroom_values $log $devices {high low}]
set worst [least_headroom $values $devices {high low}]
lassign [dict get $worst high] index value
puts "least_high_mv = [expr {1e3*$value}]"
puts "least_high_index = $index"
lassign [dict get $worst low] index value
puts "least_low_mv = [expr {1e3*$value}]"
puts "least_low_index = $index"
