drc off
snap internal
locking disable

file mkdir build/layout/magic

# GEOMETRY HELPERS
# Coordinates are in um and must sit on the 5 nm grid.

proc um {value} {
    return [format %.3fum $value]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A wire of the given width along x or y, from centre point to centre point
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        paint_box $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        paint_box $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "wire on $layer from ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

# One 0.19 um cut. Magic insets the cut 5 nm into the via area, and the pads
# give the 50 nm end enclosure along x on the lower metal and along y on the
# upper one.
proc via {lower upper cut x y} {
    paint_box $lower [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    paint_box $upper [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
    paint_box $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via1 {x y} { via metal1 metal2 via1 $x $y }
proc via2 {x y} { via metal2 metal3 via2 $x $y }

# A tap strip: 0.3 um of diffusion with a row of contacts and metal1 over it.
# type is ntap (in an nwell) or ptap. The contacts stop inset from the ends.
proc tap_strip {type x1 y1 x2 y2 {inset 0.07}} {
    set diffusion [dict get {ntap nsubdiff ptap psubdiff} $type]
    set contact [dict get {ntap nsubdiffcont ptap psubdiffcont} $type]
    paint_box $diffusion $x1 $y1 $x2 $y2
    paint_box metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        paint_box $contact [expr {$x1 + $inset}] [expr {$middle - 0.08}] [expr {$x2 - $inset}] [expr {$middle + 0.08}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        paint_box $contact [expr {$middle - 0.08}] [expr {$y1 + $inset}] [expr {$middle + 0.08}] [expr {$y2 - $inset}]
    }
}

# A closed tap ring whose strips are width wide, outer corners as given. The
# side strips keep their contacts clear of those in the corners.
proc tap_ring {type width x1 y1 x2 y2} {
    tap_strip $type $x1 $y1 $x2 [expr {$y1 + $width}]
    tap_strip $type $x1 [expr {$y2 - $width}] $x2 $y2
    tap_strip $type $x1 [expr {$y1 + $width}] [expr {$x1 + $width}] [expr {$y2 - $width}] 0.2
    tap_strip $type [expr {$x2 - $width}] [expr {$y1 + $width}] $x2 [expr {$y2 - $width}] 0.2
}

proc port_label {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# DEVICES
# Each kit device is generated once, into a holder cell of its own, and its
# cell is then placed by name. Placement puts the cell's lower left corner at
# (x, y); orient is "" or one of Magic's getcell orientations (v, h, 180).

namespace eval parix {
    variable generated [dict create]
    variable holders 0
}

proc device {generator args} {
    set key [list $generator {*}$args]
    if {[dict exists $parix::generated $key]} {
        return [dict get $parix::generated $key]
    }
    set edit [cellname list window]
    set holder parix_device[incr parix::holders]
    load $holder
    box 0 0 0 0
    magic::gencell sg13g2::$generator device {*}$args
    set made [lindex [cellname list children $holder] 0]
    if {$made eq ""} {
        error "no cell came out of $generator $args"
    }
    dict set parix::generated $key $made
    load $edit
    return $made
}

proc place {cell x y {orient ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} {
        getcell $cell
    } else {
        getcell $cell $orient
    }
}

# BLOCKS
# Each layout/parix_*.tcl draws the cell of its name, in a namespace of that
# name, so its variables and procs stay its own.

proc draw_blocks {folder out} {
    foreach path [lsort [glob -directory $folder parix_*.tcl]] {
        set block [file rootname [file tail $path]]
        if {$block eq "parix_core"} {
            continue
        }
        # Each block generates its own devices. A device cell that a second
        # GDS takes from an earlier block comes out without its pSD.
        set parix::generated [dict create]
        load $block
        namespace eval ::$block [list source $path]
        load $block
        select top cell
        gds write [file join $out $block]
        puts "wrote [file join $out $block.gds]"
    }
}

# An error in a script run from the command line leaves Magic at its prompt
# with exit status 0, so errors are caught and end the run here.
if {[catch {draw_blocks [file dirname [file normalize [info script]]] [file join [pwd] build layout magic]}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
