#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "sar: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP PDK_ROOT} {
    if {![info exists env($name)]} {fail "$name is not set, so the bench must run through signoff"}
}
set root [pwd]
set run $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
set osdi [file join $root build model parix_channel.osdi]
set kit_cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# BENCH SETTINGS
set vcmp 0.70             ;# comparator reference, at the references' design value
set lsb 0.41e-3           ;# nominal trim step at the amplifier input, for spacing only
set comparator_sigma 5e-3 ;# budget of the comparator's offset
set clock_period 500e-9
set cal_at 2.1e-6
set stop 14e-6
set done_limit 20e-6
set starts {-16e-3 -12e-3 -6e-3 -2e-3 2e-3 6e-3 12e-3 16e-3}
set edge_codes {1 16 32 48 63}

proc run_tool {folder log args} {
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$args > $log 2>@1} message]
    cd $here
    if {$status} {
        fail "'[join $args]' failed in $folder: $message\n[exec tail -20 [file join $folder $log]]"
    }
}

proc write_file {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

proc read_file {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# ngspice returns 0 after many errors, so its log is read as well
proc ngspice_failed {status text} {
    expr {$status != 0 || [regexp -nocase -line {^\s*(error|.*failed!|.*singular matrix|.*timestep too small)} $text]}
}

# RESET TEST
set folder [file join $run reset]
file mkdir $folder
run_tool $folder iverilog.log iverilog -g2012 -o reset.vvp \
    [file join $root benches sar reset_tb.sv] [file join $root rtl parix_sar.sv]
run_tool $folder vvp.log vvp -n reset.vvp
set text [read_file [file join $folder vvp.log]]
if {![regexp -line {^unknowns = (\d+)$} $text -> unknowns]} {
    fail "the reset testbench printed no count of unknowns"
}
foreach line [lsearch -all -inline [split $text \n] "unknown *"] {puts "reset: $line"}

# LOGIC FOR COSIMULATION
# The library is built here from the tree's own RTL, so that a patched copy
# of the project simulates its patch.
set folder [file join $run vl]
file delete -force $folder
file mkdir $folder
run_tool $folder vlnggen.log ngspice vlnggen -- --top-module parix_sar_cosim \
    [file join $root rtl parix_sar.sv] [file join $root rtl parix_sar_cosim.sv]
if {![file exists [file join $folder _obj_dir Vlng__ALL.a]]} {
    fail "vlnggen built no library, see [file join $folder vlnggen.log]"
}
run_tool $folder link.log g++ --shared _obj_dir/verilator_shim.o _obj_dir/verilated.o \
    _obj_dir/verilated_threads.o _obj_dir/Vlng__ALL.a -pthread -o ../parix_sar.so
set logic [file join $run parix_sar.so]

# KIT BUFFER
# signoff adds only the kit cells that the listed cells use.
set cells [read_file $env(SIGNOFF_NETLIST)]
set buffer {}
if {![regexp -nocase -line {^\.subckt\s+sg13g2_buf_1\s} "$cells\n[read_file $env(SIGNOFF_HEADER)]"]} {
    if {![regexp -nocase {\n(\.subckt\s+sg13g2_buf_1\s.*?\n\.ends)} [read_file $kit_cells] -> buffer]} {
        fail "sg13g2_buf_1 is missing from $kit_cells"
    }
    write_file [file join $run kit_buffer.spice] "$buffer\n"
    set buffer ".include [file join $run kit_buffer.spice]"
}

if {![file exists $osdi]} {fail "$osdi is missing, so run 'make model' first"}

# CODE EDGES OF THE MODEL
# Edge c is the starting offset at which the model's out, with code c and the
# half unit off, equals vcmp. The truncating search keeps the bit under test
# exactly when the offset lies above the edge of the code on trial. All 63
# edges are bisected at once, one model instance for each code.
proc model_outputs {tag points} {
    global run vdd temp osdi
    set deck "Parix channel model at fixed trim codes\n\n.param vdd=$vdd\n.temp $temp\nvdd vdd 0 {vdd}\nvhigh high 0 {vdd}\n"
    set index 0
    foreach {code offset} $points {
        incr index
        set pins {}
        foreach bit {0 1 2 3 4 5} {lappend pins [expr {($code >> $bit) & 1 ? "high" : "0"}]}
        append deck "nchannel$index vdd 0 rf$index ret$index out$index [join $pins] 0 model$index\n"
        append deck ".model model$index parix_channel offset=$offset temp=$temp\n"
        append deck "rantenna$index ret$index rf$index 92\n"
    }
    append deck "\n.control\npre_osdi $osdi\nset num_threads=1\nop\n"
    for {set i 1} {$i <= $index} {incr i} {append deck "print v(out$i)\n"}
    append deck ".endc\n.end\n"
    set path [file join $run edges $tag.sp]
    write_file $path $deck
    set status [catch {exec ngspice -b $path 2>@1} text]
    if {[ngspice_failed $status $text]} {fail "the model run $path failed:\n$text"}
    set outputs {}
    for {set i 1} {$i <= $index} {incr i} {
        if {![regexp -line "^v\\(out$i\\) = (\\S+)$" $text -> value]} {fail "$path gave no v(out$i)"}
        lappend outputs $value
    }
    return $outputs
}

file mkdir [file join $run edges]
set low -50e-3
set high 50e-3
set points {}
for {set code 1} {$code <= 63} {incr code} {lappend points $code $low $code $high}
set outputs [model_outputs bounds $points]
for {set code 1} {$code <= 63} {incr code} {
    set below [lindex $outputs [expr {2*$code - 2}]]
    set above [lindex $outputs [expr {2*$code - 1}]]
    if {!($below < $vcmp && $above > $vcmp)} {
        fail "code $code: out is $below V at $low V and $above V at $high V, which do not bracket vcmp"
    }
    set lower($code) $low
    set upper($code) $high
}
# 22 halvings leave 24 nV of 100 mV.
for {set step 1} {$step <= 22} {incr step} {
    set points {}
    for {set code 1} {$code <= 63} {incr code} {
        lappend points $code [expr {($lower($code) + $upper($code))/2}]
    }
    foreach {code offset} $points out [model_outputs bisect $points] {
        if {$out > $vcmp} {set upper($code) $offset} else {set lower($code) $offset}
    }
}
for {set code 1} {$code <= 63} {incr code} {
    set edge($code) [expr {($lower($code) + $upper($code))/2}]
}

# Gain at the chosen edges, from 0.1 mV either side
set points {}
foreach code $edge_codes {lappend points $code [expr {$edge($code) - 1e-4}] $code [expr {$edge($code) + 1e-4}]}
set gain {}
foreach {below above} [model_outputs gain $points] {lappend gain [expr {($above - $below)/2e-4}]}
set gain [tcl::mathfunc::min {*}$gain]

# The pairs sit three sigmas of the comparator's offset budget, referred to
# the input, from their edge.
set margin [expr {3*$comparator_sigma/$gain}]

proc expected_code {offset} {
    global edge
    set code 0
    foreach bit {32 16 8 4 2 1} {
        if {$offset > $edge([expr {$code | $bit}])} {set code [expr {$code | $bit}]}
    }
    return $code
}

# CASES
# A start inside the range is moved to the middle of its code's interval, so
# that it lies half a step from either edge.
set cases {}
foreach start $starts {
    set code [expected_code $start]
    if {$code == 0} {
        set offset [expr {min($start, $edge(1) - $lsb/2)}]
    } elseif {$code == 63} {
        set offset [expr {max($start, $edge(63) + $lsb/2)}]
    } else {
        set offset [expr {($edge($code) + $edge([expr {$code + 1}]))/2}]
    }
    lappend cases [format "start %+.0f mV" [expr {$start*1e3}]] $offset
}
foreach code $edge_codes {
    foreach side {below above} sign {-1 1} {
        set offset [expr {$edge($code) + $sign*$margin}]
        set neighbour [expr {$code + $sign}]
        if {$neighbour >= 1 && $neighbour <= 63 && $sign*($edge($neighbour) - $offset) <= $margin} {
            fail "the case $side edge $code lies within [format %.3f [expr {$margin*1e3}]] mV of edge $neighbour"
        }
        lappend cases "edge $code $side" $offset
    }
}
puts [format "model: gain %.1f, edges 1, 32 and 63 at %.3f, %.3f and %.3f mV, pairs %.3f mV from their edge" \
    $gain [expr {$edge(1)*1e3}] [expr {$edge(32)*1e3}] [expr {$edge(63)*1e3}] [expr {$margin*1e3}]]

# SEARCH RUNS
proc write_case_deck {path offset} {
    global env vdd temp osdi logic buffer vcmp clock_period cal_at stop
    set half_period [expr {$clock_period/2}]
    write_file $path "Parix search logic against the channel model and the transistor comparator

.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
$buffer

vdd vdd 0 {vdd}

* CLOCK, RESET AND CAL
vclock clock_source 0 pulse(0 {vdd} $half_period 200p 200p [expr {$half_period - 200e-12}] $clock_period)
vreset reset_source 0 pwl(0 0 1u 0 1.0002u {vdd})
vcal cal_source 0 pwl(0 0 $cal_at 0 [expr {$cal_at + 200e-12}] {vdd})
xbclock clk clock_source vdd 0 sg13g2_buf_1
xbreset rst_n reset_source vdd 0 sg13g2_buf_1
xbcal cal cal_source vdd 0 sg13g2_buf_1

* CHANNEL AND COMPARATOR
nchannel vdd 0 rf ret out t0 t1 t2 t3 t4 t5 done channel_model
.model channel_model parix_channel offset=$offset temp=$temp
rantenna ret rf 92
vcmp vcmp 0 $vcmp
xcmp vdd 0 strobe out vcmp q parix_cmp

* LOGIC BUFFERS
xbq q_buffered q vdd 0 sg13g2_buf_1
xbstrobe strobe l_strobe vdd 0 sg13g2_buf_1
xbt5 t5 l_t5 vdd 0 sg13g2_buf_1
xbt4 t4 l_t4 vdd 0 sg13g2_buf_1
xbt3 t3 l_t3 vdd 0 sg13g2_buf_1
xbt2 t2 l_t2 vdd 0 sg13g2_buf_1
xbt1 t1 l_t1 vdd 0 sg13g2_buf_1
xbt0 t0 l_t0 vdd 0 sg13g2_buf_1
xbdone done l_done vdd 0 sg13g2_buf_1

* SEARCH LOGIC
* Bridge edges and delay are those of the channel.
ain \[clk rst_n cal q_buffered\] \[d_clk d_rst_n d_cal d_q\] from_analog
aout \[d_strobe d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done\] \[l_strobe l_t5 l_t4 l_t3 l_t2 l_t1 l_t0 l_done\] to_analog
asar \[d_clk d_rst_n d_cal d_q\] \[d_strobe d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done\] search
.model from_analog adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=80p fall_delay=80p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=90p t_fall=70p)
.model search d_cosim simulation=\"$logic\" delay=180p

.control
pre_osdi $osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cal) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(out)
tran 5n $stop 0 50n
wrdata [file rootname $path].txt v(cal) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(out)
.endc
.end
"
}

