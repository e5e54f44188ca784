package require Tcl 8.6
source [file join [pwd] tcl phasor.tcl]

namespace eval vga_steps {}

# One phasor per state, in state order, from the deck's vga_phasor lines
proc vga_steps::read_phasors {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^vga_phasor\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            error "vga: malformed line '$line'"
        }
        lassign $fields - state - - re im
        if {![string is integer -strict $state] || $state < 0 || $state > 31} {
            error "vga: bad state in '$line'"
        }
        if {[dict exists $found $state]} {
            error "vga: state $state printed twice"
        }
        phasor::check_complex "state $state" [list $re $im]
        dict set found $state [list $re $im]
    }
    set phasors {}
    for {set state 0} {$state < 32} {incr state} {
        if {![dict exists $found $state]} {
            error "vga: no phasor for state $state"
        }
        lappend phasors [dict get $found $state]
    }
    return $phasors
}

proc vga_steps::report {phasors} {
    puts "state  phase_deg  step_deg  gain_db"
    for {set state 0} {$state < 32} {incr state} {
        set z [lindex $phasors $state]
        set next [lindex $phasors [expr {($state + 1) % 32}]]
        set step [phasor::wrap_deg [expr {[phasor::phase_deg $next] - [phasor::phase_deg $z]}]]
        puts [format "%5d  %9.2f  %8.2f  %7.2f" $state [phasor::phase_deg $z] $step \
            [expr {20 * log10([phasor::amplitude $z])}]]
    }
    puts [format "step_error_deg = %.4f" [phasor::step_error $phasors]]
    puts [format "vga_rms_phase_deg = %.4f" [phasor::rms_phase_error $phasors]]
    puts [format "vga_rms_gain_db = %.4f" [phasor::rms_gain_error $phasors]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set path [file join $::env(SIGNOFF_DIR) vga_phasors.txt]
        set channel [open $path r]
        set text [read $channel]
        close $channel
        vga_steps::report [vga_steps::read_phasors $text]
    } message]} {
        puts stderr "vga: $message"
        exit 1
    }
}
