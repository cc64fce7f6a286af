# UNITS
# One row of rppd units. Two dummies on the left and three on the right put R1
# in the middle of 105.

# Pitch and ring gap are the generator's own for nx > 1 and guard 1
set unit [device rppd w 1 l 7.5 bar 0 guard 0]
set pitch 1.48
set unit_height 8.36
set ring_gap 0.41
set ring_width 0.3
set count 105
set centre 52

# Pad centres of a unit whose corner is at (x, y)
set pad_x 0.5
set pad_y [dict create bottom 0.19 top 8.17]

set x0 [expr {$ring_width + $ring_gap}]
set y0 [expr {$ring_width + $ring_gap}]
for {set index 0} {$index < $count} {incr index} {
    place $unit [expr {$x0 + $index * $pitch}] $y0
}

proc unit_pad {index side} {
    foreach name {x0 y0 pitch pad_x pad_y} { variable $name }
    return [list [expr {$x0 + $index * $pitch + $pad_x}] [expr {$y0 + [dict get $pad_y $side]}]]
}

# SUBSTRATE RING
# The ring is vss, and is the rppd body.

set ring_right [expr {$x0 + ($count - 1) * $pitch + 1.0 + $ring_gap + $ring_width}]
set ring_top [expr {$y0 + $unit_height + $ring_gap + $ring_width}]
tap_ring ptap $ring_width 0 0 $ring_right $ring_top
set ring_middle [expr {$ring_width / 2.0}]
set ring_top_middle [expr {$ring_top - $ring_width / 2.0}]

# CHAIN
# Units in order from out: R2 is the first 99, R1 the last, and inn is taken
# after tap units. R2 snakes from out through the left half, jumps over the
# top row to the right end and snakes back to R1, so that out and inn both
# stay near the centre.

set chain {}
for {set index [expr {$centre - 1}]} {$index >= 2} {incr index -1} { lappend chain $index }
for {set index [expr {$count - 4}]} {$index > $centre} {incr index -1} { lappend chain $index }
lappend chain $centre
set tap 99
if {[llength $chain] != 100} {
    error "the divider chain holds [llength $chain] units instead of 100"
}

set side top
set entry [dict create]
set exit [dict create]
foreach index $chain {
    dict set entry $index $side
    set side [expr {$side eq "top" ? "bottom" : "top"}]
    dict set exit $index $side
}

for {set step 0} {$step < 99} {incr step} {
    set from [lindex $chain $step]
    set to [lindex $chain [expr {$step + 1}]]
    set side [dict get $exit $from]
    lassign [unit_pad $from $side] x1 y
    lassign [unit_pad $to $side] x2 y
    if {abs($to - $from) == 1} {
        wire metal1 0.29 $x1 $y $x2 $y
    } elseif {$side eq "top"} {
        # the one jump, over the top row of pads
        via2 $x1 $y
        via2 $x2 $y
        wire metal3 0.3 $x1 $y $x2 $y
    } else {
        error "the jump from unit $from to unit $to is not on the top row"
    }
}

# PORTS

set above [expr {$ring_top + 1.0}]
set below -1.0

lassign [unit_pad [lindex $chain 0] top] x y
wire metal2 0.3 $x $y $x $above
port_label out metal2 $x $above

set last [lindex $chain end]
set side [dict get $exit $last]
lassign [unit_pad $last $side] x y
set ring_y [expr {$side eq "top" ? $ring_top_middle : $ring_middle}]
wire metal2 0.3 $x $y $x $ring_y
via1 $x $ring_y

set side [dict get $entry [lindex $chain $tap]]
lassign [unit_pad [lindex $chain $tap] $side] x y
set end [expr {$side eq "top" ? $above : $below}]
wire metal2 0.3 $x $y $x $end
port_label inn metal2 $x $end

port_label vss metal1 $ring_middle $ring_middle

# DUMMIES
# Both ends of the outer units go to the ring.

foreach side {bottom top} {
    lassign [unit_pad 1 $side] x y
    wire metal1 0.29 $ring_middle $y $x $y
    lassign [unit_pad [expr {$count - 3}] $side] x y
    wire metal1 0.29 $x $y [expr {$ring_right - $ring_middle}] $y
}
