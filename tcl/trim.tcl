package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] phasor.tcl]

namespace eval trim {
    variable gt_range {0 15}
    variable gt_nominal 8
    variable st_range {0 7}
    variable st_nominal 4
    variable refine_limit 2        ;# extra GT codes tried after the prediction
    variable gt_sources {vgt0 vgt1 vgt2 vgt3}     ;# GT0 to GT3 in the fixture
    variable st_sources {vst0 vst1 vst2}

    # TRIM CONDITIONS
    variable temperature 27
    variable vdd 2.5
    variable vddd 1.2

    variable channel stdout
}

# GT code that brings |I| to |Q|, given the ratio |I|/|Q| measured at gt_now
# and the relative change of |I| per code.
proc trim::predict_gt {ratio gt_now step} {
    variable gt_range
    foreach {name value} [list "I/Q ratio" $ratio "GT step" $step] {
        if {![phasor::is_number $value] || $value <= 0} {
            error "trim: $name must be a positive number, got '$value'"
        }
    }
    if {![string is integer -strict $gt_now]} {
        error "trim: GT code must be an integer, got '$gt_now'"
    }
    set code [expr {round($gt_now + (1.0 / $ratio - 1.0) / $step)}]
    lassign $gt_range low high
    return [expr {max($low, min($high, $code))}]
}

# Relative change of |I| per GT code between two codes, from the ratios
# measured at each. GT must raise I; anything else stops the trim.
proc trim::gt_step {ratio_from gt_from ratio_to gt_to} {
    foreach value [list $ratio_from $ratio_to] {
        if {![phasor::is_number $value] || $value <= 0} {
            error "trim: I/Q ratio must be a positive number, got '$value'"
        }
    }
    if {$gt_to == $gt_from} {
        error "trim: the GT step needs two different codes, got $gt_from twice"
    }
    set step [expr {($ratio_to / $ratio_from - 1.0) / ($gt_to - $gt_from)}]
    if {$step <= 0} {
        error [format "trim: GT %d to %d moved the I/Q ratio from %.4f to %.4f, so GT does not raise I" \
            $gt_from $gt_to $ratio_from $ratio_to]
    }
    return $step
}

# Ratio left after the trim in units of one GT step at the ratio of gt_from
proc trim::residual_steps {ratio_after ratio_from step} {
    return [expr {abs($ratio_after - 1.0) / ($ratio_from * $step)}]
}

# ST code whose skew is nearest 90 degrees; a tie goes to the code nearer
# the nominal one. skews is a dict of code -> skew in degrees.
proc trim::nearest_st {skews} {
    variable st_nominal
    if {[dict size $skews] == 0} {
        error "trim: no ST skew measured"
    }
    set best {}
    dict for {code skew} $skews {
        if {![phasor::is_number $skew]} {
            error "trim: skew at ST $code is not a number: '$skew'"
        }
        set key [list [expr {abs($skew - $phasor::skew_nominal)}] [expr {abs($code - $st_nominal)}] $code]
        if {$best eq "" || [Before $key $best]} {
            set best $key
        }
    }
    return [lindex $best 2]
}

proc trim::Before {left right} {
    foreach a $left b $right {
        if {$a < $b} {return 1}
        if {$a > $b} {return 0}
    }
    return 0
}

proc trim::apply {handle gt st} {
    variable gt_sources
    variable st_sources
    variable gt_range
    variable st_range
    set pins {}
    foreach {sources code range} [list $gt_sources $gt $gt_range $st_sources $st $st_range] {
        lassign $range low high
        if {![string is integer -strict $code] || $code < $low || $code > $high} {
            error "trim: code $code is outside $low..$high"
        }
        set bit 0
        foreach source $sources {
            dict set pins $source [expr {($code >> $bit) & 1}]
            incr bit
        }
    }
    ngspice::set_pins $handle $pins
    phasor::drive_lines $handle
}

