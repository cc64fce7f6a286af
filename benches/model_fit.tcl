set root [file dirname [file dirname [file normalize [info script]]]]
set boltzmann 1.380649e-23
set run_times {}

# signoff's start-up file loads the kit's compact models, the channel model
# and the configuration's init lines into every ngspice run.
proc corner_from_environment {} {
    global env
    foreach name {SPICE_USERINIT_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
        if {![info exists env($name)]} {error "$name is not set"}
    }
    return [dict create name $env(SIGNOFF_CORNER) header $env(SIGNOFF_HEADER) \
        netlist $env(SIGNOFF_NETLIST) vdd $env(SIGNOFF_VDD) temp $env(SIGNOFF_TEMP) overrides {}]
}

source [file join $root benches common files.tcl]

# SIMULATION
# A run is an ngspice process in the background; finish_ngspice waits for it
# and returns its figures, or fails on any error.
proc start_ngspice {deck} {
    set log [file rootname $deck].log
    set pipe [open [list | sh -c {exec ngspice -b "$0" > "$1" 2>&1} $deck $log] r]
    return [list $pipe $deck $log [clock milliseconds]]
}

proc finish_ngspice {run} {
    global run_times
    lassign $run pipe deck log start
    set failed [catch {close $pipe} message]
    set seconds [expr {([clock milliseconds] - $start)/1000.0}]
    lappend run_times [file rootname [file tail $deck]] $seconds
    set text [slurp $log]
    if {$failed} {error "ngspice failed on $deck: [lindex [split [string trim $text] \n] end]"}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\b|failed!|timestep too small|no such vector} $line]} {
            error "ngspice reported a failure in $deck: [string trim $line]"
        }
    }
    return [figures $text]
}

proc timings {} {
    global run_times
    return $run_times
}

# ngspice prints 'name = value' for measures and 'plot.name = value' for vectors
proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(?:\w+\.)*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value]
            && [string is double -strict $value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

proc figure {values name deck} {
    if {![dict exists $values $name]} {error "$deck printed no $name"}
    set value [dict get $values $name]
    if {![string is double -strict $value] || $value != $value} {error "$name of $deck is not a number"}
    return $value
}

# COMMON DECK PARTS
proc header_lines {corner} {
    global root
    set lines [list ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    return $lines
}

# The channel top names the search logic's library under $ROOT, which signoff
# fills in for plain decks; a command bench does it itself.
proc channel_top {folder} {
    global root
    set path [file join $folder parix_channel.sp]
    spit $path [string map [list {$ROOT} $root] [slurp [file join $root spice parix_channel.sp]]]
    return $path
}

# CHANNEL DECK
# benches/channel.sp as it stands, with its channel either the transistors or
# the model. Overrides replace a .param line of the deck or its controls.
proc channel_deck {folder name corner card} {
    global root
    set benches [file join $root benches]
    set overrides [dict get $corner overrides]
    set lines [split [slurp [file join $benches channel.sp]] \n]
    set deck [list "[lindex $lines 0] ([string map {_ { }} $name])"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+\.\./spice/parix_channel\.sp} $line]} {
            if {$card eq ""} {
                lappend deck {*}[header_lines $corner] ".include [channel_top $folder]"
            } else {
                lappend deck ".option method=gear reltol=1e-4" ".temp [dict get $corner temp]" \
                    ".param vdd=[dict get $corner vdd]" {*}$card
            }
        } elseif {[regexp {^\.include\s+(\S+)} $line -> include]} {
            set text [split [slurp [file join $benches $include]] \n]
            # The bias seeds of the controls name transistor nodes, which the model lacks.
            if {$card ne ""} {set text [lsearch -all -inline -not -regexp $text {^\.nodeset}]}
            lappend deck {*}[override_params $text $overrides]
        } else {
            lappend deck {*}[override_params [list $line] $overrides]
        }
    }
    set path [file join $folder $name.sp]
    spit $path [join $deck \n]
    return $path
}

proc override_params {lines overrides} {
    set result {}
    foreach line $lines {
        if {[regexp {^\.param\s+(\w+)=} $line -> name] && [dict exists $overrides $name]} {
            set line ".param $name=[dict get $overrides $name]"
        }
        lappend result $line
    }
    return $result
}

