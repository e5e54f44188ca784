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

# Deck of the whole macro in its fixture, written into the run folder. With
# lines set, the decoder's transistors are replaced by sources on its output
# lines (bench::lines_netlist).
proc bench::deck {name {extra {}} {state_file benches/state.sp} {held 0}} {
    variable root
    variable defaults
    set path [file join [env SIGNOFF_DIR] $name.sp]
    set params [join [lmap {key value} $defaults {string cat $key = $value}]]
    if {$held} {
        lassign [lines_netlist] top fixture
    } else {
        set top $root/spice/picvex.spice
        set fixture $root/benches/fixture.sp
    }
    set lines [list "* $name" \
        ".include [env SIGNOFF_HEADER]" \
        ".include [env SIGNOFF_NETLIST]" \
        ".param $params" \
        ".include $top" \
        ".include $fixture"]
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

# DECODER LINES FROM THE TRUTH TABLE
# Where the phase word is held through an analysis, the decoder's 282 MOS
# only cost Newton iterations (237 against 84 for an operating point at tt),
# so its 25 output lines are driven from the RTL's truth table instead. The
# subcircuit picvex_lines is picvex with the decoder instance replaced by one
# source and resistor a line, with the same instance and net names, so every
# probe path stays valid. It is written into the run folder from
# spice/picvex.spice on every run.
namespace eval bench {
    variable truth_table [file join [pwd] build decoder truth.txt]

    # Each line's resistance is the decoder's own output resistance at its
    # operating point (tt, words 12 and 21): 243 ohm low and 428 ohm high for
    # the X4 inverters on the DAC lines, 1.0 to 3.4 kohm for the X1 cells on
    # the sign and skew lines. The lines carry no DC current, so the value
    # matters only for the LO that the gates couple onto them.
    variable line_resistance {dac 330 other 1.5k}
}

# Logical lines of a SPICE file as {text where} pairs, comments dropped,
# continuations joined and .include lines followed, relative to the including
# file and then to the project's root
proc bench::read_spice {path {depth 0}} {
    variable root
    if {$depth > 8} {
        error "$path: includes nested deeper than 8"
    }
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set raw [split [read $channel] \n]
    close $channel

    set lines {}
    set number 0
    foreach text $raw {
        incr number
        set text [string trim $text]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        regsub {\s*;.*$} $text {} text
        if {[string index $text 0] eq "+"} {
            if {![llength $lines]} {
                error "$path:$number: continuation line with no line before it"
            }
            lset lines end 0 "[lindex $lines end 0] [string range $text 1 end]"
            continue
        }
        lappend lines [list $text "$path:$number"]
    }

    set result {}
    foreach entry $lines {
        lassign $entry text where
        if {[regexp -nocase {^\.include\s+(.+)$} $text -> target]} {
            set target [string trim [string trim $target] {"'}]
            if {[file pathtype $target] eq "absolute"} {
                set candidates [list $target]
            } else {
                set candidates [list [file join [file dirname $path] $target] [file join $root $target]]
            }
            set found [lsearch -inline -glob [lmap candidate $candidates {
                expr {[file readable $candidate] ? [file normalize $candidate] : ""}
            }] ?*]
            if {$found eq ""} {
                error "$where: cannot find included file $target"
            }
            lappend result {*}[read_spice $found [expr {$depth + 1}]]
        } else {
            lappend result $entry
        }
    }
    return $result
}

proc bench::ReadLogical {path} {
    return [lmap entry [read_spice $path] {lindex $entry 0}]
}

proc bench::SubcktPorts {lines name} {
    foreach text $lines {
        set words [regexp -all -inline {\S+} $text]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [string tolower [lindex $words 1]] eq $name} {
            return [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0} continue
                string tolower $word
            }]
        }
    }
    error "bench: no subcircuit $name"
}

