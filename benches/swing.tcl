source [file join [pwd] benches common.tcl]

set states {0 8 16 24}
set stop 1.2e-9
set periods 10            ;# window ending at the last point
set method trap
set step 1p

# A half-step run for the convergence check: tclsh benches/swing.tcl -step 0.5p
if {[llength $argv] == 2 && [lindex $argv 0] eq "-step"} {
    set step [lindex $argv 1]
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh benches/swing.tcl ?-step STEP?"
    exit 2
}

bench::run {
    set handle [bench::start_lines swing]
    set trimmed [bench::trim $handle]
    bench::apply_corner $handle

    set amplitudes {}
    set harmonics {}
    set floors [dict create]
    set vectors [concat v(outp) v(outn) [bench::follower_vectors]]
    foreach state $states {
        set index 0
        foreach freq $bench::frequencies {
            incr index
            ngspice::set_params $handle [dict create flo $freq]
            phasor::set_word $handle $state
            set waves [bench::transient $handle swing_s${state}_f$index $method $step $stop $vectors]

            # PEAKS AND HARMONICS OVER WHOLE PERIODS
            set times [dict get $waves time]
            set output [lmap p [dict get $waves outp] n [dict get $waves outn] {expr {$p - $n}}]
            set from [expr {$stop - $periods / $freq}]
            lassign [measure::peaks $times $output $from $stop] high low
            set amplitude [expr {1000 * min(abs($high), abs($low))}]
            set first [measure::harmonic $times $output $freq $from $periods 1]
            set second [measure::harmonic $times $output $freq $from $periods 2]
            set h2 [expr {20 * log10([phasor::amplitude $second] / [phasor::amplitude $first])}]
            puts [format "amp_s%d_f%d = %.3f" $state $index $amplitude]
            puts [format "h2_s%d_f%d = %.2f" $state $index $h2]
            lappend amplitudes $amplitude
            lappend harmonics $h2

            # FOLLOWER CURRENT FLOOR
            dict for {label fraction} [bench::follower_floor $waves $from $stop] {
                dict lappend floors $label $fraction
            }
        }
    }
    ngspice::stop $handle

    foreach label [dict keys $floors] {
        puts [format "follower_%s_min_frac = %.3f" $label [measure::smallest [dict get $floors $label]]]
    }
    puts [format "follower_min_frac = %.3f" [measure::smallest [concat {*}[dict values $floors]]]]
    puts [format "amplitude_mv = %.3f" [measure::smallest $amplitudes]]
    puts [format "h2_dbc = %.2f" [measure::largest $harmonics]]
}
