source [file join [pwd] benches common.tcl]

# One transient walks the 32 words through the decoder's transistors
set word_ns 1.4
set window_ns 0.3316
set edge_ps 50
set method trap
# With the error control at reltol 1e-3 the step is held by this cap. 2 ps
# reads the RMS phase 0.09 degrees above 1 ps at tt (1.056 against 0.962), a
# tenth of the row's margin, in two thirds of the time (design note on bench
# time). At reltol 1e-4, before the DAC lines had drivers, 1 ps and 0.5 ps
# agreed within 0.01 degrees.
set step 2p
set reltol 1e-3

# Runs for the convergence and settling checks:
# tclsh benches/walk.tcl -step 1p, tclsh benches/walk.tcl -word 1.2
foreach {option value} $argv {
    switch -- $option {
        -step {set step $value}
        -word {set word_ns $value}
        default {
            puts stderr "usage: tclsh benches/walk.tcl ?-step STEP? ?-word NS?"
            exit 2
        }
    }
}
if {[llength $argv] % 2} {
    puts stderr "usage: tclsh benches/walk.tcl ?-step STEP? ?-word NS?"
    exit 2
}

proc word_sources {word_ns edge_ps} {
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set points [list 0 [expr {0}]]
        set level 0
        for {set word 1} {$word < 32} {incr word} {
            set next [expr {($word >> $bit) & 1}]
            if {$next != $level} {
                set start [expr {$word * $word_ns * 1e-9}]
                lappend points $start [expr {$level ? "{vddd}" : 0}] \
                    [expr {$start + $edge_ps * 1e-12}] [expr {$next ? "{vddd}" : 0}]
                set level $next
            }
        }
        set pairs {}
        foreach {time value} $points {
            lappend pairs "$time $value"
        }
        lappend lines "vp$bit p${bit}s 0 pwl([join $pairs { }])" "rp$bit p${bit}s p$bit 1k"
    }
    return $lines
}

bench::run {
    # TRIM AND AC PHASES
    set handle [bench::start_lines walk_ac]
    set trimmed [bench::trim $handle]
    bench::apply_corner $handle
    set ac {}
    for {set state 0} {$state < 32} {incr state} {
        lappend ac [lindex [phasor::measure $handle $state [list 24.125e9]] 0]
    }
    ngspice::stop $handle

    # TRANSIENT WALK
    set stop [expr {32 * $word_ns * 1e-9}]
    set handle [bench::start [bench::deck walk_tran [word_sources $word_ns $edge_ps] ""]]
    bench::apply_corner $handle
    trim::apply $handle [dict get $trimmed gt] [dict get $trimmed st]
    set waves [bench::transient $handle walk $method $step $stop [concat v(outp) v(outn) [bench::follower_vectors]] $reltol]
    ngspice::stop $handle
    if {[llength [dict get $waves time]] < 1000} {
        error "walk: only [llength [dict get $waves time]] transient points"
    }

    # PHASE OF EACH WORD FROM ITS LAST WINDOW
    set tran {}
    set floors [dict create]
    for {set word 0} {$word < 32} {incr word} {
        set stop [expr {($word + 1) * $word_ns * 1e-9}]
        set start [expr {$stop - $window_ns * 1e-9}]
        set window [measure::slice $waves $start $stop]
        set window_times {}
        set window_values {}
        foreach time [dict get $window time] p [dict get $window outp] n [dict get $window outn] {
            if {$time >= $start && $time <= $stop} {
                lappend window_times $time
                lappend window_values [expr {$p - $n}]
            }
        }
        if {[llength $window_times] < 50} {
            error "walk: word $word has only [llength $window_times] points in its window"
        }
        lappend tran [phasor::fit_sine $window_times $window_values 24.125e9]
        dict for {label fraction} [bench::follower_floor $window $start $stop] {
            dict lappend floors $label $fraction
        }
    }

    # TRANSIENT AGAINST AC, MEAN OFFSET REMOVED
    set differences [lmap z $tran a $ac {phasor::wrap_deg [expr {[phasor::phase_deg $z] - [phasor::phase_deg $a]}]}]
    set mean [expr {[tcl::mathop::+ {*}$differences] / 32.0}]
    set deviations [lmap difference $differences {expr {abs([phasor::wrap_deg [expr {$difference - $mean}]])}}]

    set amplitudes [lmap z $tran {phasor::amplitude $z}]
    foreach label [dict keys $floors] {
        puts [format "follower_%s_min_frac = %.3f" $label [measure::smallest [dict get $floors $label]]]
    }
    puts [format "follower_min_frac = %.3f" [measure::smallest [concat {*}[dict values $floors]]]]
    puts [format "rms_phase_deg = %.4f" [phasor::rms_phase_error $tran]]
    puts [format "step_error_deg = %.4f" [phasor::step_error $tran]]
    puts [format "tran_ac_deg = %.4f" [measure::largest $deviations]]
    puts [format "smallest_word_mv = %.2f" [expr {1000 * [measure::smallest $amplitudes]}]]
}
