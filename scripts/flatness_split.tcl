#!/usr/bin/env tclsh
# Splits the responsivity at the eight flatness points into the detector's own
# terms, the overdrive, the front end and the readout, each against typical.
#   tclsh scripts/flatness_split.tcl ?-netlists DIR? ?-out DIR? ?-jobs N? ?-channel?

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set netlists ""
set out build/flatness
set channel 0
set jobs 3
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -netlists {set netlists [lindex $argv [incr i]]}
        -out {set out [lindex $argv [incr i]]}
        -channel {set channel 1}
        -jobs {set jobs [lindex $argv [incr i]]}
        default {error "unknown argument [lindex $argv $i]"}
    }
}
file mkdir $out

# CONFIGURATIONS
# Copies under build/, so that the split bench never joins a CI run.
proc copy_config {from to extra} {
    global netlists
    set text [read [set file [open $from]]]
    close $file
    if {$netlists ne ""} {
        regsub -line {^schematic = .*$} $text "schematic = \"$netlists/\{cell\}.spice\"" text
    }
    set file [open $to w]
    puts $file $text$extra
    close $file
}
copy_config signoff/parix_blocks.toml $out/blocks.toml "
\[\[bench\]\]
name = \"split\"
deck = \"benches/blocks/det_split.sp\""
copy_config signoff/parix.toml $out/parix.toml ""

# RUNS
set points {{typical 27} {typical -40} {typical 125} {slow 125} {slow_cold -40} {fast -40} {fast 125} {fast_hot_low 125}}
set groups {{typical {-40,27,125}} {slow,fast_hot_low,fast 125} {slow_cold,fast -40}}

proc run {config bench} {
    global out groups jobs
    set figures {}
    set group 0
    foreach {corners temps} [concat {*}$groups] {
        set command [list signoff sim $config $bench --samples 0 --corner $corners --at temp=$temps -j $jobs --out $out/$bench/[incr group]]
        puts "== [join $command]"
        catch {exec {*}$command 2>@1} text
        foreach line [split $text \n] {
            if {![regexp "^$bench (\\S+) temp=(\\S+): (.*)\$" $line -> corner temp rest]} continue
            set point "$corner [expr {int($temp)}]"
            foreach pair [split $rest ,] {
                if {[regexp {(\w+)=([-0-9.e]+)$} [string trim $pair] -> name value]} {
                    dict set figures $point $name $value
                }
            }
        }
    }
    return $figures
}

set split [run $out/blocks.toml split]
set gbias [run $out/blocks.toml gbias]
set front [run $out/parix.toml front]
if {$channel} {set chan [run $out/parix.toml channel]}

# TERMS
# Each term is a ratio, and each is printed against its typical value.
proc figure {table point name} {
    if {![dict exists $table $point $name]} {error "no $name at $point"}
    return [dict get $table $point $name]
}
proc terms {point} {
    global split gbias front chan channel
    set intrinsic [figure $split $point step_intrinsic_mv]
    set source [figure $split $point step_source_mv]
    set bench [figure $split $point step_mv]
    set vov [figure $gbias $point vov_mv]
    set result [dict create \
        intrinsic $intrinsic \
        drain [expr {$source/$intrinsic}] \
        source [expr {$bench/$source}] \
        ret [expr {[figure $split $point step_ret_mv]/$bench}] \
        overdrive [expr {($vov/200.0)**[figure $split $point ov_exp]}] \
        front [figure $front $point rect_uv]]
    if {$channel} {
        dict set result readout [expr {[figure $chan $point resp_kvw]/[figure $front $point rect_uv]}]
        dict set result channel [figure $chan $point resp_kvw]
    }
    return $result
}

set reference [terms {typical 27}]
set names {intrinsic drain source ret overdrive product front residual}
if {$channel} {lappend names readout channel}
puts [format "%-18s %s" point [join [lmap name $names {format %10s $name}]]]
foreach point $points {
    set values [terms $point]
    set row {}
    set product 1.0
    foreach name {intrinsic drain source ret overdrive} {
        set ratio [expr {[dict get $values $name]/[dict get $reference $name]}]
        set product [expr {$product*$ratio}]
        lappend row $ratio
    }
    set front_ratio [expr {[dict get $values front]/[dict get $reference front]}]
    lappend row $product $front_ratio [expr {$front_ratio/$product}]
    if {$channel} {
        foreach name {readout channel} {
            lappend row [expr {[dict get $values $name]/[dict get $reference $name]}]
        }
    }
    puts [format "%-18s %s" $point [join [lmap ratio $row {format %10.4f $ratio}]]]
}
puts "typical figures: [join [lmap {name value} $reference {format "%s %.5g" $name $value}] {, }]"
