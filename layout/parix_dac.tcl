# UNIT ARRAY
# The 89 sources sit in a core of 3 columns by 30 rows inside a ring of dummy
# units. Sources are on the right of a unit and drains on the left, so the
# sources of one column and the drains of the next face the same channel,
# whose metal2 tracks carry the nets.

set unit [device sg13_lv_pmos w 1 l 16 nf 1]
set unit_width 17.3
set column_pitch 23.0
set row_pitch 2.0
set columns 5
set rows 32
set core_columns 3
set core_rows 30

# A tie row splits the array in two, so that every unit is within 20 um of a
# well tie (LU.a). It sits at the centre, between rows 15 and 16.
set tie_after 15
set tie_gap 1.2

# Unit features as the generator draws them, from the lower left corner
set drain_x 0.46
set source_x 16.84
set stub_y 0.87
set gate_y 1.59
set gate_strip_x 0.8

# Tracks of a channel, from its left edge. vdd is nearest the sources so that
# their stubs cross nothing, and hm next to it for MH2's source.
set track_nets {vdd hm c6 c5 c4 c3 c2 c1 c0 ib}
set first_track 0.55
set track_pitch 0.5

set x0 0.5
set y0 0.0

proc column_x {column} {
    variable x0
    variable column_pitch
    return [expr {$x0 + $column * $column_pitch}]
}

proc row_y {row} {
    foreach name {y0 row_pitch tie_after tie_gap} { variable $name }
    return [expr {$y0 + $row * $row_pitch + ($row > $tie_after ? $tie_gap : 0)}]
}

# Channel c lies right of column c
proc track_x {channel net} {
    foreach name {unit_width first_track track_pitch track_nets} { variable $name }
    set index [lsearch -exact $track_nets $net]
    if {$index < 0} {
        error "no track for $net"
    }
    return [expr {[column_x $channel] + $unit_width + $first_track + $index * $track_pitch}]
}

# COMMON CENTROID
# Every core cell below the centre line takes a pair of units, and its mirror
# through the centre the other one. U0 has no partner, so it takes the cell
# next to the centre and a dummy takes the mirror. The other pairs are dealt
# out in turn to the group furthest behind its share.

set pairs {D 12 U5 16 U4 8 U3 4 U2 2 U1 1 H 1}
set pair_count [tcl::mathop::+ {*}[dict values $pairs]]
set centre_cell [list 1 [expr {$core_rows / 2 - 1}]]
set role [dict create]

proc mirror {cell} {
    variable core_columns
    variable core_rows
    lassign $cell column row
    return [list [expr {$core_columns - 1 - $column}] [expr {$core_rows - 1 - $row}]]
}

dict set role $centre_cell U0
dict set role [mirror $centre_cell] dummy

set dealt [dict create]
set step 0
for {set row 0} {$row < $core_rows / 2} {incr row} {
    for {set column 0} {$column < $core_columns} {incr column} {
        set cell [list $column $row]
        if {$cell eq $centre_cell} {
            continue
        }
        incr step
        set best {}
        set best_lag -1e9
        foreach {group count} $pairs {
            set given [expr {[dict exists $dealt $group] ? [dict get $dealt $group] : 0}]
            if {$given >= $count} {
                continue
            }
            set lag [expr {$step * $count / double($pair_count) - $given}]
            if {$lag > $best_lag} {
                set best $group
                set best_lag $lag
            }
        }
        dict incr dealt $best
        if {$best eq "H"} {
            dict set role $cell MH1
            dict set role [mirror $cell] MH2
        } else {
            dict set role $cell $best
            dict set role [mirror $cell] $best
        }
    }
}

set census [dict create]
dict for {cell name} $role {
    dict incr census $name
}
foreach {name count} {D 24 U0 1 U1 2 U2 4 U3 8 U4 16 U5 32 MH1 1 MH2 1 dummy 1} {
    if {[dict get $census $name] != $count} {
        error "the array holds [dict get $census $name] units of $name instead of $count"
    }
}

# Nets of a unit: drain, gate, source. A shorted unit has none.
proc unit_nets {column row} {
    variable role
    set cell [list [expr {$column - 1}] [expr {$row - 1}]]
    if {![dict exists $role $cell]} {
        return {}
    }
    set name [dict get $role $cell]
    switch -glob $name {
        D { return {ib ib vdd} }
        U* { return [list c[string index $name 1] ib vdd] }
        MH1 { return {hm ib vdd} }
        MH2 { return {c6 ib hm} }
        default { return {} }
    }
}

# UNITS AND STUBS

set used [dict create]
proc via_on_track {channel net y} {
    variable used
    set x [track_x $channel $net]
    via1 $x $y
    dict lappend used [list $channel $net] $y
}

set left_ring [expr {$x0 - 0.35}]
set right_ring [expr {[column_x [expr {$columns - 1}]] + 17.65}]

