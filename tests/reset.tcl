#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc unknowns {rtl folder} {
    exec iverilog -g2012 -o $folder/reset.vvp benches/sar/reset_tb.sv $rtl 2>@1
    set text [exec vvp -n $folder/reset.vvp 2>@1]
    if {![regexp -line {^unknowns = (\d+)$} $text -> count]} {
        error "the reset testbench printed no count:\n$text"
    }
    return [list $count $text]
}

set folder [file join $root build tests reset]
file delete -force $folder
file mkdir $folder/rtl
set failures 0

# DESIGN AS IT STANDS
lassign [unknowns rtl/parix_sar.sv $folder] count text
if {$count == 0} {
    puts "pass parix_sar: no output unknown"
} else {
    puts "FAIL parix_sar: $count output bits unknown\n$text"
    incr failures
}

# KNOWN ANSWER
# The patched copy leaves t out of reset, so the testbench must count t's bits
# and nothing else.
file copy rtl/parix_sar.sv $folder/rtl/parix_sar.sv
exec patch -p1 -d $folder --batch -i [file join $root tests reset trim_not_reset.patch] 2>@1
lassign [unknowns $folder/rtl/parix_sar.sv $folder] count text
set others [regexp -all -line {^unknown .*: bit [07] } $text]
if {$count > 0 && $others == 0} {
    puts "pass trim_not_reset.patch: $count output bits unknown, all of them in t"
} else {
    puts "FAIL trim_not_reset.patch: $count output bits unknown, $others of them outside t"
    incr failures
}
exit [expr {$failures > 0}]
