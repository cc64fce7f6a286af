#!/usr/bin/env tclsh

set root [pwd]
source [file join $root benches measure headroom.tcl]

proc fail {message} {
    puts stderr "headroom: $message"
    exit 1
}

source [file join $root benches common files.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {fail "$name is not set, so the bench must run through signoff"}
}
set folder $env(SIGNOFF_DIR)
set kit_cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set levels {high low}
set targets {high 0.70 low 0.25}

# DEVICES
# xschem names arrayed instances m3[0] and so on, which ngspice cannot take
# in an @ probe, so the bench reads the extracted amplifier.
if {[catch {subcircuit_devices [slurp $env(SIGNOFF_NETLIST)] parix_amp} listing]} {
    fail "$env(SIGNOFF_NETLIST): $listing"
}
lassign $listing devices diodes dummies
set probed [concat $devices $diodes]
foreach device $probed {
    if {[string match {*\[*} [lindex $device 0]]} {
        fail "[lindex $device 0] is an arrayed instance, which ngspice cannot probe; run the bench on the extraction"
    }
}

# DECK
# The channel as the noise and loop benches hold it, with the static code and
# the antenna through 92 ohm, the loop closed at inn. Every device's vsat is
# saved over the sweep of levels.inc and read at the two antenna levels.
set top [file join $folder parix_channel.sp]
spit $top [string map [list {$ROOT} $root] [slurp [file join $root spice parix_channel.sp]]]
set probes {}
foreach device $probed {lappend probes [vsat_probe xafe.xamp $device]}
set deck [list "Parix readout headroom inside the channel" \
    ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" ".include $kit_cells" \
    ".include $top" ".include [file join $root benches common static.inc]" \
    "xafe vdd 0 rf ret out ov0 ov1 ov2 t0 t1 t2 t3 t4 t5 half strobe q inn inn parix_afe" \
    "vantenna antenna ret dc 0" "rantenna antenna rf 92" \
    ".control" "set num_threads=1" "save v(out) [join $probes]" \
    ".include [file join $root benches measure levels.inc]"]
foreach level $levels {
    set index 0
    foreach probe $probes {
        lappend deck "let vsat_$index = $probe" "meas dc vsat_${level}_$index find vsat_$index at=\$&level_$level"
        incr index
    }
}
lappend deck ".endc" ".end"
set path [file join $folder headroom.sp]
spit $path [join $deck \n]\n

# RUN
# ngspice writes its notes to stderr, which would break the lines of figures,
# so the two are kept apart.
set start [clock milliseconds]
set status [catch {exec ngspice -b $path > [file join $folder headroom.log] 2> [file join $folder headroom.err]} message]
set seconds [expr {([clock milliseconds] - $start)/1000.0}]
set text [slurp [file join $folder headroom.log]]
set errors [slurp [file join $folder headroom.err]]
if {$status || [regexp -nocase -line {^\s*(error|.*failed!|.*singular matrix|.*timestep too small|.*no such vector)} "$text\n$errors" line]} {
    fail "ngspice failed on $path: [expr {$status ? $message : $line}]"
}
set outputs [dict create]
foreach level $levels {
    if {![regexp -line "^\\s*level_${level}_mv\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        fail "the sweep found no antenna level for out at [dict get $targets $level] V"
    }
    if {![regexp -line "^\\s*out_${level}_v\\s*=\\s*(\\S+)" $text -> out] || ![string is double -strict $out]
        || abs($out - [dict get $targets $level]) > 0.005} {
        fail "out is not at [dict get $targets $level] V at the antenna level of the sweep"
    }
    dict set outputs $level $out
}
if {[catch {headroom_values $text $probed $levels} values]} {
    fail $values
}

# FIGURES
# The row holds the devices that carry signal or bias current from a gate
# of their own. A diode's drain is its gate, so it stays saturated, and its
# least figure is printed apart.
set count [llength $devices]
set device_values [dict create]
set diode_values [dict create]
dict for {key value} $values {
    lassign [split $key ,] level index
    if {$index < $count} {
        dict set device_values $level,$index $value
    } else {
        dict set diode_values $level,[expr {$index - $count}] $value
    }
}
puts "devices = $count"
puts "diodes = [llength $diodes]"
puts "dummies = [llength $dummies]"
foreach level $levels {puts "out_${level}_v = [format %.4f [dict get $outputs $level]]"}
set worst [least_headroom $device_values $devices $levels]
if {[llength $diodes]} {
    set worst_diode [least_headroom $diode_values $diodes $levels]
}
foreach level $levels {
    lassign [dict get $worst $level] index value
    lassign [lindex $devices $index] name drain gate source bulk model
    puts "headroom_${level}_mv = [format %.2f [expr {1e3*$value}]]"
    puts "least at out [dict get $targets $level] V: $name $model d=$drain g=$gate s=$source"
    if {[llength $diodes]} {
        lassign [dict get $worst_diode $level] index value
        lassign [lindex $diodes $index] name drain gate source bulk model
        puts "diode_${level}_mv = [format %.2f [expr {1e3*$value}]]"
        puts "least diode at out [dict get $targets $level] V: $name $model d=$drain g=$gate s=$source"
    }
}

# GROUPS
# Fingers on the same nets are one schematic device; the extraction may swap
# a finger's drain and source.
set groups [dict create]
set index 0
foreach device $probed {
    lassign $device name drain gate source bulk model
    dict lappend groups [list $model {*}[lsort [list $drain $source]] $gate] $index
    incr index
}
foreach key [lsort [dict keys $groups]] {
    set fields {}
    foreach level $levels {
        set least {}
        foreach index [dict get $groups $key] {
            set value [dict get $values $level,$index]
            if {$least eq "" || $value < $least} {set least $value}
        }
        lappend fields "[dict get $targets $level] V [format %.1f [expr {1e3*$least}]] mV"
    }
    lassign $key model one other gate
    puts "group $model $one/$other gate $gate ([llength [dict get $groups $key]]): [join $fields {, }]"
}
puts "ngspice_s = [format %.1f $seconds]"