proc trim::Procedure {handle} {
    variable gt_nominal
    variable st_nominal
    variable gt_range
    variable st_range
    variable refine_limit
    variable temperature
    variable vdd
    variable vddd

    # NOMINAL CODES AT TRIM CONDITIONS
    ngspice::set_temperature $handle $temperature
    ngspice::set_params $handle [dict create vdd $vdd vddd $vddd]
    apply $handle $gt_nominal $st_nominal
    set before [phasor::iq $handle]

    # SKEW SEARCH
    # ST steps from the nominal code towards 90 degrees and stops once the
    # skew has passed it. A higher code lowers the skew in this filter, so
    # that way is tried first; a first step that moves the skew away from
    # 90 degrees turns the search round.
    set target $phasor::skew_nominal
    set skews [dict create $st_nominal [dict get $before skew]]
    set measured [dict create $st_nominal $before]
    lassign $st_range low high
    set side [expr {[dict get $before skew] > $target ? 1 : -1}]
    set direction $side
    set turned 0
    set code $st_nominal
    while {[dict get $before skew] != $target} {
        set next [expr {$code + $direction}]
        if {$next < $low || $next > $high} {
            break
        }
        apply $handle $gt_nominal $next
        set iq [phasor::iq $handle]
        dict set skews $next [dict get $iq skew]
        dict set measured $next $iq
        set offset [expr {[dict get $iq skew] - $target}]
        if {$offset * $side <= 0} {
            break
        }
        if {!$turned && $code == $st_nominal
                && abs($offset) >= abs([dict get $before skew] - $target)} {
            set turned 1
            set direction [expr {-$direction}]
            continue
        }
        set code $next
    }
    set st [nearest_st $skews]

    # GT FROM THE RATIO AT THE KEPT ST
    # The search's own measurement at the kept code, still at GT = 8, is the
    # second measurement. The GT step is then measured at the end code on the
    # side that the correction needs, so the prediction follows the circuit.
    set middle [dict get $measured $st]
    set ratio_middle [dict get $middle ratio]
    lassign $gt_range gt_low gt_high
    set probe_code [expr {$ratio_middle > 1.0 ? $gt_low : $gt_high}]
    apply $handle $probe_code $st
    set probe_i [lindex [phasor::measure $handle $phasor::i_state [list $phasor::center_frequency]] 0]
    set probe_ratio [expr {[phasor::amplitude $probe_i] / [phasor::amplitude [dict get $middle q]]}]
    set step [gt_step $ratio_middle $gt_nominal $probe_ratio $probe_code]
    set gt [predict_gt $ratio_middle $gt_nominal $step]
    apply $handle $gt $st
    set after [phasor::iq $handle]

    # A DAC that is not straight can leave more than half a step; the next
    # code towards balance is then tried, at most refine_limit times.
    set tried [dict create $gt $after]
    for {set count 0} {$count < $refine_limit} {incr count} {
        set ratio_after [dict get $after ratio]
        if {[residual_steps $ratio_after $ratio_middle $step] <= 0.5} {
            break
        }
        set next [expr {$gt + ($ratio_after > 1.0 ? -1 : 1)}]
        if {$next < $gt_low || $next > $gt_high || [dict exists $tried $next]} {
            break
        }
        apply $handle $next $st
        set candidate [phasor::iq $handle]
        dict set tried $next $candidate
        if {abs([dict get $candidate ratio] - 1.0) >= abs($ratio_after - 1.0)} {
            apply $handle $gt $st
            break
        }
        set gt $next
        set after $candidate
    }

    set i_shift [phasor::wrap_deg [expr {[phasor::phase_deg [dict get $after i]] - [phasor::phase_deg [dict get $middle i]]}]]
    return [dict create gt $gt st $st \
        ratio_before [dict get $before ratio] skew_before [dict get $before skew] \
        ratio_middle $ratio_middle skew_middle [dict get $middle skew] \
        ratio_after [dict get $after ratio] skew_after [dict get $after skew] \
        gt_probe $probe_code ratio_probe $probe_ratio gt_step $step \
        residual_steps [residual_steps [dict get $after ratio] $ratio_middle $step] \
        gt_i_shift $i_shift st_skews $skews middle $middle after $after probe_i $probe_i]
}

# Puts the caller's conditions back: a dict with any of temp, vdd, vddd.
proc trim::Restore {handle restore} {
    if {[dict exists $restore temp]} {
        ngspice::set_temperature $handle [dict get $restore temp]
    }
    set params [dict remove $restore temp]
    if {[dict size $params]} {
        ngspice::set_params $handle $params
    } else {
        ngspice::reset $handle
    }
}

proc trim::warnings {result} {
    variable gt_range
    variable st_range
    set lines {}
    foreach {name key range} [list gt_code gt $gt_range st_code st $st_range] {
        set code [dict get $result $key]
        if {$code in $range} {
            lappend lines "warning: $name = $code is at the end of its range [join $range ..]"
        }
    }
    return $lines
}

proc trim::report {result} {
    variable channel
    puts $channel "gt_code = [dict get $result gt]"
    puts $channel "st_code = [dict get $result st]"
    dict for {code skew} [dict get $result st_skews] {
        puts $channel [format "skew_st%d = %.6f" $code $skew]
    }
    foreach name {ratio_before skew_before ratio_middle skew_middle ratio_probe ratio_after skew_after} {
        puts $channel [format "%s = %.6f" $name [dict get $result $name]]
    }
    puts $channel "gt_probe_code = [dict get $result gt_probe]"
    puts $channel [format "gt_step_pct = %.4f" [expr {100 * [dict get $result gt_step]}]]
    puts $channel [format "ratio_residual_steps = %.4f" [dict get $result residual_steps]]
    puts $channel [format "gt_i_shift_deg = %.6f" [dict get $result gt_i_shift]]
    foreach line [warnings $result] {
        puts $channel $line
    }
    flush $channel
}

# Trims one ngspice run and leaves the codes applied. Any failed measurement
# raises an error. restore holds the corner's temp, vdd and vddd, which are
# set again once the trim is done or has failed.
proc trim::run {handle {restore {}}} {
    if {[llength $restore] % 2 || [llength [dict keys [dict remove $restore temp vdd vddd]]]} {
        error "trim: restore must be a dict of temp, vdd and vddd, got '$restore'"
    }
    try {
        set result [Procedure $handle]
    } on error {message options} {
        if {[dict size $restore]} {
            catch {Restore $handle $restore}
        }
        return -options $options "trim stopped: $message"
    }
    if {[dict size $restore]} {
        Restore $handle $restore
    }
    dict set result warnings [warnings $result]
    report $result
    return $result
}

# SCRIPT
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {1 3} || ([llength $argv] == 3 && [lindex $argv 1] ne "-seed")} {
        puts stderr "usage: tclsh trim.tcl DECK ?-seed N?"
        exit 2
    }
    set start_options {}
    if {[llength $argv] == 3} {
        set start_options [list -seed [lindex $argv 2]]
    }
    if {[catch {
        set handle [ngspice::start [lindex $argv 0] {*}$start_options]
        trim::run $handle
        ngspice::stop $handle
    } message]} {
        puts stderr $message
        exit 1
    }
}
