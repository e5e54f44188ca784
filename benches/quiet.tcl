source [file join [pwd] benches common.tcl]

# Kicks with the LO off: a differential pulse at the LO input alone, then a
# common-mode pulse, a current into the input coil's centre tap and a current
# step on VCC, 4.1 ns apart
set kick_time 0.2e-9
set kick_spacing 4.1e-9
set runs {
    differential {stop 4.2e-9  kicks {input}             params {kick 0.2 kickcm 0 kicktap 0 kicksupply 0}}
    common       {stop 12.4e-9 kicks {common tap supply} params {kick 0 kickcm 0.2 kicktap 1e-3 kicksupply 0.1}}
}
# With the LO off the error control sets the step below this cap wherever
# something moves. 10 ps read the same ringing as 2 ps (quiet, tt) in a third
# of the time.
set step 10p
# The error control's reltol of 1e-3 read the same ringing as 1e-4 within a
# thousandth of the limit (0.000155 against 0.000269 mV differential, 0.1533
# against 0.1527 mV single-ended, quiet at tt) in 30 % less time.
set reltol 1e-3
set probes {outp outn xdut.fp xdut.fn xdut.xcore.xvgai_ep xdut.xcore.xvgai_en xdut.xcore.xvgaq_ep xdut.xcore.xvgaq_en}

set extra {
    ".param kicktap=0 kicksupply=0"
    "itap 0 xdut.xinbuf.ct pulse(0 {kicktap} 4.3n 10p 10p 20p 1)"
    "isupply 0 vcc pulse(0 {kicksupply} 8.4n 10p 10p 20p 1)"
}

bench::run {
    set handle [bench::start_lines quiet $extra]
    set trimmed [bench::trim $handle]
    bench::apply_corner $handle

    set ring {}
    set ring_cm {}
    foreach state {0 4} {
        foreach {name run} $runs {
            ngspice::set_params $handle [dict merge {lo 0 rvcc 1 tkick 0.2e-9} [dict get $run params]]
            phasor::set_word $handle $state

            # Gear at a 2 ps step damps a 40 GHz ring by six decades in 3 ns, so a
            # slowly growing oscillation would never reach the window. The
            # trapezoidal rule keeps a growing mode growing at any step.
            set stop [dict get $run stop]
            set waves [bench::transient $handle quiet_s${state}_$name trap $step $stop [lmap probe $probes {string cat v( $probe )}] $reltol]
            set times [dict get $waves time]
            set output [lmap p [dict get $waves outp] n [dict get $waves outn] {expr {$p - $n}}]

            # WINDOWS 3 TO 4 NS AFTER EACH KICK
            set index 0
            foreach kick [dict get $run kicks] {
                set start [expr {$kick_time + $index * $kick_spacing}]
                set from [expr {$start + 3e-9}]
                set to [expr {$start + 4e-9}]
                lassign [measure::peaks $times $output $from $to] high low
                set differential [expr {1000 * max(abs($high), abs($low))}]
                set single {}
                foreach probe $probes {
                    lappend single [expr {1000 * [measure::excursion $times [dict get $waves $probe] \
                        [expr {$start - 0.1e-9}] $start $from $to]}]
                }
                set single [measure::largest $single]
                puts [format "ring_s%d_%s = %.6f" $state $kick $differential]
                puts [format "ring_cm_s%d_%s = %.6f" $state $kick $single]
                lappend ring $differential
                lappend ring_cm $single
                incr index
            }
        }
    }
    ngspice::stop $handle
    puts [format "ring_mv = %.6f" [measure::largest $ring]]
    puts [format "ring_cm_mv = %.6f" [measure::largest $ring_cm]]
}
