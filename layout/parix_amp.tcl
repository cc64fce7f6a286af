# SIZES
# Fingers and lengths as in xschem/parix_amp.sch. Every MOS finger is
# finger_width wide unless its entry gives w.

set finger_width 20
set source_unit {l 4 fingers 2}          ;# MD MBN MBC MBF MT[*] M7[*]
set tail_units 18
set load_units 14
set pair {w 15 l 2 fingers 16}         ;# M1 and M2 each
set top_mirror {w 15 l 4 fingers 4}      ;# M9 and M10 each
set top_cascode {l 1 fingers 8}          ;# M12
set bottom_cascode {l 8 fingers 8}       ;# M3C and M4C each
set sink_unit {w 15 l 8 fingers 4}       ;# MNBN M3[*] M4[*]
set sink_units 10                        ;# M3 and M4 each
set output {w 10.25 l 2 fingers 16}     ;# M6
set follower {w 10 l 2.5 fingers 1}      ;# MF
set follower_sink {w 10 l 0.8 fingers 4} ;# MNBF and MFS each
set bottom_replica {w 12 l 2 fingers 1}  ;# MNBC
set resistor {w 1 l 7.5}                 ;# RC RZ unit
set rc_units 7
set cc_side 27

# Unit arrays
set source_rows 2
set source_columns 18
set sink_rows 3
set sink_columns 7
set pair_dummies 1                       ;# fingers at each end of a pair row

# GENERATOR FEATURES
# The lower edge of a kit MOS cell is its gate poly's, and a PMOS cell has
# well left of its diffusion.

set well_margin 0.31
set cell_to_diffusion 0.37
set finger_space 0.38                    ;# contacted diffusion between gates
set end_diffusion 0.34                   ;# diffusion beyond the outer gates
set pad_offset 0.22                      ;# gate pad centre beyond the diffusion

set resistor_pitch 1.48
set resistor_pad_x 0.5
set resistor_pads {bottom 0.19 top 8.17}

# ROW GEOMETRY
# A row has a tap strip at its base, gate buses under and over its diffusion
# and a metal3 track for each of its nets over the diffusion.

set tap_width 0.3
set diffusion_base 1.6
set diffusion_top 1.4                    ;# diffusion under the next row's base
set bus_offset 0.775                     ;# gate buses beyond the diffusion
set segment_gap 0.6
set track_margin 0.7
set column_pitch 1.0
set region_gap 1.0                       ;# between the NMOS rows' top tie and the well

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc diffusion_width {l fingers} {
    variable finger_space
    return [expr {$fingers * ($l + $finger_space) + 0.3}]
}

# The metals between the ends of a stack get pads of minimum area
proc via_stack {x y from to} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set cuts {via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        set lower [lindex $metals [expr {$level - 1}]]
        via $lower [lindex $metals $level] [lindex $cuts [expr {$level - 1}]] $x $y
        if {$level > $from} {
            paint_box $lower [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
        }
    }
}

# SEGMENTS
# A segment is one generated MOS, given by the nets of its strips from left
# to right and by the gate net of each finger.

proc segment {type l strips gates {w ""}} {
    variable finger_width
    if {$w eq ""} {
        set w $finger_width
    }
    if {[llength $strips] != [llength $gates] + 1} {
        error "a segment of [llength $gates] fingers has [llength $strips] strips"
    }
    return [dict create type $type l $l w $w strips $strips gates $gates]
}

# Units that share a rail: rail drain rail drain ... rail, with a shorted
# dummy finger at each end. A unit whose drain is the rail is a dummy.
proc rail_segment {type l rail gate drains fingers {w ""}} {
    if {$fingers % 2} {
        error "a unit on a rail needs an even number of fingers, not $fingers"
    }
    set strips [list $rail $rail]
    set gates [list $rail]
    foreach drain $drains {
        set unit_gate [expr {$drain eq $rail ? $rail : $gate}]
        for {set finger 0} {$finger < $fingers} {incr finger 2} {
            lappend strips $drain $rail
            lappend gates $unit_gate $unit_gate
        }
    }
    lappend strips $rail
    lappend gates $rail
    return [segment $type $l $strips $gates $w]
}

# Fingers from source to drain and back
proc run_segment {type l source drain gate fingers {w ""}} {
    set strips [list $source]
    set gates {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lappend strips [expr {$finger % 2 ? $source : $drain}]
        lappend gates $gate
    }
    return [segment $type $l $strips $gates $w]
}