# MODEL CARD
# The channel subcircuit around the model. The trim code is the one that the
# search would keep on the model's own resting output, held by ties to the rails.
proc model_card {fit corner} {
    set code [dict get $fit code]
    set lines [list ".subckt parix_channel vdd vss rf ret out ov0 ov1 ov2 clk rst_n cal done" \
        "nchannel vdd vss rf ret out t0 t1 t2 t3 t4 t5 half parix_fitted"]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "rtie$bit t$bit [expr {($code >> $bit) & 1 ? {vdd} : {vss}}] 1k"
    }
    lappend lines "rtiehalf half vdd 1k" ".ends"
    set card ".model parix_fitted parix_channel ov_code=\{ov_code\} temp=[dict get $corner temp]"
    foreach name [model_parameters] {
        append card " $name=[format %.6g [dict get $fit $name]]"
    }
    lappend lines $card
    return $lines
}

proc model_parameters {} {
    return {offset gate_base gate_step threshold slope_factor conductance drain_capacitance
            compare_level return_error return_resistance return_capacitance lsb gain bandwidth
            swing_low swing_high readout_noise flicker_corner}
}

# FIT
proc fit_model {folder corner} {
    set fit [fit_readout $folder $corner]
    set fit [dict merge $fit [fit_detector $folder $corner $fit]]
    set fit [dict merge $fit [fit_noise $fit $corner]]
    dict set fit code [search_code $fit]
    return $fit
}

# Readout, trim, dividers and noise on the channel's analog part with the code
# held, as in the noise bench.
proc fit_readout {folder corner} {
    global root
    set benches [file join $root benches]
    set deck [list "Parix model fit: readout, trim, dividers and noise" {*}[header_lines $corner] \
        ".include [channel_top $folder]" ".include [file join $benches common static.inc]" \
        "xafe vdd 0 rf ret out ov0 ov1 ov2 t0 t1 t2 t3 t4 t5 half strobe q inn inn parix_afe" \
        "vantenna antenna ret dc 0 ac 1" "rantenna antenna rf 92" \
        ".control" "set num_threads=1"]
    lappend deck {*}[string map [list SUPPLY [dict get $corner vdd]] [split {
        * LEVELS AT CODE 32 AND HALF
        op
        let ret_level = v(ret)
        let compare_level = v(xafe.vcmp)
        let gate_level = v(xafe.vg)
        let out_middle = v(out)
        print ret_level compare_level gate_level out_middle

        * TRIM STEP
        * Codes 28.5 and 36.5 keep the output off both rails.
        alter vlevel5 dc = 0
        alter vlevel4 dc = SUPPLY
        alter vlevel3 dc = SUPPLY
        alter vlevel2 dc = SUPPLY
        op
        let out_low_code = v(out)
        print out_low_code
        alter vlevel5 dc = SUPPLY
        alter vlevel4 dc = 0
        alter vlevel3 dc = 0
        op
        let out_high_code = v(out)
        print out_high_code

        * OUTPUT SWING
        * Code 0 and code 63 with the half unit drive the output into each rail.
        alter vlevel5 dc = 0
        alter vlevel2 dc = 0
        alter vlevelhalf dc = 0
        op
        let out_top = v(out)
        print out_top
        alter vlevel5 dc = SUPPLY
        alter vlevel4 dc = SUPPLY
        alter vlevel3 dc = SUPPLY
        alter vlevel2 dc = SUPPLY
        alter vlevel1 dc = SUPPLY
        alter vlevel0 dc = SUPPLY
        alter vlevelhalf dc = SUPPLY
        op
        let out_bottom = v(out)
        print out_bottom
        alter vlevel4 dc = 0
        alter vlevel3 dc = 0
        alter vlevel2 dc = 0
        alter vlevel1 dc = 0
        alter vlevel0 dc = 0

        * DIVIDERS AT THE CARRIER
        ac lin 1 200meg 200meg
        let current = (v(antenna) - v(rf))/92
        let drain_admittance = current/v(xafe.det)
        let return_admittance = -current/v(ret)
        let drain_capacitance = imag(drain_admittance)/(2*pi*200e6)
        let drain_conductance = real(drain_admittance)
        let return_capacitance = imag(return_admittance)/(2*pi*200e6)
        let return_conductance = real(return_admittance)
        let channel_resistance = real((v(rf) - v(xafe.det))/current)
        let source_ratio = abs(v(rf))
        let drain_ratio = abs(v(xafe.det))
        print drain_capacitance drain_conductance return_capacitance return_conductance
        print channel_resistance source_ratio drain_ratio

        * GAIN AND BANDWIDTH
        ac dec 40 1k 20meg
        let response = mag(v(out))
        meas ac gain_low find response at=1k
        let corner_level = gain_low/sqrt(2)
        meas ac band_edge when response=corner_level fall=1
        meas ac gain_100k find response at=100k

        * INPUT NOISE
        noise v(out) vantenna dec 20 1k 10meg
        setplot previous
        let at10k = abs(frequency/10k - 1) lt 1e-6
        let at100k = abs(frequency/100k - 1) lt 1e-6
        let at1k = abs(frequency/1k - 1) lt 1e-6
        let at1meg = abs(frequency/1meg - 1) lt 1e-6
        let noise_1k = vecmax(inoise_spectrum*at1k)
        let noise_10k = vecmax(inoise_spectrum*at10k)
        let noise_100k = vecmax(inoise_spectrum*at100k)
        let noise_1meg = vecmax(inoise_spectrum*at1meg)
        print noise_1k noise_10k noise_100k noise_1meg
        .endc
        .end
    } \n]]
    set path [file join $folder fit_readout.sp]
    spit $path [join [lmap line $deck {string trim $line}] \n]
    set values [finish_ngspice [start_ngspice $path]]

    set fit [dict create]
    foreach name {ret_level compare_level gate_level out_middle out_low_code out_high_code out_top out_bottom
                  drain_capacitance return_capacitance return_conductance channel_resistance
                  gain_low band_edge gain_100k noise_1k noise_10k noise_100k noise_1meg} {
        dict set fit $name [figure $values $name $path]
    }
    dict with fit {}
    set gain $gain_low
    set lsb [expr {($out_low_code - $out_high_code)/(8.0*$gain)}]
    dict set fit gain $gain
    dict set fit lsb $lsb
    dict set fit offset [expr {$out_middle/$gain - $ret_level + 32.5*$lsb}]
    dict set fit return_error [expr {$ret_level - $compare_level/$gain - 31.5*$lsb}]
    dict set fit return_resistance [expr {$return_conductance > 1e-6 ? 1/$return_conductance : 1e6}]
    dict set fit swing_low $out_bottom
    dict set fit swing_high [expr {[dict get $corner vdd] - $out_top}]
    if {$lsb <= 0} {error "the trim step is not positive: $lsb V"}
    return $fit
}

