source [file join [pwd] benches common.tcl]

# GT codes of the sweep at state 0, besides the trimmed one
set sweep_codes {0 8 15}

# Supply states, as in the supply bench
set supply_states {0 4 8 12 16 20 24 28}
set decoder_ma 0.0001     ;# the decoder at a held word, VDDD, supply bench at tt

# The decoder's output lines come from its truth table. The comparison run
# keeps its transistors: tclsh benches/rotate.tcl -decoder
set held 1
if {$argv eq "-decoder"} {
    set held 0
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh benches/rotate.tcl ?-decoder?"
    exit 2
}

bench::run {
    if {$held} {
        set handle [bench::start_lines rotate]
    } else {
        set handle [bench::start [bench::deck rotate]]
    }
    set trimmed [bench::trim $handle]
    set gt [dict get $trimmed gt]
    set st [dict get $trimmed st]

    # GT SWEEP AT STATE 0
    # Still at trim conditions. Q does not move with GT, so the trim's last
    # measurement gives it, and the trim's own phasors give GT = 8, the code
    # where it read the GT step and the trimmed code.
    set q [dict get $trimmed after q]
    set known [dict create 8 [dict get $trimmed middle i] [dict get $trimmed gt_probe] [dict get $trimmed probe_i] \
        $gt [dict get $trimmed after i]]
    set swept [dict create]
    foreach code [lsort -integer -unique [concat $sweep_codes $gt]] {
        if {[dict exists $known $code]} {
            set i [dict get $known $code]
        } else {
            trim::apply $handle $code $st
            set i [lindex [phasor::measure $handle 0 {24.125e9}] 0]
        }
        dict set swept $code [dict create ratio [expr {[phasor::amplitude $i] / [phasor::amplitude $q]}] \
            phase [phasor::phase_deg $i]]
        puts [format "gt_sweep: GT %2d  I/Q %.5f  I phase %8.3f deg" $code \
            [dict get $swept $code ratio] [dict get $swept $code phase]]
    }
    trim::apply $handle $gt $st
    set reach [measure::gt_reach $swept 0 8 15 $gt]

    # ROTATION AT THE CORNER
    bench::apply_corner $handle
    set by_frequency [bench::sweep $handle]

    # SUPPLY CURRENT AT TT
    # The operating point of each supply state at the trimmed codes, plus the
    # LO's share: the mean current of one transient at state 0 less its
    # operating point. The decoder's own current at a held word was taken once
    # from the supply bench's transient with its transistors (0.0001 mA at
    # VDDD, supply, tt), far below a tenth of the row's margin, and is added
    # as that constant. The nominal die prints the same at GT = 15.
    set corner_tt [expr {[bench::env SIGNOFF_CORNER] eq "tt"}]
    if {$corner_tt} {
        set at_codes [lmap state $supply_states {bench::op_supply $handle $state}]
        set at_gt15 {}
        if {![bench::seed_given]} {
            trim::apply $handle 15 $st
            set at_gt15 [lmap state $supply_states {bench::op_supply $handle $state}]
            trim::apply $handle $gt $st
        }
        lassign [bench::mean_supply $handle rotate_supply [lindex $supply_states 0]] transient vcc vddd
        set share [expr {$transient - [lindex $at_codes 0] + $decoder_ma}]
    }
    ngspice::stop $handle

    # STATE TABLE AT 24.125 GHZ
    set phasors [lindex $by_frequency 1]
    set channel [open [file join [bench::env SIGNOFF_DIR] phasors.txt] w]
    set state 0
    foreach z $phasors {
        puts $channel [format "%d %.9e %.9e" $state {*}$z]
        incr state
    }
    close $channel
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
    puts [format "gt_i_phase_deg = %.4f" [dict get $reach i_phase]]
    puts [format "gt_reach_low_pct = %.3f" [dict get $reach low]]
    puts [format "gt_reach_high_pct = %.3f" [dict get $reach high]]
    if {$corner_tt} {
        puts [format "supply_op_ma = %.4f (states %s: %s)" [measure::largest $at_codes] \
            [join $supply_states ,] [join [lmap value $at_codes {format %.4f $value}] {, }]]
        puts [format "supply_share_ma = %.4f (transient at state %d %.4f, VCC %.4f, VDDD %.4f)" \
            $share [lindex $supply_states 0] $transient $vcc $vddd]
        puts [format "supply_ma = %.4f" [expr {[measure::largest $at_codes] + $share}]]
        if {[llength $at_gt15]} {
            puts [format "supply_gt15_ma = %.4f" [expr {[measure::largest $at_gt15] + $share}]]
        }
    }
}
