#!/usr/bin/env tclsh
# Writes the table of results into README.md and doc/datasheet.md, between
# the lines "<!-- results: begin -->" and "<!-- results: end -->", from the
# report folders of one CI run.
#
#   tclsh scripts/results_table.tcl CHECKOUT COMMIT LOG
#
# CHECKOUT is the clean clone that ran .ci/run, COMMIT its commit, and LOG
# the file that holds the run's printed output, whose last lines are quoted.
# Each row of each configuration's report gives a line: the row, its limit,
# its figure and where the worst point lies, as signoff printed them, the
# netlist, and the bench that made it.

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/results_table.tcl CHECKOUT COMMIT LOG"
    exit 2
}
lassign $argv checkout commit log

source [file join $root benches common files.tcl]

# BENCHES OF THE ROWS
# name and figure of every [[spec]] and [[goal]] in the configurations and
# the files that they include; a figure is bench.name, a goal's is its own.
proc row_benches {paths} {
    set benches [dict create]
    foreach path $paths {
        set table ""
        set name ""
        foreach line [split [slurp $path] \n] {
            if {[regexp {^\[\[(\w+)\]\]} $line -> table]} {
                set name ""
            } elseif {$table eq "spec" && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            } elseif {$table eq "spec" && $name ne "" && [regexp {^figure\s*=\s*"([^".]+)\.} $line -> bench]} {
                dict set benches $name "bench $bench"
            } elseif {$table eq "goal" && [regexp {^figure\s*=\s*"([^"]+)"} $line -> goal]} {
                dict set benches $goal "goal over the rows that it names"
            }
        }
    }
    return $benches
}

set configs {
    parix {signoff/parix.toml signoff/parix.limits.toml}
    parix_blocks {signoff/parix_blocks.toml signoff/blocks/front.toml signoff/blocks/readout.toml signoff/blocks/decision.toml}
    parix_core {signoff/parix_core.toml}
}
# The netlist of each row, from the configuration's values.csv: signoff
# writes "schematic" when one cell of the run is a schematic, and in the
# channel configuration the drawn core is then still on its extraction.
proc netlists {checkout config} {
    set path [file join $checkout build signoff $config spec values.csv]
    if {![file exists $path]} {error "$path is missing"}
    set words [dict create]
    foreach line [lrange [split [string trim [slurp $path]] \n] 1 end] {
        set fields [split $line ,]
        set row [lindex $fields 0]
        set netlist [lindex $fields end]
        set word [dict get {schematic schematic configured extracted layout extracted} $netlist]
        if {$config eq "parix" && $word eq "schematic"} {
            set word "drawn core extracted, other cells schematic"
        }
        if {![dict exists $words $row]} {
            dict set words $row $word
        } elseif {[dict get $words $row] ne $word} {
            dict set words $row "[dict get $words $row]; $word"
        }
    }
    return $words
}

# The project's own commands say what they simulate themselves, so their
# rows name it here instead of what values.csv writes.
set command_netlists {
    "bench flow" "routed parix_sar, kit Liberty"
    "bench sar" "parix_sar RTL, channel model and parix_cmp schematic"
    "bench model" "model fitted on the channel, drawn core extracted, other cells schematic"
}

proc netlist_of {words name} {
    global benches command_netlists
    set row [lindex [split $name /] 0]
    if {[dict exists $benches $row] && [dict exists $command_netlists [dict get $benches $row]]} {
        return [dict get $command_netlists [dict get $benches $row]]
    }
    if {![dict exists $words $row]} {return "not simulated"}
    return [dict get $words $row]
}

proc run_of {config benches name} {
    return "$config, [expr {[dict exists $benches $name] ? [dict get $benches $name] : {see its configuration}}]"
}

set lines {}
lappend lines "<!-- Written by scripts/results_table.tcl from the report folders of the run below; do not edit by hand. -->" \
    "" \
    "Every figure below is from one \`.ci/run\` on a clean clone of commit $commit," \
    "with \`signoff run\` on each configuration. A row's figure is the worst over" \
    "the corners and samples that it names, and its line is signoff's own." \
    "" \
    "| Row | Limit and figure, as signoff printed them | Netlist | Run |" \
    "|---|---|---|---|"
set verdicts {}
foreach {config files} $configs {
    set report [file join $checkout build signoff $config report.json]
    if {![file exists $report]} {error "$report is missing"}
    set data [json::json2dict [slurp $report]]
    lappend verdicts "$config: [dict get $data verdict]"
    set benches [row_benches [lmap file $files {file join $checkout $file}]]
    set words [netlists $checkout $config]
    if {![dict exists $data checks spec items]} {error "$report has no spec check"}
    foreach item [dict get $data checks spec items] {
        set name [dict get $item name]
        set text [dict get $item text]
        set netlist [netlist_of $words $name]
        lappend lines "| $name | [string map {| \\|} $text] | $netlist | [run_of $config $benches $name] |"
    }
    # Goals are figures over several rows, checked apart from the rows.
    if {[dict exists $data checks goals items]} {
        foreach item [dict get $data checks goals items] {
            set name [dict get $item name]
            lappend lines "| $name | [string map {| \\|} [dict get $item text]] | as its rows | $config, goal over the rows that it names |"
        }
    }
    # A stretch row gates nothing, so signoff gives it as a note, not an item.
    if {[dict exists $data checks spec notes]} {
        foreach note [dict get $data checks spec notes] {
            if {![regexp {^stretch row (\S+), (.*)$} $note -> name text]} {continue}
            lappend lines "| $name (stretch) | [string map {| \\|} $text] | [netlist_of $words $name] | [run_of $config $benches $name] |"
        }
    }
}
lappend lines "" "The run's last lines:" "" "```"
set printed [split [string trimright [slurp $log]] \n]
foreach line [lrange $printed end-11 end] {lappend lines $line}
lappend lines "```" ""

foreach path {README.md doc/datasheet.md} {
    replace_marked [file join $root $path] results $lines
}
puts "wrote the results of $commit ([join $verdicts {, }]) into README.md and doc/datasheet.md"
