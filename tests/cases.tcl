# Measurement cases: deck, then each figure with its exact answer and tolerance, or 'fails'
set known {
    keyed_step.sp       {resp_kvw 50 0.05}
    keyed_swapped.sp    {resp_kvw -50 0.05}
    keyed_garbled.sp    fails
    loop_no_crossing.sp fails
    noise_no_source.sp  fails
    cal_trimmed.sp      {code 41 0 gain 100 0.01 lsb_mv 0.4 0.001 offset_mv 0.15 0.001 offset_abs_mv 0.15 0.001 offset_pre_mv 0.95 0.001}
    cal_below.sp        {code 40 0 gain 100 0.01 lsb_mv 0.4 0.001 offset_mv -0.15 0.001 offset_abs_mv 0.15 0.001 offset_pre_mv 5.25 0.001}
    cal_low_gain.sp     {code 41 0 gain 92 0.01 lsb_mv 0.4 0.001 offset_mv 0.15 0.001 offset_abs_mv 0.15 0.001 offset_pre_mv 0.95 0.001}
    cal_no_reference.sp fails
    cal_clipped.sp      fails
    cal_gain_high.sp    fails
    cal_unfinished.sp   fails
    trim_range.sp       {u0_mv -12 0.001 u32_mv 0.4 0.001 u63_mv 13 0.001 range_mv 12 0.001}
    trim_swapped.sp     {u0_mv 11.6 0.001 u63_mv -12.4 0.001 range_mv 11.6 0.001}
    trim_off_centre.sp  {range_mv -2 0.001}
    trim_no_balance.sp  fails
    power_window.sp     {i_ua 500 0.01 p_mw 0.6 0.0001}
    power_lower.sp      {i_ua 250 0.01 p_mw 0.3 0.0001}
    power_no_supply.sp  fails
    startup_op_amp.sp   {op_err_pct 10 0.001}
    startup_op_vcmp.sp  {op_err_pct 12 0.001}
    startup_op_missing.sp fails
    startup_settle.sp   {settle_us 5 0.002}
    startup_late.sp     {settle_us 7 0.002}
    startup_slow_settle.sp {settle_slow_us 12 0.01}
    startup_unsettled.sp {settle_slow_us 50 0.002}
    startup_no_ret.sp   fails
    model_fit_known.tcl {slope_factor 1.3 0.01 overdrive 0.254 0.002 conductance_us 755.46 1}
    model_fit_garbled.tcl fails
    drift_cold.sp       {offset_mv 0.1 1e-6 offset_cold_mv -0.2 1e-6 offset_hot_mv 0.15 1e-6 drift_mv 0.3 1e-6}
    drift_hot.sp        {offset_mv 0.1 1e-6 offset_cold_mv 0.05 1e-6 offset_hot_mv 0.45 1e-6 drift_mv 0.35 1e-6}
    drift_no_hot.sp     fails
    drift_railed.sp     fails
    loop_gain_no_crossing.sp fails
}

# MODEL RECTIFIER
# Ua^2/(4 Vt) * sigmoid(x)/ln(1 + exp(x)) with x = Vov/(n Vt), times the gain
# of 10, for 20 mV peak and 200 mV of overdrive at n = 1.3 and 27 C, over 1 uW
proc rectifier_answer {} {
    set vt [expr {1.380649e-23*300.15/1.602176634e-19}]
    set x [expr {0.2/(1.3*$vt)}]
    set slope [expr {1/(1 + exp(-$x))/(log(1 + exp($x))*$vt)}]
    return [list resp_kvw [expr {10*0.02**2/4*$slope/1e-6/1e3}] 0.05]
}
lappend known model_rectifier.sp [rectifier_answer]

