package require Tcl 8.6
set root [pwd]
source [file join $root tcl ngspice.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl measure.tcl]

namespace eval bench {
    variable root [pwd]
    variable frequencies {24.0e9 24.125e9 24.25e9}
    variable defaults {gt 8 st 4 iref 50u lo 0.2 flo 24.125e9 state 0 rvcc 0.1 kick 0 kickcm 0 tkick 0}

    # EMITTER FOLLOWERS
    variable followers {
        inbuf_p xinbuf.xqf1   inbuf_n xinbuf.xqf2
        vgai_p xcore.xvgai_xqfp     vgai_n xcore.xvgai_xqfn
        vgaq_p xcore.xvgaq_xqfp     vgaq_n xcore.xvgaq_xqfn
        outbuf_p xoutbuf.xqo1 outbuf_n xoutbuf.xqo2
    }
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

# TRANSIENTS

proc bench::follower_vectors {} {
    variable followers
    return [lmap {label path} $followers {string cat @q.xdut. $path .qnpn13g2\[ie\]}]
}

# Runs one transient in an open run and returns its waveforms by
# measure::read_wrdata. A transient that follows another one in the same
# run starts from a point that is no operating point (the supply bench read
# 31.4 mA where the circuit draws 25.8), so every transient begins with a
# reset. The reset puts gear back, so the method is set again just before
# the run. A run whose operating point KLU misses is made again from a reset
# with Sparse, as in phasor::measure. A bench may loosen the error control
# to reltol (the deck's 1e-4 otherwise) where its figures were shown to hold
# (design note on bench time).
proc bench::transient {handle name method step stop vectors {reltol {}}} {
    set data [file join [env SIGNOFF_DIR] $name.txt]
    file delete -force $data
    ngspice::reset $handle
    set run [join [list \
        "set wr_singlescale" "set wr_vecnames" "set numdgt=10" \
        "option method=$method" \
        {*}[expr {$reltol eq "" ? {} : [list "option reltol=$reltol"]}] \
        "save [join $vectors]" \
        "tran $step $stop 0 $step" \
        "wrdata $data [join $vectors]" \
        "destroy all"] "\n"]
    if {[catch {ngspice::command $handle $run} output options]} {
        if {![regexp {operating point|initial timepoint} $output]} {
            return -options $options $output
        }
        ngspice::reset $handle
        set failed [catch {ngspice::command $handle "option sparse\n$run"} output options]
        ngspice::reset $handle
        if {$failed} {
            return -options $options $output
        }
        incr phasor::retries
    }
    set columns [lmap vector $vectors {regsub {^v\((.*)\)$} [string tolower $vector] {\1}}]
    set waves [measure::read_wrdata $data $columns]
    file delete $data
    if {abs([lindex [dict get $waves time] end] - $stop) > 1e-3 * $stop} {
        error "$name: the run ends at [lindex [dict get $waves time] end] s, not at $stop s"
    }
    return $waves
}

# Smallest emitter current of each follower over a window, as a fraction of
# its mean over the same window
proc bench::follower_floor {waves from to} {
    variable followers
    set times [dict get $waves time]
    set floor [dict create]
    foreach {label path} $followers vector [follower_vectors] {
        set current [dict get $waves [string tolower $vector]]
        set mean [measure::average $times $current $from $to]
        if {$mean == 0} {
            error "follower $label carries no current"
        }
        lassign [measure::peaks $times $current $from $to] high low
        set smallest [expr {$mean > 0 ? $low : -$high}]
        dict set floor $label [expr {$smallest / abs($mean)}]
    }
    return $floor
}

proc bench::run {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "bench failed: $message"
        exit 1
    }
    if {$phasor::retries} {
        puts "note: $phasor::retries operating points converged only after a reset"
    }
}
