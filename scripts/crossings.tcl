#!/usr/bin/env tclsh
# Runs the block benches and the loop, noise and trim benches at the crossings
# of the specification's ranges that CI leaves out, and writes doc/crossings.rst.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# CROSSINGS
# name process vdd temp passives
set crossings {
    ss_cold_high ss 1.26 -40 wcs
    tt_bcs       tt 1.20  27 bcs
    ss_bcs       ss 1.14 125 bcs
    ff_wcs       ff 1.26 -40 wcs
}
set block_benches {det gbias bias refs dac amp cmp search}
set channel_benches {loop noise trim}

# CONFIGURATIONS
# Each adds the crossings to a configuration of signoff/, so the benches and
# rows are exactly those that CI runs.
proc write_config {path base} {
    global crossings
    set out [open $path w]
    puts $out "# Written by scripts/crossings.tcl\ninclude = \[\"$base\"\]"
    foreach {name process vdd temp passives} $crossings {
        puts $out "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp"
        foreach kind {res cap hbt} {puts $out "$kind = \"$passives\""}
    }
    close $out
}
file mkdir build/crossings
write_config build/crossings/blocks.toml signoff/parix_blocks.toml
write_config build/crossings/channel.toml signoff/parix.toml

# RUNS
# Every row line of each run is kept, met or not. A run that prints no row, or
# a row line that does not read as expected, stops the record.
set results {}
set misses 0

# A bench runs at all crossings at once, each run in its own folder and on one
# core, and its output is read when all of them have ended.
proc launch {config bench corner} {
    set folder build/crossings/runs/$bench.$corner
    set command "signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $folder"
    puts "== $command"
    return [list $command [open "|$command 2>@1" r]]
}

proc collect {command pipe corner bench} {
    global results misses
    set text [read $pipe]
    set status [expr {[catch {close $pipe}] ? "nonzero" : 0}]
    set rows 0
    foreach line [split $text \n] {
        if {![string match "row *" $line]} continue
        incr rows
        # signoff names the netlist only where a cell of the run is still a schematic
        if {[regexp {^row (\w+), (met|missed)(?: on the (\w+))?: (\S+) (?:(\S+) )?\(([^)]*)\) at (\w+)} \
                $line -> row verdict netlist figure unit limit where]} {
            if {$netlist eq ""} {set netlist extracted}
            lappend results [list $corner $bench $row $figure $unit $limit $verdict $netlist]
            if {$verdict eq "missed"} {incr misses}
        } elseif {[regexp {^row (\w+), not measured: (.*)$} $line -> row why]} {
            lappend results [list $corner $bench $row - - - "not measured" -]
            incr misses
        } else {
            error "unread row line from '$command': $line"
        }
    }
    if {$rows == 0} {
        error "'$command' printed no row (exit $status): [lindex [split [string trim $text] \n] end]"
    }
    puts [join [lsearch -all -inline [split $text \n] "row *"] \n]
}

file delete -force build/crossings/runs
set jobs [concat [lmap bench $block_benches {list build/crossings/blocks.toml $bench}] \
                 [lmap bench $channel_benches {list build/crossings/channel.toml $bench}]]
foreach job $jobs {
    lassign $job config bench
    set running {}
    foreach {name process vdd temp passives} $crossings {
        lappend running $name [launch $config $bench $name]
    }
    foreach {name started} $running {
        collect {*}$started $name $bench
    }
}
# The table lists the crossings in the order above, each with its benches in turn.
set ordered {}
foreach {name process vdd temp passives} $crossings {
    foreach result $results {
        if {[lindex $result 0] eq $name} {lappend ordered $result}
    }
}
set results $ordered

# RECORD
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set out [open doc/crossings.rst w]
puts $out "Crossings
=========

These are the corners of the specification's ranges that CI does not run.
Each block bench of the block configuration and the channel's loop, noise and
trim benches ran once at each, with every row of its configuration held to
its limit. A miss stays in this table and in the pending list until it is
mended. Cells with a layout key ran on their extraction and the rest on their
schematics, so the Netlist column reads extracted only where every cell of
the run was extracted.

Written by \`\`make crossings\`\` (scripts/crossings.tcl) on $date, with each run
as \`\`signoff sim build/crossings/CONFIG.toml BENCH --corner CROSSING --samples 0\`\`.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives"
foreach {name process vdd temp passives} $crossings {
    puts $out "   * - $name\n     - $process\n     - $vdd V\n     - $temp °C\n     - $passives"
}
puts $out "
.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Row
     - Figure
     - Limit
     - Result
     - Netlist"
foreach result $results {
    lassign $result corner bench row figure unit limit verdict netlist
    puts $out "   * - $corner\n     - $bench\n     - $row\n     - $figure $unit\n     - $limit\n     - $verdict\n     - $netlist"
}
puts $out "\n[llength $results] rows ran, and $misses missed or were not measured."
close $out
puts "doc/crossings.rst: [llength $results] rows, $misses missed or not measured"
