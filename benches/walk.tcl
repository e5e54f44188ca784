source [file join [pwd] benches common.tcl]

# One transient walks the 32 words through the decoder's transistors
set word_ns 1.6
set window_ns 0.3316
set edge_ps 50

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
    set handle [bench::start [bench::deck walk_ac]]
    set trimmed [trim::run $handle [bench::corner]]
    set ac {}
    for {set state 0} {$state < 32} {incr state} {
        lappend ac [lindex [phasor::measure $handle $state [list 24.125e9]] 0]
    }
    ngspice::stop $handle

    # TRANSIENT WALK
    set stop_ns [expr {32 * $word_ns}]
    set extra [word_sources $word_ns $edge_ps]
    # The transient runs for well over ten minutes at slow corners, beyond the driver's default count of polls
    set handle [ngspice::start [bench::deck walk_tran $extra ""] -seed [bench::seed] -polls 720000]
    ngspice::set_params $handle [dict create gt [dict get $trimmed gt] st [dict get $trimmed st]]
    set wave [file join [bench::env SIGNOFF_DIR] walk.txt]
    ngspice::command $handle "save outp outn\ntran 2p ${stop_ns}n 0\nwrdata $wave v(outp)-v(outn)"
    ngspice::stop $handle

    set times {}
    set values {}
    set channel [open $wave]
    while {[gets $channel line] >= 0} {
        if {[llength $line] != 2 || ![phasor::is_number [lindex $line 0]] || ![phasor::is_number [lindex $line 1]]} {
            error "walk: unparsed line in $wave: '$line'"
        }
        lappend times [lindex $line 0]
        lappend values [lindex $line 1]
    }
    close $channel
    if {[llength $times] < 1000} {
        error "walk: only [llength $times] transient points in $wave"
    }

    # PHASE OF EACH WORD FROM ITS LAST WINDOW
    set tran {}
    for {set word 0} {$word < 32} {incr word} {
        set stop [expr {($word + 1) * $word_ns * 1e-9}]
        set start [expr {$stop - $window_ns * 1e-9}]
        set window_times {}
        set window_values {}
        foreach time $times value $values {
            if {$time >= $start && $time <= $stop} {
                lappend window_times $time
                lappend window_values $value
            }
        }
        if {[llength $window_times] < 50} {
            error "walk: word $word has only [llength $window_times] points in its window"
        }
        lappend tran [phasor::fit_sine $window_times $window_values 24.125e9]
    }

    # TRANSIENT AGAINST AC, MEAN OFFSET REMOVED
    set differences [lmap z $tran a $ac {phasor::wrap_deg [expr {[phasor::phase_deg $z] - [phasor::phase_deg $a]}]}]
    set mean [expr {[tcl::mathop::+ {*}$differences] / 32.0}]
    set largest 0.0
    foreach difference $differences {
        set largest [expr {max($largest, abs([phasor::wrap_deg [expr {$difference - $mean}]]))}]
    }

    set amplitudes [lmap z $tran {phasor::amplitude $z}]
    puts [format "rms_phase_deg = %.4f" [phasor::rms_phase_error $tran]]
    puts [format "step_error_deg = %.4f" [phasor::step_error $tran]]
    puts [format "tran_ac_deg = %.4f" $largest]
    puts [format "smallest_word_mv = %.2f" [expr {1000 * [tcl::mathfunc::min {*}$amplitudes]}]]
}
