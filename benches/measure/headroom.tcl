# MOS LIST
# Every kit MOS of one subcircuit as {name drain gate source bulk model}, in
# three lists. Devices with drain and source on one net are dummies. Devices
# with the gate on the drain or the source are diodes, since an extraction may
# swap drain and source. Continuation lines are joined first.
proc subcircuit_devices {text cell} {
    set joined {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {![llength $joined]} {error "netlist begins with a continuation line"}
            lset joined end "[lindex $joined end] $rest"
        } else {
            lappend joined $line
        }
    }

    set inside 0
    set found 0
    set closed 0
    set devices {}
    set diodes {}
    set dummies {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words] || [string match {\**} [lindex $words 0]]} continue
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
                if {$found} {error "subcircuit $cell is defined twice"}
                set inside 1
                set found 1
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            set closed 1
            continue
        }
        if {[string match .subckt* [lindex $words 0]]} {error "subcircuit $cell has no .ends"}
        if {![string match x* [lindex $words 0]]} continue
        set model {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            set model $word
        }
        if {$model ni {sg13_lv_nmos sg13_lv_pmos}} continue
        if {[llength [lrange $words 0 5]] < 6 || [lindex $words 5] ne $model} {
            error "MOS line with other than four nets: $line"
        }
        lassign $words name drain gate source bulk
        set device [list $name $drain $gate $source $bulk $model]
        if {$drain eq $source} {
            lappend dummies $device
        } elseif {$gate eq $drain || $gate eq $source} {
            lappend diodes $device
        } else {
            lappend devices $device
        }
    }
    if {!$found} {error "netlist holds no subcircuit $cell"}
    if {$inside || !$closed} {error "subcircuit $cell has no .ends"}
    if {![llength $devices]} {error "subcircuit $cell holds no MOS that carries current"}
    return [list $devices $diodes $dummies]
}

# PROBES
# PSP's operating-point vsat is Vds - Vdsat, positive in saturation for
# either type. The kit wraps the PSP instance as n<model> inside its
# subcircuit.
proc vsat_probe {path device} {
    lassign $device name drain gate source bulk model
    return "@n.$path.$name.n$model\[vsat\]"
}

# RESULTS
# ngspice prints 'vsat_<level>_<index> = value' for each device, in order.
# Every device must have exactly one finite value at every level.
proc headroom_values {text devices levels} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*vsat_([a-z]+)_(\d+)\s*=\s*(\S+)} $line -> level index value]} {
            if {[dict exists $values $level,$index]} {error "vsat_${level}_$index is printed twice"}
            dict set values $level,$index $value
        }
    }
    foreach level $levels {
        for {set index 0} {$index < [llength $devices]} {incr index} {
            if {![dict exists $values $level,$index]} {
                error "no headroom for [lindex $devices $index 0] at out level $level"
            }
            set value [dict get $values $level,$index]
            if {![string is double -strict $value] || $value != $value || abs($value) > 10} {
                error "headroom of [lindex $devices $index 0] at out level $level is not a voltage: $value"
            }
        }
    }
    if {[dict size $values] != [llength $devices]*[llength $levels]} {
        error "[dict size $values] headroom values printed for [llength $devices] devices at [llength $levels] levels"
    }
    return $values
}

# Least headroom at each level, as {index value}
proc least_headroom {values devices levels} {
    set worst [dict create]
    foreach level $levels {
        set least {}
        for {set index 0} {$index < [llength $devices]} {incr index} {
            set value [dict get $values $level,$index]
            if {$least eq "" || $value < [lindex $least 1]} {set least [list $index $value]}
        }
        dict set worst $level $least
    }
    return $worst
}
