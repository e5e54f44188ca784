source [file join [pwd] benches common.tcl]

bench::run {
    set handle [bench::start [bench::deck rotate]]
    set trimmed [trim::run $handle [bench::corner]]
    set by_frequency [bench::sweep $handle]
    ngspice::stop $handle

    # STATE TABLE AT 24.125 GHZ
    set phasors [lindex $by_frequency 1]
    set phases [lmap z $phasors {phasor::phase_deg $z}]
    set offset 0.0
    for {set state 0} {$state < 32} {incr state} {
        set offset [expr {$offset + [phasor::wrap_deg [expr {[lindex $phases $state] - 11.25 * $state}]]}]
    }
    set offset [expr {$offset / 32}]
    set gains [lmap z $phasors {expr {20 * log10([phasor::amplitude $z])}}]
    set mean_gain [expr {[tcl::mathop::+ {*}$gains] / 32.0}]
    puts "state  phase_deg  error_deg  gain_db  gain_error_db"
    for {set state 0} {$state < 32} {incr state} {
        set error [phasor::wrap_deg [expr {[lindex $phases $state] - 11.25 * $state - $offset}]]
        puts [format "%5d  %9.2f  %9.2f  %7.2f  %13.2f" $state [expr {11.25 * $state + $error}] $error \
            [lindex $gains $state] [expr {[lindex $gains $state] - $mean_gain}]]
    }

    set worst [bench::figures $by_frequency]
    puts [format "rms_phase_deg = %.4f" [dict get $worst rms_phase]]
    puts [format "rms_gain_db = %.4f" [dict get $worst rms_gain]]
    puts [format "step_error_deg = %.4f" [dict get $worst step_error]]
}
