source [file join [pwd] benches common.tcl]

set states {0 4 8 12 16 20 24 28}
set stop 1e-9
set periods 9             ;# whole LO periods ending at the last point
set reltol 1e-3           ;# the mean current holds at a looser error control (design note on bench time)

bench::run {
    set handle [bench::start [bench::deck supply]]
    set trimmed [bench::trim $handle]
    bench::apply_corner $handle

    # MEAN CURRENT AT THE MACRO'S VCC AND VDDD PINS
    set currents {}
    set from [expr {$stop - $periods / 24.125e9}]
    foreach state $states {
        phasor::set_word $handle $state
        set waves [bench::transient $handle supply_s$state gear 2p $stop {vccpin#branch vddd#branch} $reltol]
        set times [dict get $waves time]
        set vcc [measure::average $times [dict get $waves vccpin#branch] $from $stop]
        set vddd [measure::average $times [dict get $waves vddd#branch] $from $stop]
        set total [expr {1000 * ($vcc - $vddd)}]
        puts [format "current_s%d_ma = %.4f (VCC %.4f, VDDD %.4f)" $state $total [expr {1000 * $vcc}] [expr {-1000 * $vddd}]]
        lappend currents $total
    }
    ngspice::stop $handle
    puts [format "current_ma = %.4f" [measure::largest $currents]]
}
