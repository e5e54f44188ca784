source [file join [pwd] benches common.tcl]

set states {0 4 8 12 16 20 24 28}

bench::run {
    # The trim holds the word through each analysis, so it runs on the truth
    # table. The transients keep the decoder's transistors.
    set handle [bench::start_lines supply_trim]
    set trimmed [bench::trim $handle]
    ngspice::stop $handle
    set handle [bench::start [bench::deck supply]]
    bench::apply_corner $handle
    trim::apply $handle [dict get $trimmed gt] [dict get $trimmed st]

    # MEAN CURRENT AT THE MACRO'S VCC AND VDDD PINS
    set currents {}
    foreach state $states {
        lassign [bench::mean_supply $handle supply_s$state $state] total vcc vddd
        puts [format "current_s%d_ma = %.4f (VCC %.4f, VDDD %.4f)" $state $total $vcc $vddd]
        lappend currents $total
    }
    ngspice::stop $handle
    puts [format "current_ma = %.4f" [measure::largest $currents]]
}