proc dummy_segment {type l rail fingers {w ""}} {
    return [segment $type $l [lrepeat [expr {$fingers + 1}] $rail] [lrepeat $fingers $rail] $w]
}

# ABBA order of count units of each of two kinds
proc interleave {count} {
    if {$count % 2} {
        error "ABBA interleaving needs an even count, not $count"
    }
    set order {}
    for {set index 0} {$index < $count} {incr index 2} {
        lappend order A B B A
    }
    return $order
}

# Runs of one kind in an order, as {kind length} pairs
proc runs {order} {
    set result {}
    foreach kind $order {
        if {[llength $result] && [lindex $result end 0] eq $kind} {
            lset result end 1 [expr {[lindex $result end 1] + 1}]
        } else {
            lappend result [list $kind 1]
        }
    }
    return $result
}

# ROWS

namespace eval state {
    variable rows [dict create]
    variable tracks [dict create]
    variable buses [dict create]
    variable tap_stubs {}
    variable taps {}
    variable drops [dict create]
    variable columns {}
    variable keepouts {}
}

proc reach {table key y x} {
    upvar $table pieces
    if {[dict exists $pieces $key]} {
        lassign [dict get $pieces $key] y low high
        dict set pieces $key [list $y [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set pieces $key [list $y $x $x]
    }
}

# Places the segments of a row from x = 0, as high as its widest segment, and
# returns its right end. tracks names the row's metal3 tracks from the bottom
# up. The gates of the rail go to the tap strip, those of the nets in bottom
# to the lower bus, and all others to the upper bus.
proc draw_row {name type base segments tracks {bottom {}}} {
    foreach setting {well_margin cell_to_diffusion finger_space end_diffusion pad_offset
                     tap_width diffusion_base bus_offset segment_gap track_margin} {
        variable $setting
    }
    set rail [expr {$type eq "p" ? "vdd" : "vss"}]
    set generator [expr {$type eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set offset [expr {$type eq "p" ? $well_margin : 0}]
    set height 0
    foreach item $segments {
        set height [expr {max($height, [dict get $item w])}]
    }
    set low [expr {$base + $diffusion_base}]
    set high [expr {$low + $height}]

    set count [llength $tracks]
    set pitch [expr {$count > 1 ? ($height - 2 * $track_margin) / ($count - 1) : 0}]
    set heights [dict create]
    foreach net $tracks index [lsearch -all $tracks *] {
        dict set heights $net [snap [expr {$low + $track_margin + $index * $pitch}]]
    }

    set x 0.0
    foreach item $segments {
        set l [dict get $item l]
        set w [dict get $item w]
        set gates [dict get $item gates]
        set cell [device $generator w $w l $l nf [llength $gates]]
        place $cell [expr {$x - $offset}] [expr {$low - $cell_to_diffusion}]

        # strips
        set index 0
        foreach net [dict get $item strips] {
            set strip_x [snap [expr {$x + 0.15 + $index * ($l + $finger_space)}]]
            if {![dict exists $heights $net]} {
                error "row $name has no track for $net"
            }
            set y [dict get $heights $net]
            if {$y > $low + $w - 0.2} {
                error "the $net track of row $name is above the strips of a $w um segment"
            }
            via2 $strip_x $y
            reach state::tracks [list $name $net] $y $strip_x
            incr index
        }

        # gates
        set index 0
        foreach net $gates {
            set gate_x [snap [expr {$x + $end_diffusion + $l / 2.0 + $index * ($l + $finger_space)}]]
            if {$net eq $rail} {
                set tap_y [expr {$base + $tap_width / 2.0}]
                wire metal2 0.3 $gate_x [expr {$low - $pad_offset}] $gate_x $tap_y
                via1 $gate_x $tap_y
                lappend state::tap_stubs [list $name $gate_x]
            } elseif {$net in $bottom} {
                set bus [expr {$low - $bus_offset}]
                wire metal2 0.3 $gate_x [expr {$low - $pad_offset}] $gate_x $bus
                reach state::buses [list $name bottom $net] $bus $gate_x
            } else {
                set bus [expr {$high + $bus_offset}]
                wire metal2 0.3 $gate_x [expr {$low + $w + $pad_offset}] $gate_x $bus
                reach state::buses [list $name top $net] $bus $gate_x
            }
            incr index
        }
        set x [expr {$x + [diffusion_width $l [llength $gates]] + $segment_gap}]
    }
    set right [expr {$x - $segment_gap}]
    dict set state::rows $name [dict create type $type base $base low $low high $high right $right heights $heights]
    return $right
}

proc next_base {row} {
    variable diffusion_top
    return [expr {[row_value $row high] + $diffusion_top}]
}

proc row_value {row key} {
    return [dict get $state::rows $row $key]
}

proc track_height {row net} {
    return [dict get $state::rows $row heights $net]
}

# A row's tie strip at its base, or at the given height
proc tap_row {row x1 x2 {base ""}} {
    variable tap_width
    if {$base eq ""} {
        set base [row_value $row base]
    }
    set p [expr {[row_value $row type] eq "p"}]
    tap_strip [expr {$p ? "ntap" : "ptap"}] $x1 $base $x2 [expr {$base + $tap_width}]
    lappend state::taps [list $row [expr {$base + $tap_width / 2.0}] [expr {$p ? "vdd" : "vss"}]]
}

# RESISTORS
# Strings of rppd units in one line, each snaking between the units' top and
# bottom pads on metal1. The ends of a string reach their tracks on metal2
# stubs, and a dummy at each end is tied to vss over its whole length.

proc draw_resistors {row x strings} {
    foreach setting {resistor resistor_pitch resistor_pad_x resistor_pads} { variable $setting }
    set unit [device rppd w [dict get $resistor w] l [dict get $resistor l] bar 0 guard 0]
    set y [expr {[row_value $row low] + 0.8}]
    set bottom [expr {$y + [dict get $resistor_pads bottom]}]
    set top [expr {$y + [dict get $resistor_pads top]}]

    set units [list dummy]
    foreach {start end count} $strings {
        for {set step 0} {$step < $count} {incr step} {
            lappend units [list $start $end $count $step]
        }
    }
    lappend units dummy

    set index 0
    foreach item $units {
        set unit_x [expr {$x + $index * $resistor_pitch}]
        place $unit $unit_x $y
        set pad_x [snap [expr {$unit_x + $resistor_pad_x}]]
        if {$item eq "dummy"} {
            resistor_end $row vss $pad_x $top
        } else {
            lassign $item start end count step
            set entry [expr {$step % 2 ? $bottom : $top}]
            set exit [expr {$step % 2 ? $top : $bottom}]
            if {$step == 0} {
                resistor_end $row $start $pad_x $entry
            }
            if {$step == $count - 1} {
                resistor_end $row $end $pad_x $exit
            } else {
                wire metal1 0.29 $pad_x $exit [expr {$pad_x + $resistor_pitch}] $exit
            }
        }
        incr index
    }
    return [expr {$x + [llength $units] * $resistor_pitch}]
}

proc resistor_end {row net x y} {
    set track [track_height $row $net]
    wire metal2 0.3 $x $y $x $track
    via2 $x $track
    reach state::tracks [list $row $net] $track $x
}

# UNIT ARRAYS
# Common centroid: singles take the centre cells, and every other cell of the
# lower half takes a unit of a pair whose other unit takes the cell's mirror
# through the centre. Pairs are dealt in turn to the group furthest behind
# its share.

proc deal {rows columns singles pairs} {
    set role [dict create]
    set centre_row [expr {($rows - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]

    # centre cells, nearest first, rows counting three times a column
    set cells {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend cells [list [expr {hypot(($row - $centre_row) * 3.0, $column - $centre_column)}] $row $column]
        }
    }
    set cells [lsort -real -index 0 $cells]
    foreach name $singles cell [lrange $cells 0 [expr {[llength $singles] - 1}]] {
        dict set role [lrange $cell 1 2] $name
    }

    set pair_count [tcl::mathop::+ {*}[dict values $pairs]]
    set dealt [dict create]
    set step 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set cell [list $row $column]
            set mirror [list [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]
            if {[dict exists $role $cell] || [dict exists $role $mirror]
                || $row * $columns + $column > [lindex $mirror 0] * $columns + [lindex $mirror 1]} {
                continue
            }
            incr step
            set best {}
            set best_lag -1e9
            foreach {group count} $pairs {
                set given [expr {[dict exists $dealt $group] ? [dict get $dealt $group] : 0}]
                set lag [expr {$step * $count / double($pair_count) - $given}]
                if {$given < $count && $lag > $best_lag} {
                    set best $group
                    set best_lag $lag
                }
            }
            if {$best eq ""} {
                error "the $rows by $columns array has more cells than units"
            }
            dict incr dealt $best
            dict set role $cell $best
            dict set role $mirror $best
        }
    }
    foreach {group count} $pairs {
        if {![dict exists $dealt $group] || [dict get $dealt $group] != $count} {
            error "the $rows by $columns array has room for fewer than $count pairs of $group"
        }
    }
    if {[dict size $role] != $rows * $columns} {
        error "the singles of the $rows by $columns array are not symmetric about its centre"
    }
    return $role
}

proc array_row {roles row columns drains} {
    set result {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend result [dict get $drains [dict get $roles [list $row $column]]]
    }
    return $result
}

# COLUMNS
# A net that leaves a row runs on metal4 columns. A column lands with via3 on
# the net's track in every row that it serves, with a via stack on the net's
# gate buses there and on the rail's tap strips, and those tracks and buses
# are stretched to reach it. Cc's plates land as drops.

proc drop {net x y} {
    dict lappend state::drops $net [list $x $y]
}

proc serves {rows row} {
    return [expr {$rows eq "all" || $row in $rows}]
}

proc landings {net x rows} {
    set found {}
    dict for {key value} $state::tracks {
        if {[lindex $key 1] eq $net && [serves $rows [lindex $key 0]]} {
            lappend found [list track $key [lindex $value 0]]
        }
    }
    dict for {key value} $state::buses {
        if {[lindex $key 2] eq $net && [serves $rows [lindex $key 0]]} {
            lappend found [list bus $key [lindex $value 0]]
        }
    }
    foreach tap $state::taps {
        lassign $tap row y tap_net
        if {$tap_net eq $net && [serves $rows $row]} {
            lappend found [list tap $row $y]
        }
    }
    if {[dict exists $state::drops $net]} {
        foreach point [dict get $state::drops $net] {
            lassign $point drop_x drop_y
            if {$drop_x == $x} {
                lappend found [list drop {} $drop_y]
            }
        }
    }
    if {[llength $found] < 2} {
        error "a $net column would land [llength $found] times"
    }
    return $found
}

proc column {net x rows {width 0.3}} {
    set heights {}
    foreach landing [landings $net $x $rows] {
        lassign $landing kind key y
        lappend heights $y
        switch $kind {
            track {
                reach state::tracks $key $y $x
                via metal3 metal4 via3 $x $y
            }
            bus {
                reach state::buses $key $y $x
                via_stack $x $y 2 4
            }
            tap {
                via_stack $x $y 1 4
            }
        }
    }
    set low [tcl::mathfunc::min {*}$heights]
    set high [tcl::mathfunc::max {*}$heights]
    wire metal4 $width $x $low $x $high
    lappend state::columns [list $net $x $low $high $width]
}

# A column fits where it keeps clear of the other columns and the keep-outs,
# and where every bus that it stretches keeps clear of the other buses on its
# side and of the tap stubs.
proc column_fits {net x rows width} {
    variable column_pitch
    set heights {}
    set stretched [dict create]
    foreach landing [landings $net $x $rows] {
        lassign $landing kind key y
        lappend heights $y
        if {$kind eq "bus"} {
            lassign [dict get $state::buses $key] y low high
            dict set stretched $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        }
    }
    set low [tcl::mathfunc::min {*}$heights]
    set high [tcl::mathfunc::max {*}$heights]
    foreach other $state::columns {
        lassign $other other_net other_x other_low other_high other_width
        set room [expr {abs($x - $other_x) - ($width + $other_width) / 2.0}]
        if {$room < $column_pitch - 0.3 && $high > $other_low - 0.5 && $low < $other_high + 0.5} {
            return 0
        }
    }
    foreach keepout $state::keepouts {
        lassign $keepout x1 y1 x2 y2
        if {$x > $x1 - 0.5 && $x < $x2 + 0.5 && $high > $y1 && $low < $y2} {
            return 0
        }
    }
    dict for {key range} $stretched {
        lassign $key row side
        lassign $range new_low new_high
        dict for {other value} $state::buses {
            lassign $other other_row other_side other_net
            lassign $value y other_low other_high
            if {$other_row eq $row && $other_side eq $side && $other_net ne $net
                && $new_high > $other_low - 0.6 && $new_low < $other_high + 0.6} {
                return 0
            }
        }
        foreach stub $state::tap_stubs {
            lassign $stub stub_row stub_x
            if {$side eq "bottom" && $stub_row eq $row && $stub_x > $new_low - 0.6 && $stub_x < $new_high + 0.6} {
                return 0
            }
        }
    }
    return 1
}

# The nearest place to preferred on a half micron grid where a column fits
proc place_column {net preferred rows {width 0.3}} {
    set start [expr {round($preferred * 2) / 2.0}]
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$start + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.5}]
        if {[column_fits $net $x $rows $width]} {
            column $net $x $rows $width
            return
        }
    }
    error "no room for a $net column near $preferred"
}

# Middle of a net's buses, or else of its tracks
proc centre_of {net} {
    set points {}
    foreach table [list $state::buses $state::tracks] {
        dict for {key value} $table {
            if {$net in [lrange $key 1 end]} {
                lappend points [expr {([lindex $value 1] + [lindex $value 2]) / 2.0}]
            }
        }
        if {[llength $points]} {
            break
        }
    }
    return [expr {[tcl::mathop::+ {*}$points] / [llength $points]}]
}

# Bus pieces on one side of a row keep apart, and no tap stub crosses a lower
# bus
proc check_buses {} {
    set pieces [dict create]
    dict for {key value} $state::buses {
        lassign $key row side net
        lassign $value y low high
        dict lappend pieces [list $row $side] [list $low $high $net]
    }
    dict for {place list} $pieces {
        lassign $place row side
        set list [lsort -real -index 0 $list]
        for {set index 1} {$index < [llength $list]} {incr index} {
            lassign [lindex $list [expr {$index - 1}]] low high net
            lassign [lindex $list $index] next_low next_high next_net
            if {$next_low - $high < 0.6} {
                error "the $net and $next_net buses of $row meet"
            }
        }
        foreach stub $state::tap_stubs {
            lassign $stub stub_row x
            foreach piece $list {
                lassign $piece low high net
                if {$side eq "bottom" && $stub_row eq $row && $x > $low - 0.6 && $x < $high + 0.6} {
                    error "a tap stub of $row crosses its $net bus"
                }
            }
        }
    }
}

proc draw_tracks_and_buses {} {
    dict for {key value} $state::tracks {
        lassign $value y low high
        set width [expr {[lindex $key 1] in {vdd vss} ? 0.5 : 0.3}]
        wire metal3 $width [expr {$low - 0.15}] $y [expr {$high + 0.15}] $y
    }
    dict for {key value} $state::buses {
        lassign $value y low high
        wire metal2 0.3 [expr {$low - 0.15}] $y [expr {$high + 0.15}] $y
    }
}

# FLOORPLAN
# From the bottom: the sink rows with Cc beside them, the output row with the
# resistor strings, the NMOS cascodes, then in the well the PMOS mirror and
# cascodes, the input pair and the source units.

set source_names {}
for {set row 0} {$row < $source_rows} {incr row} {
    lappend source_names source$row
}
set row_names [concat {sink2 sink1 sink0 output cascode top pair0 pair1} $source_names]
set well_rows [concat {top pair0 pair1} $source_names]
set nmos_rows {sink2 sink1 sink0 output cascode}
set base 0.0

# SINK ROWS

set half_sinks [expr {$sink_units / 2}]
set roles [deal $sink_rows $sink_columns {MNBN} [list s3 $half_sinks s4 $half_sinks]]
for {set row [expr {$sink_rows - 1}]} {$row >= 0} {incr row -1} {
    set drains [array_row $roles $row $sink_columns {MNBN vbn s3 s3 s4 s4}]
    set segments [list [rail_segment n [dict get $sink_unit l] vss vbn $drains [dict get $sink_unit fingers] [dict get $sink_unit w]]]
    set sink_right [draw_row sink$row n $base $segments {vss s3 vbn s4}]
    set base [next_base sink$row]
}

# OUTPUT ROW
# MNBF and MFS share one segment, interleaved two fingers at a time.

set follower_units [expr {[dict get $follower_sink fingers] / 2}]
set follower_drains {}
foreach kind [interleave $follower_units] {
    lappend follower_drains [dict get {A vbf B g6} $kind]
}
set segments [list \
    [rail_segment n [dict get $output l] vss g6 [lrepeat [expr {[dict get $output fingers] / 2}] out] 2 [dict get $output w]] \
    [run_segment n [dict get $bottom_replica l] vss xc xc [dict get $bottom_replica fingers] [dict get $bottom_replica w]] \
    [run_segment n [dict get $follower l] g6 vdd d2 [dict get $follower fingers] [dict get $follower w]] \
    [rail_segment n [dict get $follower_sink l] vss vbf $follower_drains 2 [dict get $follower_sink w]]]
set output_right [draw_row output n $base $segments {vss out g6 xc vbf d2 vdd vcn cz}]
set resistors_right [draw_resistors output [expr {$output_right + 2.0}] [list vcn xc $rc_units cz d2 1]]
set base [next_base output]

# NMOS CASCODES

set l [dict get $bottom_cascode l]
set segments [list [dummy_segment n $l vss 1]]
foreach item [runs [interleave [expr {[dict get $bottom_cascode fingers] / 2}]]] {
    lassign $item kind length
    lappend segments [run_segment n $l {*}[dict get {A {s3 d1} B {s4 d2}} $kind] vcn [expr {2 * $length}]]
}
lappend segments [dummy_segment n $l vss 1]
draw_row cascode n $base $segments {vss s3 d1 vcn d2 s4}
set cascode_top_tap [next_base cascode]
set base [expr {$cascode_top_tap + $tap_width + $region_gap}]

# PMOS MIRROR AND CASCODE
# M9 (d1) and M10 (t2) interleave on one rail segment, and M12 has a
# dummy at each end.

set drains {}
foreach kind [interleave [expr {[dict get $top_mirror fingers] / 2}]] {
    lappend drains [dict get {A d1 B t2} $kind]
}
set segments [list [rail_segment p [dict get $top_mirror l] vdd d1 $drains 2 [dict get $top_mirror w]]]
set l [dict get $top_cascode l]
lappend segments [dummy_segment p $l vdd 1]
lappend segments [run_segment p $l t2 d2 vcn [dict get $top_cascode fingers]]
lappend segments [dummy_segment p $l vdd 1]
draw_row top p $base $segments {vdd d1 t2 d2}
set base [next_base top]

# INPUT PAIR
# Tail strips alternate with drain strips. The first half of a row takes the
# drains s3 s4 s3 s4 ... and the second half mirrors it, so the fingers read
# AABB ... BBAA with A = M1 (s3) and B = M2 (s4). The upper row swaps A and B.

set pair_fingers [dict get $pair fingers]
set half [expr {$pair_fingers / 4}]
if {$pair_fingers % 4 || $half % 2} {
    error "the pair rows need a multiple of 8 fingers for each device, not $pair_fingers"
}
set l [dict get $pair l]
set w [dict get $pair w]
foreach row {0 1} {
    set drains {}
    for {set index 0} {$index < $half} {incr index} {
        lappend drains [expr {($index + $row) % 2 ? "s4" : "s3"}]
    }
    set strips {tail}
    set gates {}
    foreach drain [concat $drains [lreverse $drains]] {
        set gate [dict get {s3 inn s4 inp} $drain]
        lappend strips $drain tail
        lappend gates $gate $gate
    }
    set segments [list [dummy_segment p $l vdd $pair_dummies $w] [segment p $l $strips $gates $w] [dummy_segment p $l vdd $pair_dummies $w]]
    draw_row pair$row p $base $segments {vdd s3 tail s4} {inp}
    set base [next_base pair$row]
}

# SOURCE UNITS

set roles [deal $source_rows $source_columns {MD MBN MBC MBF} [list T [expr {$tail_units / 2}] O [expr {$load_units / 2}]]]
for {set row 0} {$row < $source_rows} {incr row} {
    set drains [array_row $roles $row $source_columns {MD ib MBN vbn MBC vcn MBF vbf T tail O out}]
    set segments [list [rail_segment p [dict get $source_unit l] vdd ib $drains [dict get $source_unit fingers]]]
    draw_row source$row p $base $segments {vdd tail ib vbn vcn vbf out}
    set base [next_base source$row]
}

# TAPS AND WELL

set vdd_left -1.2
set vss_left -2.4
set right_edge 0
dict for {name info} $state::rows {
    set right_edge [expr {max($right_edge, [dict get $info right])}]
}
set vdd_right [expr {$right_edge + 1.2}]
# Every NMOS tap strip runs to the widest NMOS row, so that a vss column
# over the sinks lands on each of them.
set nmos_right $resistors_right
foreach name $nmos_rows {
    set nmos_right [expr {max($nmos_right, [row_value $name right])}]
}
foreach name $row_names {
    if {$name in $well_rows} {
        tap_row $name [expr {$vdd_left - 0.4}] [expr {$vdd_right + 0.4}]
    } else {
        tap_row $name [expr {$vss_left - 0.4}] [expr {$nmos_right + 0.5}]
    }
}
# The cascode and source rows are 20 um tall, so the cascode row and the top
# source row get a second tap strip above them: no part of an NMOS diffusion
# more than 20 um from a substrate tie (LU.b), and none of a PMOS diffusion
# more than 20 um from a well tie (LU.a).
tap_row cascode [expr {$vss_left - 0.4}] [expr {$nmos_right + 0.5}] $cascode_top_tap
set top_tap [next_base [lindex $source_names end]]
tap_row [lindex $source_names end] [expr {$vdd_left - 0.4}] [expr {$vdd_right + 0.4}] $top_tap
paint_box nwell [expr {$vdd_left - 0.9}] [expr {[row_value top base] - 0.5}] \
    [expr {$vdd_right + 0.9}] [expr {$top_tap + $tap_width + 1.0}]

# COMPENSATION CAPACITOR
# Cc stands beside the sink rows, clear of every other wire. Its bottom plate
# (cz) reaches its column on a metal5 tab, and its top plate (out) reaches a
# metal5 landing on a TopMetal1 tab through TopVia1.

set cap [device cap_cmim w $cc_side l $cc_side]
set cap_size [expr {$cc_side + 1.2}]
# Its out and cz columns pass the well rows, so it stands clear of the vdd
# column at their right.
set cap_x [expr {max($sink_right, $vdd_right) + 3.5}]
set cap_y [expr {[row_value sink2 base] + 1.0}]
if {$cap_y + $cap_size > [row_value output base] - 0.5} {
    error "Cc is taller than the sink rows"
}
place $cap $cap_x $cap_y
lappend state::keepouts [list $cap_x $cap_y [expr {$cap_x + $cap_size}] [expr {$cap_y + $cap_size}]]

set out_x [expr {$cap_x - 1.2}]
set tab_y [expr {$cap_y + 3.0}]
paint_box metal6 [expr {$out_x - 0.9}] [expr {$tab_y - 1.0}] [expr {$cap_x + 1.6}] [expr {$tab_y + 1.0}]
paint_box metal5 [expr {$out_x - 0.5}] [expr {$tab_y - 1.6}] [expr {$out_x + 0.5}] [expr {$tab_y + 0.5}]
paint_box via5 [expr {$out_x - 0.31}] [expr {$tab_y - 0.31}] [expr {$out_x + 0.31}] [expr {$tab_y + 0.31}]
via metal4 metal5 via4 $out_x [expr {$tab_y - 1.1}]
drop out $out_x [expr {$tab_y - 1.1}]

set cz_x [expr {$cap_x - 2.4}]
set cz_y [expr {$cap_y + $cap_size - 1.5}]
wire metal5 0.6 [expr {$cz_x - 0.3}] $cz_y [expr {$cap_x + 1.0}] $cz_y
via metal4 metal5 via4 $cz_x $cz_y
drop cz $cz_x $cz_y

# COLUMNS
# Rails first, then the nets whose buses are short, then the others.

column vdd $vdd_left all 0.6
column vdd $vdd_right $well_rows 0.6
place_column vdd [expr {$right_edge / 2.0}] $well_rows 0.6
column vss $vss_left $nmos_rows 0.6
place_column vss [expr {$sink_right / 2.0}] $nmos_rows 0.6
column out $out_x all
column cz $cz_x all
foreach net {d1 xc d2 g6 vbf vcn vbn ib inn inp tail s3 s4} {
    place_column $net [centre_of $net] all
}
check_buses
draw_tracks_and_buses

# PORTS

foreach net {vdd vss ib inp inn out} {
    lassign [lindex $state::columns [lsearch -index 0 $state::columns $net]] net x low high
    port_label $net metal4 $x $high
}