for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set x [column_x $column]
        set y [row_y $row]
        place $unit $x $y
        set nets [unit_nets $column $row]
        set stub [expr {$y + $stub_y}]
        set gate [expr {$y + $gate_y}]

        # drain and gate
        if {$nets eq {} || [lindex $nets 0] eq "ib"} {
            paint_box metal1 [expr {$x + 0.31}] [expr {$y + 1.25}] [expr {$x + 0.61}] [expr {$gate + 0.05}]
        }
        set gate_net [expr {$nets eq {} ? "vdd" : "ib"}]
        if {$column == 0} {
            wire metal1 0.21 $left_ring $gate [expr {$x + $gate_strip_x}] $gate
        } else {
            set track [track_x [expr {$column - 1}] $gate_net]
            wire metal1 0.21 $track $gate [expr {$x + $gate_strip_x}] $gate
            via_on_track [expr {$column - 1}] $gate_net $gate
            if {$nets ne {} && [lindex $nets 0] ne "ib"} {
                set drain [lindex $nets 0]
                wire metal1 0.3 [track_x [expr {$column - 1}] $drain] $stub [expr {$x + $drain_x}] $stub
                via_on_track [expr {$column - 1}] $drain $stub
            }
        }

        # source
        set source [expr {$nets eq {} ? "vdd" : [lindex $nets 2]}]
        if {$column == $columns - 1} {
            wire metal1 0.3 [expr {$x + $source_x}] $stub $right_ring $stub
        } else {
            wire metal1 0.3 [expr {$x + $source_x}] $stub [track_x $column $source] $stub
            via_on_track $column $source $stub
        }
    }
}

# WELL AND TIES
# The ring and the tie row are vdd, and the vdd tracks land on each of them.

set ring_bottom [expr {$y0 - 0.75}]
set ring_top [expr {[row_y [expr {$rows - 1}]] + 1.74 + 0.75}]
set ring_left [expr {$x0 - 0.5}]
set ring_right [expr {$right_ring + 0.15}]
tap_ring ntap 0.3 $ring_left $ring_bottom $ring_right $ring_top
set tie_y [expr {([row_y $tie_after] + 1.74 + [row_y [expr {$tie_after + 1}]]) / 2.0}]
tap_strip ntap [expr {$ring_left + 0.3}] [expr {$tie_y - 0.15}] [expr {$ring_right - 0.3}] [expr {$tie_y + 0.15}] 0.2
paint_box nwell [expr {$ring_left - 0.31}] [expr {$ring_bottom - 0.31}] [expr {$ring_right + 0.31}] [expr {$ring_top + 0.31}]

set ring_bottom_middle [expr {$ring_bottom + 0.15}]
set ring_top_middle [expr {$ring_top - 0.15}]
for {set channel 0} {$channel < $columns - 1} {incr channel} {
    foreach y [list $ring_bottom_middle $tie_y $ring_top_middle] {
        via_on_track $channel vdd $y
    }
}

# BUSES
# One metal3 bus for each net but vdd, below the array. Tracks run from their
# bus up to their highest via.

set bus_nets {ib hm c6 c5 c4 c3 c2 c1 c0}
set bus_pitch 0.6
proc bus_y {net} {
    foreach name {bus_nets bus_pitch ring_bottom} { variable $name }
    return [expr {$ring_bottom - 0.9 - [lsearch -exact $bus_nets $net] * $bus_pitch}]
}

set reach [dict create]
proc bus_reach {net x} {
    variable reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reach $net [list $x $x]
    }
}

dict for {key heights} $used {
    lassign $key channel net
    set x [track_x $channel $net]
    set top [tcl::mathfunc::max {*}$heights]
    if {$net eq "vdd"} {
        wire metal2 0.26 $x $ring_bottom_middle $x $top
        continue
    }
    set bottom [bus_y $net]
    wire metal2 0.26 $x $bottom $x $top
    via2 $x $bottom
    bus_reach $net $x
}

# SLICES
# Each bit has a column of devices: the two steering switches and the two
# inverters' PMOS in a well, then the inverters' NMOS. Nets run on metal2
# tracks left and right of the column, and the column's pads reach them on
# metal1 stubs. Gates are taken from their upper contact.

set switch [device sg13_lv_pmos w 1 l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0]
set inverter_n [device sg13_lv_nmos w 0.5 l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0]

# Each slice's c track climbs to its bus past the array's tracks, which fill
# the right quarter of every column pitch. Three slices to a column pitch keep
# every c track in the same three gaps.
set slice_pitch 7.665
set slice_x [expr {$x0 + 32.065}]
for {set bit 0} {$bit < 7} {incr bit} {
    set track [expr {$slice_x + $bit * $slice_pitch - 0.4}]
    for {set channel 0} {$channel < $columns - 1} {incr channel} {
        set left [expr {[column_x $channel] + $unit_width - 0.5}]
        if {$track > $left && $track < [column_x [expr {$channel + 1}]] + 0.5} {
            error "the c track of slice $bit runs into channel $channel"
        }
    }
}
set slice_top [expr {[bus_y c0] - 1.0}]

# Device rows from the top of a slice: name, kind, left pad, right pad, gate
set slice_rows {
    MSO p c iout tb
    MSD p c vss td
    MPI p tb vdd t
    MPD p td vdd tb
    MNI n tb vss t
    MND n td vss tb
}
set left_tracks {c tb td t}
set right_tracks {iout vdd vss}

