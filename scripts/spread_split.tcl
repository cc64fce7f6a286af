#!/usr/bin/env tclsh
# Splits the pixel spread by mismatch group over the fixed seeds at typical,
# and writes the split into doc/spread_record.rst.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches common files.tcl]
source [file join $root benches common statistics.tcl]
cd $root

set samples 20
set jobs 3
set schematic_cells {parix_det parix_gbias parix_bias parix_refs parix_cmp}
set drawn_cells {parix_amp parix_fb parix_dac}
set mismatch_models {sg13_lv_nmos sg13_lv_pmos rppd rhigh npn13G2 cap_cmim}

# GROUPS
# Each part belongs to a group, and names its cell and instances without the X
# and the bus index. A device of a schematic cell that no part names belongs
# to the rest.
set parts {
    detector_device detector parix_det   {MD}
    replica         detector parix_gbias {MR}
    bipolar         igb      parix_bias  {Q1 Q2 Q3}
    core            igb      parix_bias  {MPA MPB RA RB R1 R1H}
    loop            igb      parix_bias  {MO1 MO2 MO3 MO4 MOT MND MPN CP}
    flat_mirror     igb      parix_bias  {MPLF}
    ptat_mirror     igb      parix_bias  {MPSD MPP MPPS}
    nmos_mirror     igb      parix_bias  {MNLD MNLDC MNGB MNGBC}
    gate_mirror     gate     parix_gbias {MPD MPL}
    sink            gate     parix_gbias {MPTD MPTS}
    ladder          gate     parix_gbias {RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RO ROH}
    switches        gate     parix_gbias {MIP0 MIP1 MIP2 MIN0 MIN1 MIN2 MS*}
}
set group_names {detector igb gate rest}

# CONFIGURATIONS
# Mismatch on in the groups or parts named, and the benches run. The drawn
# cells keep their mismatch in every run, since signoff extracts them.
set configurations {
    all             {detector igb gate rest} {front gbias}
    detector        {detector}               {front gbias}
    igb             {igb}                    {front gbias}
    gate            {gate}                   {front gbias}
    rest            {rest}                   {front gbias}
    drawn           {}                       {front gbias}
}
foreach {part group cell patterns} $parts {
    lappend configurations $part $part gbias
}

proc part_of {cell device} {
    global parts
    regsub {^X} $device {} name
    regsub {\[\d+\]$} $name {} name
    foreach {part group part_cell patterns} $parts {
        if {$part_cell ne $cell} continue
        foreach pattern $patterns {
            if {[string match $pattern $name]} {return [list $group $part]}
        }
    }
    return {rest rest}
}

# NETLIST COPIES
proc write_copy {folder on} {
    global schematic_cells drawn_cells mismatch_models
    file mkdir $folder/xschem
    foreach cell $drawn_cells {
        file copy -force build/xschem/$cell.spice $folder/xschem/$cell.spice
    }
    foreach cell $schematic_cells {
        set lines {}
        foreach line [split [slurp build/xschem/$cell.spice] \n] {
            set words [regexp -all -inline {\S+} $line]
            set model ""
            foreach word [lrange $words 3 5] {
                if {$word in $mismatch_models} {set model $word}
            }
            if {[string match X* $line] && $model ne ""} {
                lassign [part_of $cell [lindex $words 0]] group part
                if {$group ni $on && $part ni $on} {append line " mm_ok=0"}
            }
            lappend lines $line
        }
        spit $folder/xschem/$cell.spice [join $lines \n]
    }
    foreach config {parix parix_blocks} {
        set text [slurp signoff/$config.toml]
        if {![regsub -line {^schematic = .*$} $text "schematic = \"$folder/xschem/{cell}.spice\"" text]} {
            error "signoff/$config.toml names no schematic"
        }
        spit $folder/$config.toml $text
    }
}

# RUNS
# Sample N runs with seed N. A bench whose row is sampled gets no nominal run
# from --samples, so the front bench's nominal is a run of its own.
proc figures {folder bench name} {
    global samples
    set values {}
    for {set sample 0} {$sample <= $samples} {incr sample} {
        set pattern [expr {$sample ? "*_sample_$sample" : "typical"}]
        set log [lindex [glob -nocomplain -directory $folder/spec/$bench $pattern/run.log] 0]
        if {$log eq ""} {
            if {$sample} {error "no run log of sample $sample in $folder"}
            lappend values ""
            continue
        }
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" [slurp $log] -> value] || ![string is double -strict $value]} {
            error "no $name in $log"
        }
        lappend values $value
    }
    return $values
}

# signoff exits non-zero when the spread row is missed, which is expected here,
# so only a run that reports no row stops the record.
proc run {command} {
    puts "== $command"
    if {[catch {exec {*}$command 2>@1} text] && ![regexp -line {^row \w+, missed} $text]} {
        error "'$command' failed: [lindex [split [string trim $text] \n] end]"
    }
}