# Rows of time and the saved vectors, in the order of the deck's wrdata
proc waveforms {path} {
    set rows {}
    foreach line [lrange [split [string trim [read_file $path]] \n] 1 end] {
        lappend rows [lmap value $line {expr {double($value)}}]
    }
    return $rows
}

proc crossing {rows column level after} {
    set previous {}
    foreach row $rows {
        if {$previous ne "" && [lindex $row 0] > $after} {
            set a [lindex $previous $column]
            set b [lindex $row $column]
            if {$a < $level && $b >= $level} {
                set ta [lindex $previous 0]
                set tb [lindex $row 0]
                return [expr {$ta + ($tb - $ta)*($level - $a)/($b - $a)}]
            }
        }
        set previous $row
    }
    return {}
}

proc value_at {rows column time} {
    set previous [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            set ta [lindex $previous 0]
            set tb [lindex $row 0]
            set a [lindex $previous $column]
            set b [lindex $row $column]
            if {$tb == $ta} {return $b}
            return [expr {$a + ($b - $a)*($time - $ta)/($tb - $ta)}]
        }
        set previous $row
    }
    fail "no sample at [expr {$time*1e6}] us"
}

proc code_at {rows time} {
    global vdd
    set code 0
    foreach column {3 4 5 6 7 8} {
        set code [expr {2*$code + ([value_at $rows $column $time] > $vdd/2)}]
    }
    return $code
}