proc bench::lines_netlist {} {
    variable root
    variable truth_table
    variable line_resistance
    set top_path [file join [env SIGNOFF_DIR] picvex_lines.spice]
    set fixture_path [file join [env SIGNOFF_DIR] fixture_lines.sp]
    set names [phasor::load_truth $truth_table]
    set decoder_ports [SubcktPorts [ReadLogical [env SIGNOFF_NETLIST]] decoder]
    foreach name $names {
        if {$name ni $decoder_ports} {
            error "bench: truth table line $name is not a port of the decoder"
        }
    }

    # PICVEX WITHOUT ITS DECODER
    set body {}
    set inside 0
    set found {}
    foreach text [ReadLogical [file join $root spice picvex.spice]] {
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "picvex"} {
            set inside 1
            lappend body [lreplace $text 1 1 picvex_lines]
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 2
            break
        }
        if {[string index $first 0] eq "x" && [string tolower [lindex $words end]] eq "decoder"} {
            if {$found ne ""} {
                error "bench: picvex has more than one decoder instance"
            }
            set found [lrange $words 1 end-1]
            continue
        }
        lappend body $text
    }
    if {$inside != 2 || $found eq ""} {
        error "bench: spice/picvex.spice has no complete picvex subcircuit with a decoder instance"
    }
    if {[llength $found] != [llength $decoder_ports]} {
        error "bench: the decoder instance gives [llength $found] nodes for [llength $decoder_ports] ports"
    }
    set nets [dict create]
    foreach port $decoder_ports node $found {
        dict set nets $port $node
    }
    set ground [dict get $nets vss]

    # ONE SOURCE AND RESISTOR A LINE
    lappend body "* DECODER LINES, driven from [file tail $truth_table]"
    foreach name $names {
        set node [dict get $nets $name]
        set resistance [dict get $line_resistance [expr {[regexp {^(im|imb|qm|qmb)[0-9]$} $name] ? "dac" : "other"}]]
        lappend body "vline_$name ${node}_line $ground dc 0" "rline_$name ${node}_line $node $resistance"
    }
    lappend body ".ends picvex_lines"
    set channel [open $top_path w]
    puts $channel "* picvex with the decoder replaced by its truth table, written by benches/common.tcl"
    puts $channel [join $body \n]
    close $channel

    # FIXTURE ON PICVEX_LINES
    set channel [open [file join $root benches fixture.sp] r]
    set text [read $channel]
    close $channel
    if {[regsub -line -nocase {^(xdut\s.*\s)picvex[ \t]*$} $text {\1picvex_lines} text] != 1} {
        error "bench: benches/fixture.sp has no single xdut picvex line"
    }
    set channel [open $fixture_path w]
    puts -nonewline $channel $text
    close $channel
    return [list $top_path $fixture_path]
}

# A run of a lines deck whose lines follow every change of the word and codes
proc bench::start_lines {name {extra {}}} {
    variable truth_table
    set handle [start [deck $name $extra benches/state.sp 1]]
    phasor::use_lines $handle $truth_table
    return $handle
}

proc bench::seed {} {
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        return $::env(SIGNOFF_SEED)
    }
    return 1
}

# True for a mismatch sample, false for the nominal die
proc bench::seed_given {} {
    return [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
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
# with Sparse (phasor::command_retry). A bench may loosen the error control
# to reltol (the deck's 1e-4 otherwise) where its figures were shown to hold
# (design note on bench time).
proc bench::transient {handle name method step stop vectors {reltol {}}} {
    set data [file join [env SIGNOFF_DIR] $name.txt]
    file delete -force $data
    phasor::check_lines $handle
    ngspice::reset $handle
    set run [join [list \
        "set wr_singlescale" "set wr_vecnames" "set numdgt=10" \
        "option method=$method" \
        {*}[expr {$reltol eq "" ? {} : [list "option reltol=$reltol"]}] \
        "save [join $vectors]" \
        "tran $step $stop 0 $step" \
        "wrdata $data [join $vectors]" \
        "destroy all"] "\n"]
    phasor::command_retry $handle $run {operating point|initial timepoint}
    set columns [lmap vector $vectors {regsub {^v\((.*)\)$} [string tolower $vector] {\1}}]
    set waves [measure::read_wrdata $data $columns]
    file delete $data
    if {abs([lindex [dict get $waves time] end] - $stop) > 1e-3 * $stop} {
        error "$name: the run ends at [lindex [dict get $waves time] end] s, not at $stop s"
    }
    return $waves
}

# SUPPLY CURRENT

# Mean current into the macro's VCC and VDDD pins over the last whole LO
# periods of a transient at one state, in mA: {total vcc vddd}. The settings
# are the supply bench's (design note on bench time).
namespace eval bench {
    variable supply_stop 1e-9
    variable supply_periods 9
    variable supply_reltol 1e-3
}

proc bench::mean_supply {handle name state} {
    variable supply_stop
    variable supply_periods
    variable supply_reltol
    phasor::set_word $handle $state
    set waves [transient $handle $name gear 2p $supply_stop {vccpin#branch vddd#branch} $supply_reltol]
    set times [dict get $waves time]
    set from [expr {$supply_stop - $supply_periods / 24.125e9}]
    set vcc [measure::average $times [dict get $waves vccpin#branch] $from $supply_stop]
    set vddd [measure::average $times [dict get $waves vddd#branch] $from $supply_stop]
    return [list [expr {1000 * ($vcc - $vddd)}] [expr {1000 * $vcc}] [expr {-1000 * $vddd}]]
}

# Current into the macro's VCC and VDDD pins at the operating point of one
# state, in mA, with the Sparse retry of phasor::measure
proc bench::op_supply {handle state} {
    phasor::set_word $handle $state
    phasor::check_lines $handle
    set command "save vccpin#branch vddd#branch\nop\nprint vccpin#branch vddd#branch\ndestroy all"
    set output [phasor::command_retry $handle $command {operating point|Timestep too small|singular|convergence}]
    set number {([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)}
    if {![regexp -line "^vccpin#branch\\s*=\\s*$number\\s*$" $output -> vcc]
            || ![regexp -line "^vddd#branch\\s*=\\s*$number\\s*$" $output -> vddd]} {
        error "bench: no supply currents in the operating point of state $state:\n$output"
    }
    return [expr {1000 * ($vcc - $vddd)}]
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
