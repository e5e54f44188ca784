package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $root tcl trim.tcl]

source [file join $here .. harness.tcl]

proc fixture {name} {
    global here
    set chan [open [file join $here $name]]
    set text [read $chan]
    close $chan
    return $text
}

proc polar {amplitude degrees} {
    set radians [expr {$degrees * acos(-1.0) / 180.0}]
    return [list [expr {$amplitude * cos($radians)}] [expr {$amplitude * sin($radians)}]]
}

# 32 phasors k x 11.25 degrees plus an offset; extra is a dict of
# state -> {phase_deg gain_db} added to single states.
proc rotation {{offset 0.0} {amplitude 1.0} {extra {}} {drift 0.0}} {
    set phasors {}
    for {set state 0} {$state < 32} {incr state} {
        set phase [expr {$offset + $state * (11.25 + $drift)}]
        set gain $amplitude
        if {[dict exists $extra $state]} {
            lassign [dict get $extra $state] phase_extra gain_db
            set phase [expr {$phase + $phase_extra}]
            set gain [expr {$gain * 10.0 ** ($gain_db / 20.0)}]
        }
        lappend phasors [polar $gain $phase]
    }
    return $phasors
}

# Samples of offset + amplitude cos(wt + phase) at count points
proc sine {count step freq offset amplitude degrees} {
    set times {}
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set time [expr {$n * $step}]
        lappend times $time
        lappend values [expr {$offset + $amplitude * cos(2 * acos(-1.0) * $freq * $time + $degrees * acos(-1.0) / 180.0)}]
    }
    return [list $times $values]
}

proc print_value {text name} {
    if {![regexp -line "^[string map {( \\( ) \\)} $name] = (\\S+)\\s*$" $text -> value]} {
        error "no '$name = ...' line in:\n$text"
    }
    return $value
}

# Runs trim::run with its report sent to a pipe and returns {result printed}.
proc trim_captured {handle restore} {
    lassign [chan pipe] reader writer
    set trim::channel $writer
    try {
        set result [trim::run $handle $restore]
    } finally {
        set trim::channel stdout
        close $writer
        set printed [read $reader]
        close $reader
    }
    return [list $result $printed]
}

