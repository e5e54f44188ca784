source [file join [pwd] benches common.tcl]

# INJECTED CASES
# Gain is injected as a current into (positive) or out of the Q DAC reference,
# 250 uA at code 8, so Q scales by a pure ratio. Skew is a cap_cmim across both
# second-stage capacitors of the Q branch (Q lags, negative skew) or of the I
# branch (I lags, positive skew). Each injection interacts with the other and
# with the circuit's own imbalance, so both sizes are found by a Newton search
# on the measured ratio and skew before anything is judged.
set cases {
    {name plus_plus   gain 12.5  skew 6.25  skew_branch i gain_ua 65.0  side 2.76}
    {name plus_minus  gain 12.5  skew -6.25 skew_branch q gain_ua 41.0  side 4.08}
    {name minus_plus  gain -12.5 skew 6.25  skew_branch i gain_ua -20.6 side 3.85}
    {name minus_minus gain -12.5 skew -6.25 skew_branch q gain_ua -39.6 side 2.92}
}
set gain_tolerance 0.2      ;# percent
set skew_tolerance 0.1      ;# degrees
set search_steps 6

proc injection {case} {
    if {[dict get $case skew_branch] eq "q"} {
        set pairs {{xdut.xcore.xppf_mid_ip xdut.xcore.qp} {xdut.xcore.xppf_mid_in xdut.xcore.qn}}
    } else {
        set pairs {{xdut.xcore.xppf_mid_qn xdut.xcore.ip} {xdut.xcore.xppf_mid_qp xdut.xcore.in}}
    }
    set lines [list ".param inject_ua=0 inject_side=2" "iinject vcc xdut.refq dc {inject_ua*1e-6}"]
    set index 0
    foreach pair $pairs {
        lappend lines "xinject[incr index] [join $pair] cap_cmim w={inject_side*1e-6} l={inject_side*1e-6} m=1"
    }
    return $lines
}

# Every AC run leaves a plot of the whole extracted core in the simulator, and
# one case makes hundreds of them, so finished plots are dropped to keep the
# process under ngspice's data limit. Results are read from printed tables.
proc forget {handle} {
    ngspice::command $handle "destroy all"
}

# Gain mismatch (|Q|/|I| - 1, percent) and skew (degrees from 90) at nominal codes
proc mismatch {handle gain_ua side} {
    ngspice::set_params $handle [dict create inject_ua $gain_ua inject_side $side]
    trim::apply $handle 8 4
    set iq [phasor::iq $handle]
    forget $handle
    return [list [expr {100.0 * (1.0 / [dict get $iq ratio] - 1.0)}] [expr {[dict get $iq skew] - 90.0}]]
}

proc calibrate {handle case} {
    global gain_tolerance skew_tolerance search_steps
    set gain_ua [dict get $case gain_ua]
    set side [dict get $case side]
    set want_gain [dict get $case gain]
    set want_skew [dict get $case skew]
    for {set step 0} {$step < $search_steps} {incr step} {
        lassign [mismatch $handle $gain_ua $side] gain skew
        set gain_error [expr {$want_gain - $gain}]
        set skew_error [expr {$want_skew - $skew}]
        if {abs($gain_error) <= $gain_tolerance && abs($skew_error) <= $skew_tolerance} {
            return [list $gain_ua $side $gain $skew]
        }

        # JACOBIAN BY DIFFERENCES
        lassign [mismatch $handle [expr {$gain_ua + 1.0}] $side] gain_a skew_a
        lassign [mismatch $handle $gain_ua [expr {$side + 0.1}]] gain_b skew_b
        set a [expr {$gain_a - $gain}]
        set b [expr {($gain_b - $gain) / 0.1}]
        set c [expr {$skew_a - $skew}]
        set d [expr {($skew_b - $skew) / 0.1}]
        set determinant [expr {$a * $d - $b * $c}]
        if {abs($determinant) < 1e-9} {
            error "case [dict get $case name]: the injections no longer move gain and skew apart"
        }
        set gain_ua [expr {$gain_ua + ($d * $gain_error - $b * $skew_error) / $determinant}]
        set side [expr {max(1.0, $side + ($a * $skew_error - $c * $gain_error) / $determinant)}]
    }
    error [format "case %s: no injection reached %.1f %% and %.2f deg in %d steps (last %.2f %%, %.2f deg)" \
        [dict get $case name] $want_gain $want_skew $search_steps $gain $skew]
}

bench::run {
    set before_rms {}
    set after_rms {}
    set gains {}
    set skews {}
    foreach case $cases {
        set name [dict get $case name]
        set handle [bench::start_lines trim_$name [injection $case]]
        bench::apply_corner $handle

        # INJECTION, THEN BEFORE TRIM AT NOMINAL CODES
        lassign [calibrate $handle $case] gain_ua side gain_pct skew_deg
        set before_each [measure::each_figure [bench::sweep $handle] rms_phase]
        forget $handle

        # TRIM AND AFTER
        set trimmed [bench::trim $handle]
        forget $handle
        bench::apply_corner $handle
        set after_each [measure::each_figure [bench::sweep $handle] rms_phase]
        ngspice::stop $handle

        puts [format "%s: injected %+.2f uA at the Q reference, %s-branch cap_cmim %.3f um square" \
            $name $gain_ua [dict get $case skew_branch] $side]
        puts [format "%s_inject_ua = %.3f" $name $gain_ua]
        puts [format "%s_inject_side_um = %.3f" $name $side]
        puts [format "%s_gain_pct = %.3f" $name $gain_pct]
        puts [format "%s_skew_deg = %.3f" $name $skew_deg]
        puts [format "%s_before_deg = %.4f" $name [measure::smallest $before_each]]
        puts [format "%s_after_deg = %.4f" $name [measure::largest $after_each]]
        puts "$name: before [join [lmap value $before_each {format %.4f $value}]], after [join [lmap value $after_each {format %.4f $value}]] deg at 24.0, 24.125 and 24.25 GHz"
        puts [format "%s_gt = %d" $name [dict get $trimmed gt]]
        puts [format "%s_st = %d" $name [dict get $trimmed st]]
        puts [format "%s_final_skew_deg = %.3f" $name [expr {[dict get $trimmed skew_after] - 90.0}]]
        puts [format "%s_gt_i_shift_deg = %.3f" $name [dict get $trimmed gt_i_shift]]

        # CASE WINDOW AND SIGNS
        set want_gain [expr {[dict get $case gain] > 0 ? 1 : -1}]
        set want_skew [expr {[dict get $case skew] > 0 ? 1 : -1}]
        if {abs($gain_pct) < 12.0 || abs($gain_pct) > 13.0 || $gain_pct * $want_gain < 0} {
            error [format "case %s measured %.2f %% of gain mismatch, outside 12 to 13 %% with sign %+d" $name $gain_pct $want_gain]
        }
        if {abs($skew_deg) < 6.0 || abs($skew_deg) > 6.5 || $skew_deg * $want_skew < 0} {
            error [format "case %s measured %.2f deg of skew, outside 6 to 6.5 deg with sign %+d" $name $skew_deg $want_skew]
        }
        lappend before_rms {*}$before_each
        lappend after_rms {*}$after_each
        lappend gains [expr {abs($gain_pct)}]
        lappend skews [expr {abs($skew_deg)}]
    }

    puts [format "before_min_deg = %.4f" [measure::smallest $before_rms]]
    puts [format "after_max_deg = %.4f" [measure::largest $after_rms]]
    puts [format "injected_gain_pct = %.3f" [measure::smallest $gains]]
    puts [format "injected_skew_deg = %.3f" [measure::smallest $skews]]
}