# Conductance of a lone detector at zero VDS: against its gate at ret, and
# against its channel potential at the operating gate bias. The gate bias of
# each code comes from the bias, reference and gate bias blocks.
proc fit_detector {folder corner readout} {
    set ret [dict get $readout ret_level]
    set deck [list "Parix model fit: gate bias and detector conductance" {*}[header_lines $corner] \
        "vdd vdd 0 {vdd}" "vss vss 0 0" \
        "xbias vdd vss iamp igb idac iref iptat pg pg parix_bias" "vamp vdd iamp 0" "vdac vdd idac 0" \
        "xrefs vdd vss iref ret vcmp parix_refs" \
        "vcode0 c0 vss 0" "vcode1 c1 vss 0" "vcode2 c2 vss 0" \
        "rcode0 c0 ov0 1k" "rcode1 c1 ov1 1k" "rcode2 c2 ov2 1k" \
        "xgbias vdd vss igb ret ov0 ov1 ov2 vg iptat parix_gbias" \
        "* PROBE DETECTOR, 1 mV ACROSS" \
        "vprobe_gate probe_gate vss 0.7" "vprobe_channel probe_channel vss $ret" \
        "vprobe_source probe_source probe_channel 0.5m" "vprobe_drain probe_drain probe_channel -0.5m" \
        "xprobe probe_source probe_gate probe_drain vss parix_det" \
        ".control" "set num_threads=1"]
    for {set code 0} {$code < 8} {incr code} {
        foreach bit {0 1 2} {
            lappend deck "alter vcode$bit dc = [expr {($code >> $bit) & 1 ? [dict get $corner vdd] : 0}]"
        }
        lappend deck "op" "let gate_$code = v(vg)" "print gate_$code" "set gate_$code = \$&gate_$code"
    }
    # ngspice variables outlive the plot of each operating point
    lappend deck {*}[string map [list RET $ret] [split {
        let low = $gate_0 - 0.15
        let high = $gate_7 + 0.05
        dc vprobe_gate $&low $&high 2m
        let gate_g = i(vprobe_drain)/1m
        wrdata gate_sweep.txt gate_g
        alter vprobe_gate dc = $gate_4
        let channel_low = RET - 0.02
        let channel_high = RET + 0.02
        dc vprobe_channel $&channel_low $&channel_high 1m
        let channel_g = i(vprobe_drain)/1m
        wrdata channel_sweep.txt channel_g
        .endc
        .end
    } \n]]
    set path [file join $folder fit_detector.sp]
    spit $path [join [lmap line $deck {string trim $line}] \n]
    set here [pwd]
    cd $folder
    set failed [catch {finish_ngspice [start_ngspice $path]} values]
    cd $here
    if {$failed} {error $values}

    set fit [dict create]
    set gates {}
    for {set code 0} {$code < 8} {incr code} {lappend gates [figure $values gate_$code $path]}

    # gate bias against code, least squares
    set sum_x 0.0; set sum_y 0.0; set sum_xx 0.0; set sum_xy 0.0
    foreach gate $gates code {0 1 2 3 4 5 6 7} {
        set sum_x [expr {$sum_x + $code}]; set sum_y [expr {$sum_y + $gate}]
        set sum_xx [expr {$sum_xx + $code*$code}]; set sum_xy [expr {$sum_xy + $code*$gate}]
    }
    set step [expr {(8*$sum_xy - $sum_x*$sum_y)/(8*$sum_xx - $sum_x*$sum_x)}]
    dict set fit gate_step $step
    dict set fit gate_base [expr {($sum_y - $step*$sum_x)/8}]
    dict set fit gates $gates

    # slopes of ln g at the operating gate bias
    set gate [lindex $gates 4]
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    set detector [detector_parameters [sweep_rows [file join $folder gate_sweep.txt]] \
        [sweep_rows [file join $folder channel_sweep.txt]] $gate $ret $kelvin]
    set n [dict get $detector slope_factor]
    set overdrive [dict get $detector overdrive]
    set g [dict get $detector g]
    set x [dict get $detector x]
    set ret_model [expr {[dict get $readout compare_level]/[dict get $readout gain] + 31.5*[dict get $readout lsb] + [dict get $readout return_error]}]
    dict set fit slope_factor $n
    dict set fit threshold [expr {[dict get $fit gate_base] + 4*$step - $ret_model - $overdrive}]
    dict set fit conductance [expr {$g/log(1 + exp($x))}]
    dict set fit detector_g $g
    return $fit
}