proc main {} {
    global here root

    # I/Q RATIO, SKEW AND GT DIRECTION
    test "iq: |I| > |Q| gives ratio 1.2 and a lower GT" {
        set iq [phasor::iq_from [polar 1.2 10] [polar 1.0 100]]
        near ratio [dict get $iq ratio] 1.2 1e-12
        near skew [dict get $iq skew] 90.0 1e-9
        same gt [trim::predict_gt [dict get $iq ratio] 8 0.04] 4
    }
    test "iq: |Q| > |I| gives ratio 0.9 and a higher GT" {
        set iq [phasor::iq_from [polar 0.9 -20] [polar 1.0 75]]
        near ratio [dict get $iq ratio] 0.9 1e-12
        near skew [dict get $iq skew] 95.0 1e-9
        same gt [trim::predict_gt [dict get $iq ratio] 8 0.0205] 13
    }
    test "iq: skew wraps through 180 degrees" {
        set iq [phasor::iq_from [polar 1.0 170] [polar 1.0 -100]]
        near skew [dict get $iq skew] 90.0 1e-9
    }
    test "iq: ratio 1.13 gives GT 2 at 2.05 % a code, 4 at 2.6 % and 5 at 4.1 %" {
        set iq [phasor::iq_from [polar 1.13 0] [polar 1.0 90]]
        near ratio [dict get $iq ratio] 1.13 1e-12
        same "2.05 %" [trim::predict_gt 1.13 8 0.0205] 2
        same "2.6 %" [trim::predict_gt 1.13 8 0.026] 4
        same "4.1 %" [trim::predict_gt 1.13 8 0.041] 5
    }
    test "iq: GT prediction is relative to the applied code" {
        same "balanced at 4" [trim::predict_gt 1.0 4 0.0205] 4
        same "ratio 1.05 at 4" [trim::predict_gt 1.05 4 0.0205] 2
        same "ratio 0.95 at 12" [trim::predict_gt 0.95 12 0.0205] 15
        same "clamped high" [trim::predict_gt 0.7 8 0.0205] 15
        same "clamped low" [trim::predict_gt 1.5 8 0.0205] 0
    }
    test "gt step: measured from two codes in either order" {
        near "8 to 0" [trim::gt_step 1.1 8 [expr {1.1 * 0.836}] 0] 0.0205 1e-12
        near "0 to 8" [trim::gt_step [expr {1.1 * 0.836}] 0 1.1 8] [expr {(1 / 0.836 - 1) / 8}] 1e-12
        near "8 to 15" [trim::gt_step 0.95 8 [expr {0.95 * 1.1435}] 15] 0.0205 1e-12
    }
    test "gt step: a GT that lowers or holds I stops the trim" {
        fails "*GT 8 to 0 moved the I/Q ratio from 1.1000 to 1.2000*does not raise I*" {trim::gt_step 1.1 8 1.2 0}
        fails "*does not raise I*" {trim::gt_step 1.1 8 1.1 15}
        fails "*two different codes*" {trim::gt_step 1.1 8 1.0 8}
        fails "*ratio must be a positive number*" {trim::gt_step 1.1 8 garbled 0}
        fails "*GT step must be a positive number*" {trim::predict_gt 1.1 8 -0.02}
    }
    test "gt step: residual in steps" {
        near "0.483 of a step" [trim::residual_steps 0.98908163 1.1020408 0.0205] 0.483288 1e-5
        near "below balance reads the same" [trim::residual_steps 1.01091837 1.1020408 0.0205] 0.483288 1e-5
        near "twice the step halves it" [trim::residual_steps 0.98908163 1.1020408 0.041] 0.241644 1e-5
    }
    test "iq: swapped I and Q are caught" {
        fails "*skew -90.00 deg is outside 90 +- 45*" {
            phasor::iq_from [polar 1.0 100] [polar 1.2 10]
        }
    }
    test "iq: bad phasors are refused" {
        fails "*not a complex number*" {phasor::iq_from {1.0} [polar 1 90]}
        fails "*zero I or Q amplitude*" {phasor::iq_from {0 0} [polar 1 90]}
        fails "*ratio must be a positive number*" {trim::predict_gt nan 8 0.0205}
    }
    test "st: nearest 90 degrees, for either sign of the ST step" {
        same rising [trim::nearest_st {0 80.0 1 83.1 2 86.2 3 89.3 4 92.4 5 95.5 6 98.6 7 101.7}] 3
        same falling [trim::nearest_st {0 101.0 1 98.0 2 95.0 3 92.0 4 89.0 5 86.0 6 83.0 7 80.0}] 4
        same tie [trim::nearest_st {3 89.0 5 91.0 7 95.0}] 3
    }

    # SIMULATOR OUTPUT
    set freqs {24.0e9 24.125e9 24.25e9}
    test "parse: recorded three-point table" {
        set phasors [phasor::parse [fixture ac_three.txt] $freqs]
        same count [llength $phasors] 3
        near "re(24.125 GHz)" [lindex $phasors 1 0] 2.032411392798e-01 1e-15
        near "im(24.125 GHz)" [lindex $phasors 1 1] -4.59658515344e-01 1e-15
        near "im(24.25 GHz)" [lindex $phasors 2 1] -4.58719493201e-01 1e-15
    }
    test "parse: recorded one-point table" {
        set phasors [phasor::parse [fixture ac_one.txt] {24.125e9}]
        near re [lindex $phasors 0 0] 2.032411392798e-01 1e-15
    }
    test "parse: missing column" {
        fails "*column vi(outp,outn) is missing*" {phasor::parse [fixture missing_column.txt] $freqs}
    }
    test "parse: missing row" {
        fails "*row 1 (frequency 24.125e9 Hz) is missing*" {phasor::parse [fixture missing_row.txt] $freqs}
    }
    test "parse: nan value" {
        fails "*vi(outp,outn) is not a number ('nan')*" {phasor::parse [fixture nan_value.txt] $freqs}
    }
    test "parse: garbled value" {
        fails "*vr(outp,outn) is not a number ('2.0324#1392798e-01')*" {phasor::parse [fixture garbled.txt] $freqs}
    }
    test "parse: no table at all" {
        fails "*no table header*" {phasor::parse "Doing analysis at TEMP = 27.000000" $freqs}
    }
    test "parse: rows at other frequencies" {
        fails "*row 1 is at 2.412500000000e+10 Hz, expected 24.1e9 Hz*" {
            phasor::parse [fixture ac_three.txt] {24.0e9 24.1e9 24.25e9}
        }
    }
    test "ac: command for one and three points" {
        same one [phasor::ac_command {24.125e9}] "ac lin 1 24.125e9 24.125e9"
        same three [phasor::ac_command $freqs] "ac lin 3 24.0e9 24.25e9"
        fails "*not evenly spaced*" {phasor::ac_command {24.0e9 24.2e9 24.25e9}}
    }

    # 32-STATE METRICS
    test "metrics: perfect rotation gives 0" {
        set phasors [rotation]
        near "phase rms" [phasor::rms_phase_error $phasors] 0.0 1e-9
        near "gain rms" [phasor::rms_gain_error $phasors] 0.0 1e-9
        near "step" [phasor::step_error $phasors] 0.0 1e-9
    }
    test "metrics: offsets of 37 and 175 degrees and a gain of 2 are removed" {
        foreach offset {37.0 175.0 -179.0} {
            set phasors [rotation $offset 2.0]
            near "phase rms at $offset" [phasor::rms_phase_error $phasors] 0.0 1e-9
            near "gain rms at $offset" [phasor::rms_gain_error $phasors] 0.0 1e-9
            near "step at $offset" [phasor::step_error $phasors] 0.0 1e-9
        }
    }
    test "metrics: single state errors of 3.2 degrees and 1 dB" {
        # one error d among 32 states has an RMS about the mean of d sqrt(31)/32
        set phasors [rotation 10.0 0.5 {5 {3.2 0.0} 9 {0.0 1.0}}]
        near "phase rms" [phasor::rms_phase_error $phasors] [expr {3.2 * sqrt(31) / 32}] 1e-9
        near "gain rms" [phasor::rms_gain_error $phasors] [expr {sqrt(31) / 32}] 1e-9
        near "step" [phasor::step_error $phasors] 3.2 1e-9
    }
    test "metrics: step error across 31 -> 0" {
        # 0.1 degree too much per step leaves 11.25 - 3.1 for the last step
        set phasors [rotation 170.0 1.0 {} 0.1]
        near "step" [phasor::step_error $phasors] 3.1 1e-9
    }
    test "metrics: wrong length and non-numbers are refused" {
        set phasors [rotation]
        fails "*expected 32 state phasors, got 31*" {phasor::rms_phase_error [lrange $phasors 0 30]}
        fails "*expected 32 state phasors, got 31*" {phasor::rms_gain_error [lrange $phasors 0 30]}
        fails "*expected 32 state phasors, got 33*" {phasor::step_error [concat $phasors {{1 0}}]}
        set bad [lreplace $phasors 7 7 {0.5 abc}]
        fails "*state 7 is not a complex number*" {phasor::rms_phase_error $bad}
        fails "*state 7 is not a complex number*" {phasor::rms_gain_error $bad}
        fails "*state 7 is not a complex number*" {phasor::step_error $bad}
    }

    # SINE FIT
    test "fit_sine: amplitude 0.7 at +40 degrees with an offset" {
        set freq 24.125e9
        lassign [sine 157 0.37e-12 $freq 0.3 0.7 40.0] times values
        set z [phasor::fit_sine $times $values $freq]
        near amplitude [phasor::amplitude $z] 0.7 1e-9
        near phase [phasor::phase_deg $z] 40.0 1e-7
    }
    test "fit_sine: a swapped sign reads -140 degrees, not +40" {
        set freq 24.125e9
        lassign [sine 100 0.41e-12 $freq 0.0 -0.7 40.0] times values
        set z [phasor::fit_sine $times $values $freq]
        near phase [phasor::phase_deg $z] -140.0 1e-7
        set sine [phasor::fit_sine $times [lmap value $values {expr {-$value}}] $freq]
        near "phase of the sign-corrected sine" [phasor::phase_deg $sine] 40.0 1e-7
    }
    test "fit_sine: bad samples are refused" {
        fails "*2 times and 3 values*" {phasor::fit_sine {0 1} {1 2 3} 1e9}
        fails "*not a number*" {phasor::fit_sine {0 1e-12 2e-12} {1 nan 3} 1e9}
        fails "*singular fit*" {phasor::fit_sine {0 0 0 0} {1 2 3 4} 1e9}
    }

    # NGSPICE RUN
    test "ngspice: option temp after reset sets the temperature" {
        set handle [ngspice::start [file join $here temperature.cir]]
        try {
            near "v(a) at 27 C" [print_value [ngspice::command $handle "op\nprint v(a)"] v(a)] 1.0 1e-9
            ngspice::set_temperature $handle 77
            near "v(a) at 77 C" [print_value [ngspice::command $handle "op\nprint v(a)"] v(a)] 1.5 1e-9
            ngspice::reset $handle
            near "v(a) at 77 C after reset" [print_value [ngspice::command $handle "op\nprint v(a)"] v(a)] 1.5 1e-9
            ngspice::set_temperature $handle -23
            near "v(a) at -23 C" [print_value [ngspice::command $handle "op\nprint v(a)"] v(a)] 0.5 1e-9
            same "temperature" [ngspice::temperature $handle] -23
        } finally {
            ngspice::stop $handle
        }
    }
    test "ngspice: one mismatch sample per ngspice run across resets" {
        set values {}
        foreach seed {3 3 4} {
            set handle [ngspice::start [file join $here mismatch.cir] -seed $seed]
            try {
                set first [print_value [ngspice::command $handle "op\nprint v(a)"] v(a)]
                ngspice::reset $handle
                near "v(a) after reset" [print_value [ngspice::command $handle "op\nprint v(a)"] v(a)] $first 0
                ngspice::set_params $handle {state 5}
                near "v(a) after alterparam" [print_value [ngspice::command $handle "op\nprint v(a)"] v(a)] $first 0
                lappend values $first
            } finally {
                ngspice::stop $handle
            }
        }
        same "seed 3 twice" [lindex $values 0] [lindex $values 1]
        if {[lindex $values 0] == [lindex $values 2]} {
            error "seeds 3 and 4 gave the same sample [lindex $values 0]"
        }
    }
    test "ngspice: error lines stop a command" {
        set handle [ngspice::start [file join $here temperature.cir]]
        try {
            fails "*'frobnicate' failed*no such command*" {ngspice::command $handle frobnicate}
            fails "*Error: parameter 'nosuch' not found*" {ngspice::alterparam $handle nosuch 1}
            fails "*meas*failed*" {ngspice::command $handle "op\nmeas dc level find v(a) at=5"}
            fails "*vector outp is not available*" {ngspice::command $handle "op\nprint v(outp)"}
            fails "*parameter vddd was never set*" {phasor::measure $handle 0 {24.125e9}}
            near "run still usable" [print_value [ngspice::command $handle "op\nprint v(a)"] v(a)] 1.0 1e-9
        } finally {
            ngspice::stop $handle
        }
    }
    test "ngspice: a process that ends is reported" {
        set handle [ngspice::start [file join $here temperature.cir]]
        fails "*process ended during 'quit'*" {ngspice::command $handle quit}
        fails "*no ngspice run*" {ngspice::stop $handle}
    }
    test "ngspice: a command that prints past its line count is stopped" {
        set handle [ngspice::start [file join $here temperature.cir] -lines 200]
        fails "*more than 200 lines of output*process killed*" {ngspice::command $handle "tran 1p 1n\nprint v(a)"}
        fails "*no ngspice run*" {ngspice::stop $handle}
    }
    test "ngspice: pins need the level parameter and a real source" {
        set handle [ngspice::start [file join $here fake_rotator.cir]]
        try {
            fails "*parameter vddd was never set*" {ngspice::set_pins $handle {vp0 1}}
            fails "*pin vp0 must be 0 or 1*" {ngspice::set_pins $handle {vp0 2}}
            ngspice::set_params $handle {vddd 1.1}
            fails "*no such device*" {ngspice::set_pins $handle {vnosuch 1}}
        } finally {
            ngspice::stop $handle
        }
    }
    test "ngspice: pins hold over resets and follow the level" {
        set handle [ngspice::start [file join $here fake_rotator.cir]]
        try {
            ngspice::set_params $handle {vddd 1.1 gt 8}
            ngspice::set_pins $handle {vgt0 1 vgt3 0}
            near "GT 1 from the pins" [print_value [ngspice::command $handle "op\nprint v(gtcode)"] v(gtcode)] 1.0 1e-9
            ngspice::reset $handle
            near "GT 1 after reset" [print_value [ngspice::command $handle "op\nprint v(gtcode)"] v(gtcode)] 1.0 1e-9
            ngspice::set_params $handle {vddd 1.3}
            near "pin at the new level" [print_value [ngspice::command $handle "op\nprint v(gt0)"] v(gt0)] 1.3 1e-9
            same "pins kept" [dict get [ngspice::pins $handle] vgt0] 1
        } finally {
            ngspice::stop $handle
        }
    }
    test "ngspice: a broken deck fails at start" {
        fails "*Run Spice anyway*" {ngspice::start [file join $here broken.cir]}
        fails "*not readable*" {ngspice::start [file join $here no_such_deck.cir]}
    }

    # TRIM ON THE FAKE ROTATOR
    # The deck runs at 85 C with vdd 2.25 and vddd 1.32, so the expected codes
    # only come out if the trim sets 27 C, 2.5 V and 1.2 V.
    set corner {temp 85 vdd 2.25 vddd 1.32}
    # The fake DAC gives 2.05 % a code (gtstep), as the drawn circuit measured,
    # and the trim measures that step at GT 0 or 15 before it predicts.
    # ratio0 1.08, skew0 +5, +2.7 deg per ST code, at GT 8:
    #   skew(ST) = 95 + 2.7 (ST - 4), nearest 90 at ST = 2 (89.6)
    #   ratio at ST 2 = 1.08 / 0.98 = 1.102041, I high, so the step is read at GT 0:
    #   1.102041 x 0.836, step 0.0205, GT = round(8 + (1/1.102041 - 1)/0.0205) = round(3.48) = 3
    #   after: ratio 1.08 x 0.8975 / 0.98 = 0.989082, 0.483 of a step, I turned by
    #   0.312 x (3 - 8) = -1.56, skew 91.16
    # ratio0 0.93, skew0 -6, -2.5 deg per ST code:
    #   skew(ST) = 84 - 2.5 (ST - 4), so ST = 2 (89.0)
    #   ratio at ST 2 = 0.948980, I low, step read at GT 15, GT = round(10.62) = 11
    #   after: ratio 0.93 x 1.0615 / 0.98 = 1.007342, 0.377 of a step, I turned by +0.936
    # ratio0 1.5, skew0 +10, +2.4 deg per ST code: both codes end at 0
    #   skew(ST) = 100 + 2.4 (ST - 4), nearest at ST = 0 (90.4)
    #   ratio at ST 0 = 1.5625, GT = round(-9.56), clamped to 0
    #   after: ratio 1.5 x 0.836 / 0.96 = 1.30625, I turned by -2.496, skew 92.896
    # ratio0 1.2, skew0 +1.5, +2.7 deg per ST code, I turned by 1 deg per GT code:
    #   skew(ST) = 91.5 + 2.7 (ST - 4), nearest at ST = 3 (88.8)
    #   ratio at ST 3 = 1.212121, GT = round(-0.54) clamped to 0, 0.537 of a step
    #   left and no code beyond, so GT 0 stays with its warning
    #   after: ratio 1.2 x 0.836 / 0.99 = 1.013333, I turned by -8, skew 96.8
    #   GT set before the skew search would turn I by -8 first and keep ST = 0.
    # ratio0 1.0, skew0 +0.05: the first step moves away, the search turns at
    #   once and passes 90 at ST = 3 (87.35), so ST = 4 is kept with GT = 8
    # ratio0 1.0, skew0 -0.05, -2.7 deg per code: ST = 3 passes 90 at once
    #   (92.65), so ST = 4 is kept
    # ratio0 0.93, skew0 -0.05, a DAC that bows by -0.1 % a code squared:
    #   GT 15 reads 1 + 7 x 0.0205 - 49 x 0.001, a step of 0.0135, so the
    #   prediction is round(8 + 0.075269/0.0135) = 14, where the ratio is
    #   0.93 x 1.087 = 1.01091, 0.869 of the measured step; GT 13 gives
    #   0.93 x 1.0775 = 1.002075, nearer balance, and is kept
    # The search steps towards 90 degrees and stops once the skew has passed
    # it; a first step away from 90 turns it round. Paths: 4 5 3 2, 4 3 2 1,
    # 4 5 3 2 1 0 (end of range), 4 5 3, 4 5 3, 4 3 and 4 3.
    set cases {
        {ratio0 1.08 skew0 5 stepdeg 2.7}   {gt 3 st 2 ratio_after 0.989081633 skew_after 91.16 shift -1.56 residual 0.483288 warnings 0 path {4 5 3 2}}
        {ratio0 0.93 skew0 -6 stepdeg -2.5} {gt 11 st 2 ratio_after 1.007341837 skew_after 88.064 shift 0.936 residual 0.377393 warnings 0 path {4 3 2 1}}
        {ratio0 1.5 skew0 10 stepdeg 2.4}   {gt 0 st 0 ratio_after 1.30625 skew_after 92.896 shift -2.496 residual 9.560976 warnings 2 path {4 5 3 2 1 0}}
        {ratio0 1.2 skew0 1.5 stepdeg 2.7 iphase 1.0} {gt 0 st 3 ratio_after 1.013333333 skew_after 96.8 shift -8.0 residual 0.536585 warnings 1 path {4 5 3}}
        {ratio0 1.0 skew0 0.05 stepdeg 2.7} {gt 8 st 4 ratio_after 1.0 skew_after 90.05 shift 0.0 residual 0.0 warnings 0 path {4 5 3}}
        {ratio0 1.0 skew0 -0.05 stepdeg -2.7} {gt 8 st 4 ratio_after 1.0 skew_after 89.95 shift 0.0 residual 0.0 warnings 0 path {4 3}}
        {ratio0 0.93 skew0 -0.05 stepdeg -2.7 gtbow -0.001} {gt 13 st 4 ratio_after 1.002075 skew_after 88.39 shift 1.56 residual 0.165273 warnings 0 path {4 3}}
    }
    foreach {injected expected} $cases {
        test "trim: fake rotator with $injected" [list apply {{here injected expected corner} {
            set handle [ngspice::start [file join $here fake_rotator.cir]]
            try {
                dict for {name value} $injected {
                    ngspice::alterparam $handle $name $value
                }
                lassign [trim_captured $handle $corner] result printed
                same gt [dict get $result gt] [dict get $expected gt]
                same st [dict get $result st] [dict get $expected st]
                near ratio_before [dict get $result ratio_before] [dict get $injected ratio0] 1e-9
                near skew_before [dict get $result skew_before] [expr {90 + [dict get $injected skew0]}] 1e-6
                near ratio_after [dict get $result ratio_after] [dict get $expected ratio_after] 1e-6
                near skew_after [dict get $result skew_after] [dict get $expected skew_after] 1e-6
                near "I turned by the final GT step" [dict get $result gt_i_shift] [dict get $expected shift] 1e-6
                near "ratio left in GT steps" [dict get $result residual_steps] [dict get $expected residual] 1e-5
                near "ratio_residual_steps line" [print_value $printed ratio_residual_steps] [dict get $expected residual] 1e-4
                same "warning count" [llength [dict get $result warnings]] [dict get $expected warnings]
                same "gt_code line" [print_value $printed gt_code] [dict get $expected gt]
                same "st_code line" [print_value $printed st_code] [dict get $expected st]
                near "skew_after line" [print_value $printed skew_after] [dict get $expected skew_after] 1e-5
                near "gt_i_shift_deg line" [print_value $printed gt_i_shift_deg] [dict get $expected shift] 1e-5
                if {[dict get $expected warnings] && ![regexp -line {^warning: gt_code = (0|15) is at the end} $printed]} {
                    error "no end-of-range warning printed:\n$printed"
                }

                # codes measured at GT 8, in the order of the search
                set stepdeg [dict get $injected stepdeg]
                set skew0 [dict get $injected skew0]
                dict for {code skew} [dict get $result st_skews] {
                    near "skew at ST $code" $skew [expr {90 + $skew0 + $stepdeg * ($code - 4)}] 1e-6
                }
                same "ST codes" [dict keys [dict get $result st_skews]] [dict get $expected path]
                same "second measurement at the kept ST" [dict get $result skew_middle] \
                    [dict get $result st_skews [dict get $expected st]]

                # corner back, codes held: the ratio scales by 1.58 x 0.9 / 1.1
                same temperature [ngspice::temperature $handle] 85
                set iq [phasor::iq $handle]
                near "ratio at the corner" [dict get $iq ratio] [expr {[dict get $result ratio_after] * 1.58 * 0.9 / 1.1}] 1e-6
                near "skew at the corner" [dict get $iq skew] [dict get $result skew_after] 1e-6
            } finally {
                ngspice::stop $handle
            }
        }} $here $injected $expected $corner]
    }
    test "trim: swapped I and Q stop the trim" {
        set handle [ngspice::start [file join $here fake_rotator.cir]]
        try {
            ngspice::alterparam $handle skew0 -180
            fails "trim stopped: *skew -90.00 deg is outside 90 +- 45*" {trim_captured $handle $corner}
            same "temperature put back" [ngspice::temperature $handle] 85
        } finally {
            ngspice::stop $handle
        }
    }
    test "trim: script prints the codes" {
        set printed [exec tclsh [file join $root tcl trim.tcl] [file join $here fake_rotator.cir]]
        same gt_code [print_value $printed gt_code] 3
        same st_code [print_value $printed st_code] 2
        near ratio_before [print_value $printed ratio_before] 1.08 1e-6
    }
}

if {[catch main message]} {
    incr failed
    puts "FAIL runner: $message"
}
puts "trim: $passed passed, $failed failed"
exit [expr {$failed > 0}]
