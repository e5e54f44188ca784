package require Tcl 8.6
set root [pwd]
source [file join $root tcl ngspice.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl measure.tcl]

namespace eval bench {
    variable root [pwd]
    variable frequencies {24.0e9 24.125e9 24.25e9}
    variable defaults {gt 8 st 4 iref 50u lo 0.2 flo 24.125e9 state 0 rvcc 0.1 kick 0 kickcm 0 tkick 0}
}

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bench: $name is not set; run the bench through signoff"
    }
    return $::env($name)
}

# Deck of the whole macro in its fixture, written into the run folder
proc bench::deck {name {extra {}} {state_file benches/state.sp}} {
    variable root
    variable defaults
    set path [file join [env SIGNOFF_DIR] $name.sp]
    set params [join [lmap {key value} $defaults {string cat $key = $value}]]
    set lines [list "* $name" \
        ".include [env SIGNOFF_HEADER]" \
        ".include [env SIGNOFF_NETLIST]" \
        ".param $params" \
        ".include $root/spice/picvex.spice" \
        ".include $root/benches/fixture.sp"]
    if {$state_file ne ""} {
        lappend lines ".include $root/$state_file"
    }
    # KLU halves the time of every operating point; no bench here runs .noise, which it breaks
    lappend lines ".options klu" {*}$extra ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc bench::seed {} {
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        return $::env(SIGNOFF_SEED)
    }
    return 1
}

proc bench::corner {} {
    return [dict create temp [env SIGNOFF_TEMP] vdd [env SIGNOFF_VDD] vddd [env SIGNOFF_VDDD]]
}

proc bench::start {deck args} {
    return [ngspice::start $deck -seed [seed] {*}$args]
}

# Trims at 27 C and nominal supply, as production does, and leaves the run
# at trim conditions with the codes applied
proc bench::trim {handle} {
    return [trim::run $handle]
}

proc bench::apply_corner {handle} {
    set corner [corner]
    ngspice::set_temperature $handle [dict get $corner temp]
    ngspice::set_params $handle [dict remove $corner temp]
}

# The 32 states at every frequency, as a list of phasor lists by frequency
proc bench::sweep {handle} {
    variable frequencies
    set by_state {}
    for {set state 0} {$state < 32} {incr state} {
        lappend by_state [phasor::measure $handle $state $frequencies]
    }
    set by_frequency {}
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        lappend by_frequency [lmap row $by_state {lindex $row $index}]
    }
    return $by_frequency
}

# Worst of the three frequencies for each figure
proc bench::figures {by_frequency} {
    return [measure::worst_figures $by_frequency]
}

proc bench::run {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "bench failed: $message"
        exit 1
    }
}
