source [file join [pwd] benches common.tcl]

bench::run {
    set handle [bench::start_lines reach]

    # TRIM CONDITIONS
    # The corner keeps its process and passives, and runs at the trim's
    # temperature and supplies, because that is where the skew search works.
    ngspice::set_temperature $handle $trim::temperature
    ngspice::set_params $handle [dict create vdd $trim::vdd vddd $trim::vddd]

    # SKEW AT EVERY ST CODE, GT = 8
    set skews {}
    foreach st {0 1 2 3 4 5 6 7} {
        trim::apply $handle $trim::gt_nominal $st
        set iq [phasor::iq $handle]
        lappend skews [dict get $iq skew]
        puts [format "skew_st%d = %.4f" $st [dict get $iq skew]]
        puts [format "ratio_st%d = %.5f" $st [dict get $iq ratio]]
    }
    ngspice::stop $handle

    # REACH ABOUT ST = 4
    set first [lindex $skews 0]
    set last [lindex $skews 7]
    if {$first == $last} {
        error "reach: ST = 0 and ST = 7 give the same skew"
    }
    set direction [expr {$last > $first ? 1.0 : -1.0}]
    set middle [lindex $skews 4]
    set low [expr {$direction * ($middle - $first)}]
    set high [expr {$direction * ($last - $middle)}]
    set steps {}
    for {set st 1} {$st < 8} {incr st} {
        lappend steps [expr {$direction * ([lindex $skews $st] - [lindex $skews $st-1])}]
    }
    set mean [expr {[tcl::mathop::+ {*}$steps] / 7.0}]
    puts [format "skew_low_deg = %.4f" $low]
    puts [format "skew_high_deg = %.4f" $high]
    puts [format "step_max_deg = %.4f" [tcl::mathfunc::max {*}$steps]]
    puts [format "step_min_deg = %.4f" [tcl::mathfunc::min {*}$steps]]
    puts [format "step_ratio = %.4f" [expr {[tcl::mathfunc::max {*}$steps] / $mean}]]
}