# TWO-POLE LOOP
# The values of loop_two_pole.sp. rin loads the divider's tap, so the loop
# gain is T(f) = t0/((1 + jf/f1)(1 + jf/f2)) with t0 = a0*beta.
proc two_pole_answers {} {
    set pi [expr {acos(-1)}]
    set a0 1e5; set f1 1e3; set f2 3e6
    set rtop 99e3; set rbottom 1e3; set rin 1e6
    set rlow [expr {$rbottom*$rin/($rbottom + $rin)}]
    set t0 [expr {$a0*$rlow/($rtop + $rlow)}]

    # crossover: (1 + u/f1^2)(1 + u/f2^2) = t0^2 with u = f^2
    set qa [expr {1.0/($f1*$f1*$f2*$f2)}]
    set qb [expr {1.0/($f1*$f1) + 1.0/($f2*$f2)}]
    set qc [expr {1 - $t0*$t0}]
    set fc [expr {sqrt((-$qb + sqrt($qb*$qb - 4*$qa*$qc))/(2*$qa))}]
    set pm [expr {180 - (atan($fc/$f1) + atan($fc/$f2))*180/$pi}]
    set a0_db [expr {20*log10($t0/sqrt((1 + 1/($f1*$f1))*(1 + 1/($f2*$f2))))}]

    # closed loop: a0/D with |D|^2 = (a - b f^2)^2 + c^2 f^2, down 3 dB from 1 kHz
    set a [expr {1 + $t0}]
    set b [expr {1.0/($f1*$f2)}]
    set c [expr {1.0/$f1 + 1.0/$f2}]
    set ref [expr {($a - $b*1e6)**2 + $c*$c*1e6}]
    set qa [expr {$b*$b}]
    set qb [expr {$c*$c - 2*$a*$b}]
    set qc [expr {$a*$a - 2*$ref}]
    set bw [expr {sqrt((-$qb + sqrt($qb*$qb - 4*$qa*$qc))/(2*$qa))}]
    set gain [expr {$a0/sqrt($ref)}]

    # The sweep has 20 points a decade, and a crossing interpolated on it is
    # within 0.5% of the exact one.
    return [list gain_1k $gain 0.01 bw_khz [expr {$bw/1e3}] [expr {$bw/1e5}] \
        a0_db $a0_db 0.01 fc_khz [expr {$fc/1e3}] [expr {$fc/1e5}] pm_deg $pm 0.3]
}
lappend known loop_two_pole.sp [two_pole_answers]

# The same loop through the loop gain measure alone, which has no bandwidth sweep
lappend known loop_gain_two_pole.sp [lrange [two_pole_answers] 6 end]

# OUTPUT LEVELS
# The gain of loop_levels_asinh.sp is 20000/cosh(2 out), and rin loads the
# divider's tap as in the two-pole case.
proc asinh_loop_answers {} {
    set rlow [expr {1e3*1e6/(1e3 + 1e6)}]
    set beta [expr {$rlow/(99e3 + $rlow)}]
    set result {}
    foreach {name out} {a0_high_db 0.70 a0_low_db 0.25} {
        lappend result $name [expr {20*log10(2e4/cosh($out/0.5)*$beta)}] 0.01
    }
    return $result
}
lappend known levels_linear.sp {level_high_mv 0 0.001 level_low_mv -4.5 0.001 out_high_v 0.7 0.0001 out_low_v 0.25 0.0001}
lappend known levels_short.sp fails
lappend known loop_levels_asinh.sp [asinh_loop_answers]
lappend known loop_levels_no_injection.sp fails

# READOUT HEADROOM
lappend known headroom_known.tcl {devices 3 0 diodes 1 0 dummies 1 0 listed 1 0 probed 1 0
    least_high_mv 55 0.001 least_high_index 1 0 least_low_mv -20 0.001 least_low_index 1 0}
lappend known headroom_no_amp.tcl fails
lappend known headroom_missing.tcl fails

# RESISTOR NOISE
# sqrt(4kTR) of 10 kOhm at 27 C, referred back through the gain of 10
set boltzmann 1.380649e-23
lappend known noise_resistor.sp \
    [list vn_nv [expr {1e9*sqrt(4*$boltzmann*300.15*10e3)}] 0.02 \
         vout_nv [expr {1e10*sqrt(4*$boltzmann*300.15*10e3)}] 0.2 referral 1 0.001]

# FLOW REPORTS
# A folder that holds the corner report and the route metrics, then each
# figure with its answer and tolerance, or 'fails'
set flow_known {
    flow_known      {setup_slack_slow_ns 19.0153 1e-9 hold_slack_slow_ns 0.3385 1e-9
                     setup_slack_fast_ns 19.6214 1e-9 hold_slack_fast_ns 0.1083 1e-9
                     route_violations 3 0}
    flow_swapped    {setup_slack_slow_ns -19.0153 1e-9 hold_slack_slow_ns 0.3385 1e-9
                     setup_slack_fast_ns 19.6214 1e-9 hold_slack_fast_ns -0.1083 1e-9
                     route_violations 0 0}
    flow_garbled    fails
    flow_incomplete fails
    flow_route_cut  fails
}