# Moderate inversion: n from the ratio of the channel-potential and gate
# slopes of ln g, then x from the gate slope, which is
# sigmoid(x)/(n Vt ln(1 + exp(x))). Rows are {volts siemens} pairs.
proc detector_parameters {gate_rows channel_rows gate ret kelvin} {
    lassign [log_slope $gate_rows $gate 0.01] g gate_slope
    lassign [log_slope $channel_rows $ret 0.005] g_channel channel_slope
    if {$gate_slope <= 0 || $channel_slope >= 0} {
        error "detector slopes have the wrong sign: gate $gate_slope, channel $channel_slope /V"
    }
    set vt [expr {$::boltzmann*$kelvin/1.602176634e-19}]
    set n [expr {-$channel_slope/$gate_slope}]
    set x [solve_rectifier [expr {$gate_slope*$n*$vt}]]
    return [dict create slope_factor $n x $x overdrive [expr {$x*$n*$vt}] g $g \
        gate_slope $gate_slope channel_slope $channel_slope]
}

proc sweep_rows {path} {
    set rows {}
    foreach line [split [string trim [slurp $path]] \n] {
        lassign $line x y
        if {[string is double -strict $x] && [string is double -strict $y]} {lappend rows [list $x $y]}
    }
    return $rows
}

# g at a point of a sweep, and the slope of ln g over +-span
proc log_slope {rows point span} {
    if {[llength $rows] < 5} {error "a sweep holds [llength $rows] points"}
    set value [interpolate $rows $point]
    set low [interpolate $rows [expr {$point - $span}]]
    set high [interpolate $rows [expr {$point + $span}]]
    if {$low <= 0 || $high <= 0 || $value <= 0} {error "no positive conductance near $point V"}
    return [list $value [expr {(log($high) - log($low))/(2*$span)}]]
}

