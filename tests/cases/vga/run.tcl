package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
cd $root
source [file join $root benches vga_steps.tcl]

source [file join $here .. harness.tcl]

# Deck output with state k at 11.25 k + offset degrees and the given amplitude,
# with the phase of one state moved by extra degrees
proc deck_text {{moved -1} {extra 0.0} {offset 30.0} {order {}}} {
    set pi [expr {acos(-1.0)}]
    if {$order eq {}} {
        for {set state 0} {$state < 32} {incr state} {lappend order $state}
    }
    set lines [list "Circuit: * vga" "Doing analysis at TEMP = 27"]
    foreach state $order {
        set angle [expr {11.25 * $state + $offset}]
        if {$state == $moved} {set angle [expr {$angle + $extra}]}
        set re [expr {2.5 * cos($angle * $pi / 180.0)}]
        set im [expr {2.5 * sin($angle * $pi / 180.0)}]
        lappend lines "vga_phasor $state 15 0 $re $im"
    }
    return [join $lines \n]
}

# CASES

test "ideal states give no step error" {
    near step_error [phasor::step_error [vga_steps::read_phasors [deck_text]]] 0.0 1e-9
}

test "a state moved by 2 degrees gives 2 degrees" {
    near step_error [phasor::step_error [vga_steps::read_phasors [deck_text 7 2.0]]] 2.0 1e-9
}

test "a state moved the other way gives the same" {
    near step_error [phasor::step_error [vga_steps::read_phasors [deck_text 7 -3.0]]] 3.0 1e-9
}

test "the step from 31 to 0 counts" {
    near step_error [phasor::step_error [vga_steps::read_phasors [deck_text 0 4.0]]] 4.0 1e-9
}

test "two states swapped give a 22.5 degree error" {
    set order {}
    for {set state 0} {$state < 32} {incr state} {lappend order $state}
    set text [deck_text -1 0.0 30.0 $order]
    set text [string map {"vga_phasor 3 " "vga_phasor X " "vga_phasor 4 " "vga_phasor 3 "} $text]
    set text [string map {"vga_phasor X " "vga_phasor 4 "} $text]
    near step_error [phasor::step_error [vga_steps::read_phasors $text]] 22.5 1e-9
}

test "states printed out of order are put in order" {
    set order {}
    for {set state 31} {$state >= 0} {incr state -1} {lappend order $state}
    near step_error [phasor::step_error [vga_steps::read_phasors [deck_text 9 1.5 30.0 $order]]] 1.5 1e-9
}

test "an offset near 180 degrees changes nothing" {
    near step_error [phasor::step_error [vga_steps::read_phasors [deck_text 12 2.5 179.0]]] 2.5 1e-9
}

test "a missing state fails" {
    set text [join [lrange [split [deck_text] \n] 0 end-1] \n]
    fails "*no phasor for state 31*" {vga_steps::read_phasors $text}
}

test "a state printed twice fails" {
    set text "[deck_text]\nvga_phasor 5 8 12 1.0 2.0"
    fails "*printed twice*" {vga_steps::read_phasors $text}
}

test "a garbled number fails" {
    set text [string map {"vga_phasor 6 15 0 " "vga_phasor 6 15 0 nan"} [deck_text]]
    fails "*state 6*" {vga_steps::read_phasors $text}
}

test "a short line fails" {
    set text "[join [lrange [split [deck_text] \n] 0 end-1] \n]\nvga_phasor 31 3 15 1.0"
    fails "*malformed*" {vga_steps::read_phasors $text}
}

test "a state out of range fails" {
    set text "[deck_text]\nvga_phasor 32 3 15 1.0 2.0"
    fails "*bad state*" {vga_steps::read_phasors $text}
}

test "empty output fails" {
    fails "*no phasor for state 0*" {vga_steps::read_phasors ""}
}

puts "vga: $passed passed, $failed failed"
exit [expr {$failed > 0}]