# Tracks are 0.5 um apart, starting 0.4 um from the device cell
proc slice_track {x net} {
    variable left_tracks
    variable right_tracks
    set index [lsearch -exact $left_tracks $net]
    if {$index >= 0} {
        return [expr {$x - 0.4 - $index * 0.5}]
    }
    return [expr {$x + 1.43 + 0.4 + [lsearch -exact $right_tracks $net] * 0.5}]
}

# Row heights below the top ntap strip
set ntap_y [expr {$slice_top - 0.15}]
set row_heights {}
set y [expr {$slice_top - 0.3 - 0.45 - 1.74}]
foreach {name kind left right gate} $slice_rows {
    if {$kind eq "n" && [llength $row_heights] == 4} {
        set well_bottom [expr {$y + 1.74 - 0.3}]
        set y [expr {$y - 1.8}]
    }
    lappend row_heights $y
    set y [expr {$y - ($kind eq "p" ? 2.0 : 1.6)}]
}
set ptap_y [expr {[lindex $row_heights end] - 0.6}]
set iout_y [expr {$ptap_y - 0.9}]

for {set bit 0} {$bit < 7} {incr bit} {
    set x [expr {$slice_x + $bit * $slice_pitch}]
    set input [expr {$bit < 6 ? "t$bit" : "half"}]
    set span [dict create]
    set index 0
    foreach {name kind left right gate} $slice_rows {
        set y [lindex $row_heights $index]
        incr index
        if {$kind eq "p"} {
            place $switch $x $y
            set pad_height [expr {$y + 0.87}]
            set gate_height [expr {$y + 1.59}]
        } else {
            place $inverter_n [expr {$x + 0.31}] $y
            set pad_height [expr {$y + 0.62}]
            set gate_height [expr {$y + 1.09}]
        }

        # The lower gate contact is not used, and its pad alone is under
        # the minimum metal1 area.
        paint_box metal1 [expr {$x + 0.415}] [expr {$y + 0.07}] [expr {$x + 1.015}] [expr {$y + 0.23}]
        foreach {net pad_x height width} [list $left 0.46 $pad_height 0.26 $right 0.97 $pad_height 0.26 \
                                              $gate 0.715 $gate_height 0.16] {
            set track [slice_track $x $net]
            wire metal1 $width $track $height [expr {$x + $pad_x}] $height
            via1 $track $height
            dict lappend span $net $height
        }
    }

    # tracks
    set tops [dict create c [bus_y c$bit] vdd $ntap_y]
    set bottoms [dict create vss $ptap_y iout $iout_y t [expr {$iout_y - 0.9}]]
    foreach net [concat $left_tracks $right_tracks] {
        set track [slice_track $x $net]
        set heights [dict get $span $net]
        set top [tcl::mathfunc::max {*}$heights]
        set bottom [tcl::mathfunc::min {*}$heights]
        if {[dict exists $tops $net]} { set top [dict get $tops $net] }
        if {[dict exists $bottoms $net]} { set bottom [dict get $bottoms $net] }
        wire metal2 0.26 $track $bottom $track $top
        switch $net {
            c {
                via2 $track $top
                bus_reach c$bit $track
            }
            vdd { via1 $track $top }
            vss { via1 $track $bottom }
            iout {
                via2 $track $bottom
                bus_reach iout $track
            }
            t { port_label $input metal2 $track $bottom }
        }
    }
}

# Rails and wells of the slices
set slices_left [expr {$slice_x - 2.2}]
set slices_right [expr {$slice_x + 6 * $slice_pitch + 3.3}]
tap_strip ntap $slices_left [expr {$ntap_y - 0.15}] $slices_right [expr {$ntap_y + 0.15}]
tap_strip ptap $slices_left [expr {$ptap_y - 0.15}] $slices_right [expr {$ptap_y + 0.15}]
paint_box nwell [expr {$slices_left - 0.31}] $well_bottom [expr {$slices_right + 0.31}] [expr {$ntap_y + 0.46}]

# BUS WIRES

dict for {net span} $reach {
    lassign $span low high
    set y [expr {$net eq "iout" ? $iout_y : [bus_y $net]}]
    wire metal3 0.3 $low $y $high $y
}

# SUPPLY LINKS
# The array ring reaches the slices' ntap rail down both sides.

foreach x [list [expr {$ring_left + 0.15}] [expr {$ring_right - 0.15}]] {
    via1 $x $ring_bottom_middle
    wire metal2 0.3 $x $ring_bottom_middle $x $ntap_y
    wire metal1 0.3 $x $ntap_y [expr {$x < $slices_left ? $slices_left : $slices_right}] $ntap_y
    via1 $x $ntap_y
}

# PORTS

lassign [dict get $reach ib] low high
port_label ib metal3 $low [bus_y ib]
lassign [dict get $reach iout] low high
port_label iout metal3 $low $iout_y
port_label vdd metal1 [expr {$ring_left + 0.15}] $ntap_y
port_label vss metal1 [expr {$slices_left + 0.15}] $ptap_y