set table {}
foreach {name on benches} $configurations {
    set folder build/spread/$name
    file delete -force $folder
    write_copy $folder $on
    if {"front" in $benches} {
        run "signoff sim $folder/parix.toml front --corner typical --samples $samples -j $jobs --out $folder/front"
        dict set table $name rect [figures $folder/front front rect_uv]
    }
    run "signoff sim $folder/parix_blocks.toml gbias --corner typical --samples $samples -j $jobs --out $folder/gbias"
    dict set table $name vov [figures $folder/gbias gbias vov_mv]
}
run "signoff sim signoff/parix.toml front --corner typical --samples 0 --out build/spread/nominal"
if {![regexp -line {^rect_uv\s*=\s*(\S+)} [slurp build/spread/nominal/spec/front/typical/run.log] -> nominal]} {
    error "no rect_uv in the nominal run"
}

# RECORD
# Sections from "Levers" on are written by hand and kept.
set path doc/spread_record.rst
set kept ""
if {[file exists $path]} {
    set old [slurp $path]
    set start [string first "\nLevers\n------\n" $old]
    if {$start >= 0} {set kept [string range $old $start end]}
}
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set commit [exec git rev-parse --short HEAD]
set text "Pixel spread record
===================

A pixel's response is Ua^2/(4 Vov), so it spreads as the gate overdrive
does. The overdrive is the replica's threshold plus the ladder's drop at
\`\`igb\`\` less the detector's own threshold, so every mismatch in the
replica, the detector, the ladder, the mirrors that carry \`\`igb\`\` and the
sink of \`\`iptat\`\` reaches it. This record splits the spread by giving every
device outside one group \`\`mm_ok=0\`\` in copies of the netlists under
build/spread, and running the same fixed seeds.

Written by \`\`make spread-split\`\` (scripts/spread_split.tcl) on $date at
commit $commit, at the typical corner over seeds 1 to $samples, from
\`\`signoff sim build/spread/GROUP/parix.toml front --corner typical --samples
$samples\`\` (rect_uv, the rectified drain level at -30 dBm available) and
\`\`signoff sim build/spread/GROUP/parix_blocks.toml gbias --corner typical
--samples $samples\`\` (vov_mv, the code 4 overdrive). The copies are of the
schematic netlists, with parix_amp, parix_fb and parix_dac extracted.

Note that a device with \`\`mm_ok=0\`\` takes no draw, so the devices after it in
the netlist take other draws than in the run with every group on. Only the
distributions compare between rows, not one seed with another.

.. list-table:: Groups
   :header-rows: 1

   * - Group
     - Devices
   * - detector
     - XMD of parix_det and the four replica units XMR of parix_gbias
   * - igb
     - the devices of parix_bias that make \`\`igb\`\` and \`\`iptat\`\`: the
       core, its loop amplifier, the pg mirrors, the PTAT share and the
       cascoded NMOS mirror (parts below)
   * - gate
     - the mirrors, sink, ladder and code switches of parix_gbias (parts below)
   * - rest
     - every other device of parix_bias and parix_gbias (start-up,
       constant-gm branch, idac and iref outputs, filters, fast start), the
       detector's cmim, parix_refs and parix_cmp
   * - drawn
     - none of the above, so only parix_amp, parix_fb and parix_dac

The drawn cells are extracted by signoff, so their devices cannot take
\`\`mm_ok=0\`\` and carry their mismatch in every row. They do not set the
drain's DC level, which the unbiased detector takes from \`\`ret\`\` through the
antenna, and the row with no group on measures what they add. The two
logic gates of parix_cmp are kit cells and keep their mismatch too.

.. list-table:: Split at code 4, typical, seeds 1 to $samples
   :header-rows: 1

   * - Mismatch on
     - Overdrive sigma (mV)
     - rect_uv mean (uV)
     - Sigma/mean
     - Lowest (uV)
     - Highest (uV)
"
set square 0.0
set vov_square 0.0
foreach {name on benches} $configurations {
    lassign [statistics [lrange [dict get $table $name vov] 1 end]] - vov_sigma
    dict set table $name vov_sigma $vov_sigma
    if {"front" ni $benches} continue
    lassign [statistics [lrange [dict get $table $name rect] 1 end]] mean sigma low high
    set spread [expr {100*$sigma/$mean}]
    if {$name in $group_names} {
        set square [expr {$square + $spread**2}]
        set vov_square [expr {$vov_square + $vov_sigma**2}]
    }
    dict set table $name spread $spread
    append text [format "   * - %s\n     - %.1f\n     - %.0f\n     - %.1f%%\n     - %.0f\n     - %.0f\n" \
        $name $vov_sigma $mean $spread $low $high]
}
append text [format "
The four groups alone add in quadrature to %.1f mV of overdrive and %.1f%% of
response, against %.1f mV and %.1f%% with every group on. The nominal
rectified level is %.0f uV (\`\`signoff sim signoff/parix.toml front --corner
typical --samples 0\`\`).

The parts of the groups were run alone on the gate bias bench only.

.. list-table:: Parts at code 4, gate bias bench, typical, seeds 1 to $samples
   :header-rows: 1

   * - Part
     - Group
     - Devices
     - Overdrive sigma (mV)
" [expr {sqrt($vov_square)}] [expr {sqrt($square)}] [dict get $table all vov_sigma] [dict get $table all spread] $nominal]
foreach {part group cell patterns} $parts {
    append text [format "   * - %s\n     - %s\n     - %s: %s\n     - %.1f\n" \
        $part $group $cell [join [lmap pattern $patterns {string cat X $pattern}] ", "] [dict get $table $part vov_sigma]]
}
spit $path "$text$kept"
puts "$path written"
