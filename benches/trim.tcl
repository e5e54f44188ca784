source [file join [pwd] benches common.tcl]

# INJECTED CASES
# Gain is injected as a current into (positive) or out of the Q DAC reference,
# 50 uA at code 8, so Q scales by a pure ratio. Skew is a cap_cmim across both
# second-stage capacitors of the Q branch (Q lags, negative skew) or of the I
# branch (I lags, positive skew).
set cases {
    {name plus_plus   gain_ua 10.6  skew_branch i side 2.10}
    {name plus_minus  gain_ua 5.13  skew_branch q side 3.71}
    {name minus_plus  gain_ua -5.95 skew_branch i side 2.96}
    {name minus_minus gain_ua -9.89 skew_branch q side 2.69}
}

proc injection {case} {
    set gain [dict get $case gain_ua]
    set side [dict get $case side]
    set lines [list "iinject vcc xdut.refq dc ${gain}u"]
    if {[dict get $case skew_branch] eq "q"} {
        set pairs {{xdut.xppf.mid_ip xdut.qp} {xdut.xppf.mid_in xdut.qn}}
    } else {
        set pairs {{xdut.xppf.mid_qn xdut.ip} {xdut.xppf.mid_qp xdut.in}}
    }
    set index 0
    foreach pair $pairs {
        lappend lines "xinject[incr index] [join $pair] cap_cmim w=${side}u l=${side}u m=1"
    }
    return $lines
}

bench::run {
    set before_rms {}
    set after_rms {}
    set gains {}
    set skews {}
    foreach case $cases {
        set name [dict get $case name]
        set handle [bench::start [bench::deck trim_$name [injection $case]]]

        # BEFORE TRIM, NOMINAL CODES
        ngspice::set_params $handle [dict create gt 8 st 4]
        set iq [phasor::iq $handle]
        set gain_pct [expr {100.0 * (1.0 / [dict get $iq ratio] - 1.0)}]
        set skew_deg [expr {[dict get $iq skew] - 90.0}]
        set before [bench::figures [bench::sweep $handle]]

        # TRIM AND AFTER
        set trimmed [trim::run $handle [bench::corner]]
        set after [bench::figures [bench::sweep $handle]]
        ngspice::stop $handle

        puts [format "%s: injected %+.1f uA at the Q reference, %s-branch cap %.2f um square" \
            $name [dict get $case gain_ua] [dict get $case skew_branch] [dict get $case side]]
        puts [format "%s_gain_pct = %.3f" $name $gain_pct]
        puts [format "%s_skew_deg = %.3f" $name $skew_deg]
        puts [format "%s_before_deg = %.4f" $name [dict get $before rms_phase]]
        puts [format "%s_after_deg = %.4f" $name [dict get $after rms_phase]]
        puts [format "%s_gt = %d" $name [dict get $trimmed gt]]
        puts [format "%s_st = %d" $name [dict get $trimmed st]]
        puts [format "%s_final_skew_deg = %.3f" $name [expr {[dict get $trimmed skew_after] - 90.0}]]

        # CASE WINDOW AND SIGNS
        set want_gain [expr {[dict get $case gain_ua] > 0 ? 1 : -1}]
        set want_skew [expr {[dict get $case skew_branch] eq "i" ? 1 : -1}]
        if {abs($gain_pct) < 12.0 || abs($gain_pct) > 13.0 || $gain_pct * $want_gain < 0} {
            error [format "case %s measured %.2f %% of gain mismatch, outside 12 to 13 %% with sign %+d" $name $gain_pct $want_gain]
        }
        if {abs($skew_deg) < 6.0 || abs($skew_deg) > 6.5 || $skew_deg * $want_skew < 0} {
            error [format "case %s measured %.2f deg of skew, outside 6 to 6.5 deg with sign %+d" $name $skew_deg $want_skew]
        }
        lappend before_rms [dict get $before rms_phase]
        lappend after_rms [dict get $after rms_phase]
        lappend gains [expr {abs($gain_pct)}]
        lappend skews [expr {abs($skew_deg)}]
    }

    puts [format "before_min_deg = %.4f" [tcl::mathfunc::min {*}$before_rms]]
    puts [format "after_max_deg = %.4f" [tcl::mathfunc::max {*}$after_rms]]
    puts [format "injected_gain_pct = %.3f" [tcl::mathfunc::min {*}$gains]]
    puts [format "injected_skew_deg = %.3f" [tcl::mathfunc::min {*}$skews]]
}