# A case fails on a wrong code, a late or missing done, or a code or half
# unit that does not hold to the end of the run.
proc judge {file name offset} {
    global run vdd stop done_limit
    set rows [waveforms [file join $run cases $file.txt]]
    if {[lindex $rows end 0] < $stop*0.999} {fail "case $name stopped at [lindex $rows end 0] s"}
    set expected [expected_code $offset]
    set problems {}

    set cal_time [crossing $rows 1 [expr {$vdd/2}] 0]
    if {$cal_time eq ""} {fail "case $name: cal never rose"}
    set done_time [crossing $rows 2 [expr {$vdd/2}] $cal_time]
    set end [expr {[lindex $rows end 0] - 10e-9}]
    set code [code_at $rows $end]
    if {$done_time eq ""} {
        set search "done never rose"
        lappend problems "no done"
    } else {
        set search [format "done %.2f us after cal" [expr {($done_time - $cal_time)*1e6}]]
        if {$done_time - $cal_time > $done_limit} {lappend problems "done late"}
        # The last bit settles on the edge that raises done, so the code is
        # read a quarter clock later.
        set code_at_done [code_at $rows [expr {$done_time + 125e-9}]]
        if {$code_at_done != $code} {lappend problems "code $code_at_done at done"}
    }
    if {$code != $expected} {lappend problems "wrong code"}
    if {[value_at $rows 2 $end] < $vdd/2} {lappend problems "done low at the end"}

    set verdict [expr {[llength $problems] ? "FAIL ([join $problems {, }])" : "pass"}]
    puts [format "case %-15s offset %+8.3f mV, code %2d, expected %2d, %s: %s" \
        "$name:" [expr {$offset*1e3}] $code $expected $search $verdict]
    return [expr {[llength $problems] > 0}]
}

# Two runs at a time
file mkdir [file join $run cases]
set queue {}
foreach {name offset} $cases {
    set file [string map {" " _ + p - m} $name]
    write_case_deck [file join $run cases $file.sp] $offset
    lappend queue $file $offset $name
}
set failures 0
while {[llength $queue]} {
    set running {}
    foreach {file offset name} [lrange $queue 0 5] {
        set pipe [open "|ngspice -b [file join $run cases $file.sp] 2>@1" r]
        lappend running $file $offset $name $pipe
    }
    set queue [lrange $queue 6 end]
    foreach {file offset name pipe} $running {
        set text [read $pipe]
        set status [catch {close $pipe}]
        write_file [file join $run cases $file.log] $text
        if {[ngspice_failed $status $text]} {
            fail "case $name failed in ngspice, see [file join $run cases $file.log]"
        }
        incr failures [judge $file $name $offset]
    }
}

puts "cases = [expr {[llength $cases]/2}]"
puts "failures = $failures"
puts "unknowns = $unknowns"