proc interpolate {rows point} {
    foreach previous [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        lassign $previous x0 y0
        lassign $next x1 y1
        if {($point - $x0)*($point - $x1) <= 0 && $x1 != $x0} {
            return [expr {$y0 + ($y1 - $y0)*($point - $x0)/($x1 - $x0)}]
        }
    }
    error "$point V is outside the sweep"
}

# x such that sigmoid(x)/ln(1 + exp(x)) equals target, which falls from 1 as x rises
proc solve_rectifier {target} {
    if {$target >= 1 || $target <= 0} {error "no moderate-inversion point for a slope ratio of $target"}
    set low -40.0
    set high 200.0
    for {set step 0} {$step < 100} {incr step} {
        set x [expr {($low + $high)/2}]
        set value [expr {1/(1 + exp(-$x))/log(1 + exp($x))}]
        if {$value > $target} {set low $x} else {set high $x}
    }
    return $x
}

# Readout noise: the input spectrum less the antenna and the channel
proc fit_noise {fit corner} {
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    set sources [expr {4*$::boltzmann*$kelvin*(92 + 1/[dict get $fit detector_g])}]
    set low [expr {[dict get $fit noise_10k]**2 - $sources}]
    set high [expr {[dict get $fit noise_100k]**2 - $sources}]
    if {$high <= 0 || $low < $high} {error "readout noise is not white plus 1/f: $low, $high V^2/Hz"}
    # S(f) = white*(1 + corner/f)
    set white [expr {($high*100e3 - $low*10e3)/90e3}]
    set corner_hz [expr {($low - $white)*10e3/$white}]
    if {$white <= 0} {error "white readout noise is not positive"}

    # Readout pole: the measured band edge less the drain pole of the channel
    set edge [dict get $fit band_edge]
    set drain_pole [expr {[dict get $fit detector_g]/(2*acos(-1)*[dict get $fit drain_capacitance])}]
    set remainder [expr {2/(1 + ($edge/$drain_pole)**2) - 1}]
    if {$remainder <= 0} {error "band edge $edge Hz is above the drain pole $drain_pole Hz"}
    return [dict create readout_noise [expr {sqrt($white)}] flicker_corner $corner_hz \
        bandwidth [expr {$edge/sqrt($remainder)}]]
}

# The code that the search keeps: a bit stays while out is above vcmp
proc search_code {fit} {
    dict with fit {
        set rest [expr {$ret_level + $offset}]
        set code 0
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            set trial [expr {$code | (1 << $bit)}]
            if {$gain*($rest - $trial*$lsb) > $compare_level} {set code $trial}
        }
    }
    return $code
}

# MODEL NOISE
# The noise bench's measure on the model at mid-scale
proc model_noise {folder corner fit} {
    global root
    set card [model_card [dict replace $fit code 32] $corner]
    set deck [list "Parix model noise at the antenna" ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd] ov_code=4" {*}$card "vdd vdd 0 {vdd}" \
        "xchannel vdd 0 rf ret out ov0 ov1 ov2 clk rst_n cal done parix_channel" \
        "cload out 0 1p" "vantenna antenna ret dc 0 ac 1" "rantenna antenna rf 92" \
        ".control" "set num_threads=1" \
        ".include [file join $root benches measure noise.inc]" ".endc" ".end"]
    set path [file join $folder model_noise.sp]
    spit $path [join $deck \n]
    set values [finish_ngspice [start_ngspice $path]]
    return [dict create vn_nv [figure $values vn_nv $path] gain_100k [figure $values gain_100k $path]]
}

# Output noise over responsivity, in pW/rtHz
proc nep_pw {vn_nv resp_kvw gain} {
    return [expr {$vn_nv*$gain/$resp_kvw}]
}
