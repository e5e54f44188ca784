package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval phasor {
    variable state_count 32
    variable state_step 11.25      ;# degrees
    variable i_state 0
    variable q_state 8
    variable center_frequency 24.125e9
    variable skew_nominal 90.0     ;# Q leads I, degrees
    variable skew_window 45.0      ;# a swapped I and Q reads -90

    variable word_sources {vp0 vp1 vp2 vp3 vp4}    ;# P0 to P4 in the fixture
    variable skew_sources {vst0 vst1 vst2}         ;# ST0 to ST2
    variable print_command "print col vr(outp,outn) vi(outp,outn)"
    variable columns {Index frequency vr(outp,outn) vi(outp,outn)}

    variable pi [expr {acos(-1.0)}]
    variable retries 0             ;# operating points found only after a reset

    # DECODER LINES
    variable truth {}              ;# "word st" -> {line bit ...}
    variable line_prefix v.xdut.vline_
    variable lines                 ;# handle -> 1 once its lines follow the pins
}

# NUMBERS

proc phasor::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc phasor::check_complex {what z} {
    if {[llength $z] != 2 || ![is_number [lindex $z 0]] || ![is_number [lindex $z 1]]} {
        error "phasor: $what is not a complex number {re im}: '$z'"
    }
}

proc phasor::amplitude {z} {
    check_complex phasor $z
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

proc phasor::phase_deg {z} {
    variable pi
    check_complex phasor $z
    lassign $z re im
    if {$re == 0 && $im == 0} {
        error "phasor: phase of a zero phasor is undefined"
    }
    return [expr {atan2($im, $re) * 180.0 / $pi}]
}

# Wraps an angle in degrees into (-180, 180].
proc phasor::wrap_deg {angle} {
    set wrapped [expr {fmod($angle, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

# AC ANALYSIS

proc phasor::ac_command {freqs} {
    set count [llength $freqs]
    if {$count == 0} {
        error "phasor: no frequency given"
    }
    foreach freq $freqs {
        if {![is_number $freq] || $freq <= 0} {
            error "phasor: bad frequency '$freq'"
        }
    }
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    if {$count > 1} {
        set spacing [expr {($last - $first) / ($count - 1.0)}]
        if {$spacing <= 0} {
            error "phasor: frequencies must rise: $freqs"
        }
        set index 0
        foreach freq $freqs {
            if {abs($freq - ($first + $index * $spacing)) > 1e-9 * $last} {
                error "phasor: frequencies are not evenly spaced, so one 'ac lin' cannot give them: $freqs"
            }
            incr index
        }
    }
    return "ac lin $count $first $last"
}

# Reads the table printed by phasor::print_command and returns one {re im}
# per requested frequency, in the order given.
proc phasor::parse {text freqs} {
    variable columns

    set header {}
    set rows [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match -* [lindex $words 0]]} {
            continue
        }
        if {[lindex $words 0] eq "Index"} {
            if {$header ne ""} {
                error "phasor: a second table header in the simulator output: '$line'"
            }
            set header $words
            continue
        }
        if {$header eq "" || ![string is integer -strict [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != [llength $header]} {
            error "phasor: row has [llength $words] fields where the header has [llength $header]: '$line'"
        }
        foreach word [lrange $words 1 end] name [lrange $header 1 end] {
            if {![is_number $word]} {
                error "phasor: $name is not a number ('$word') in row '$line'"
            }
        }
        set index [lindex $words 0]
        if {[dict exists $rows $index]} {
            error "phasor: row $index printed twice"
        }
        dict set rows $index [lrange $words 1 end]
    }

    if {$header eq ""} {
        error "phasor: no table header '$columns' in the simulator output"
    }
    foreach name $columns {
        if {$name ni $header} {
            error "phasor: column $name is missing from the simulator output (header: $header)"
        }
    }
    if {$header ne $columns} {
        error "phasor: unexpected columns in the simulator output: $header"
    }

    set result {}
    set index 0
    foreach freq $freqs {
        if {![dict exists $rows $index]} {
            error "phasor: row $index (frequency $freq Hz) is missing from the simulator output"
        }
        lassign [dict get $rows $index] printed re im
        if {abs($printed - $freq) > 1e-6 * $freq} {
            error "phasor: row $index is at $printed Hz, expected $freq Hz"
        }
        lappend result [list [expr {double($re)}] [expr {double($im)}]]
        incr index
    }
    if {[dict size $rows] != [llength $freqs]} {
        error "phasor: [dict size $rows] rows printed for [llength $freqs] frequencies"
    }
    return $result
}

# DECODER TRUTH TABLE
# A deck whose picvex has the decoder replaced by sources on its output lines
# (bench::lines_netlist) takes every line from the table written by the RTL.
proc phasor::load_truth {path} {
    variable truth
    if {![file readable $path]} {
        error "phasor: cannot read the decoder truth table $path (make build/decoder/truth.txt)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set header {}
    set table [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {$header eq ""} {
            set header $words
            if {[lrange $header 0 1] ne {p st} || [llength $header] < 3} {
                error "phasor: $path: header must start with 'p st' and name the lines, got '$line'"
            }
            continue
        }
        if {[llength $words] != [llength $header]} {
            error "phasor: $path: row has [llength $words] fields for [llength $header] columns: '$line'"
        }
        foreach word $words {
            if {![string is integer -strict $word]} {
                error "phasor: $path: not a number in row '$line'"
            }
        }
        lassign $words word st
        foreach bit [lrange $words 2 end] {
            if {$bit ni {0 1}} {
                error "phasor: $path: line level must be 0 or 1 in row '$line'"
            }
        }
        if {[dict exists $table "$word $st"]} {
            error "phasor: $path: word $word, ST $st listed twice"
        }
        set row {}
        foreach name [lrange $header 2 end] bit [lrange $words 2 end] {
            lappend row $name $bit
        }
        dict set table "$word $st" $row
    }
    for {set word 0} {$word < 32} {incr word} {
        for {set st 0} {$st < 8} {incr st} {
            if {![dict exists $table "$word $st"]} {
                error "phasor: $path: no row for word $word, ST $st"
            }
        }
    }
    set truth $table
    return [lrange $header 2 end]
}

proc phasor::use_lines {handle path} {
    variable lines
    load_truth $path
    set lines($handle) 0
}

proc phasor::lines_mode {handle} {
    variable lines
    return [info exists lines($handle)]
}

proc phasor::Code {pins sources} {
    set code 0
    set bit 0
    foreach source $sources {
        if {![dict exists $pins $source]} {
            return {}
        }
        incr code [expr {[dict get $pins $source] << $bit}]
        incr bit
    }
    return $code
}

# Sets every decoder line from the word and ST pins last applied. Until both
# are known the lines are left alone, and measure refuses to run.
proc phasor::drive_lines {handle} {
    variable lines
    variable truth
    variable line_prefix
    variable word_sources
    variable skew_sources
    if {![lines_mode $handle]} {
        return
    }
    set pins [ngspice::pins $handle]
    set word [Code $pins $word_sources]
    set st [Code $pins $skew_sources]
    if {$word eq "" || $st eq ""} {
        return
    }
    set drive {}
    dict for {name bit} [dict get $truth "$word $st"] {
        dict set drive $line_prefix$name $bit
    }
    ngspice::set_pins $handle $drive
    set lines($handle) 1
}

proc phasor::check_lines {handle} {
    variable lines
    if {[lines_mode $handle] && !$lines($handle)} {
        error "phasor: the decoder lines of $handle were never driven (word or ST not set)"
    }
}

proc phasor::set_word {handle state} {
    variable state_count
    variable word_sources
    if {![string is integer -strict $state] || $state < 0 || $state >= $state_count} {
        error "phasor: state must be 0..[expr {$state_count - 1}], got '$state'"
    }
    set pins {}
    set bit 0
    foreach source $word_sources {
        dict set pins $source [expr {($state >> $bit) & 1}]
        incr bit
    }
    ngspice::set_pins $handle $pins
    drive_lines $handle
}

# Runs a block of commands. KLU misses a few operating points that Sparse
# finds (the LPB diode in the bias, with the Q reference pulled low), so a
# block that fails with a message matching pattern is run once more from a
# reset with Sparse, and the next reset puts the deck's KLU back.
proc phasor::command_retry {handle text pattern} {
    variable retries
    if {[catch {ngspice::command $handle $text} output options]} {
        if {![regexp $pattern $output]} {
            return -options $options $output
        }
        ngspice::reset $handle
        set failed [catch {ngspice::command $handle "option sparse\n$text"} output options]
        ngspice::reset $handle
        if {$failed} {
            return -options $options $output
        }
        incr retries
    }
    return $output
}

# Sets the rotator state, runs AC and returns one phasor per frequency,
# with the Sparse retry of command_retry.
proc phasor::measure {handle state freqs} {
    variable print_command
    set ac [ac_command $freqs]
    set_word $handle $state
    check_lines $handle
    # Only the output is kept, and every plot is dropped once read, because a
    # run of 60 points of the extracted core otherwise fills ngspice's 4 GB.
    set ac "save outp outn\n$ac"
    set output [command_retry $handle "$ac\n$print_command\ndestroy all" {operating point|Timestep too small}]
    if {[catch {parse $output $freqs} result]} {
        error "$result (state $state, command '$ac')"
    }
    return $result
}

# I/Q BALANCE

# Amplitude ratio |I|/|Q| and skew phase(Q) - phase(I) of two phasors.
proc phasor::iq_from {i q} {
    variable skew_nominal
    variable skew_window
    set i_amplitude [amplitude $i]
    set q_amplitude [amplitude $q]
    if {$q_amplitude == 0 || $i_amplitude == 0} {
        error "phasor: zero I or Q amplitude (|I| = $i_amplitude, |Q| = $q_amplitude)"
    }
    set skew [wrap_deg [expr {[phase_deg $q] - [phase_deg $i]}]]
    if {abs($skew - $skew_nominal) > $skew_window} {
        error [format "phasor: I/Q skew %.2f deg is outside %g +- %g deg (I and Q swapped or a broken path)" \
            $skew $skew_nominal $skew_window]
    }
    return [dict create ratio [expr {$i_amplitude / $q_amplitude}] skew $skew i $i q $q]
}

proc phasor::iq {handle {freq {}}} {
    variable center_frequency
    variable i_state
    variable q_state
    if {$freq eq ""} {
        set freq $center_frequency
    }
    set i [lindex [measure $handle $i_state [list $freq]] 0]
    set q [lindex [measure $handle $q_state [list $freq]] 0]
    return [iq_from $i $q]
}

# 32-STATE METRICS

proc phasor::CheckStates {phasors} {
    variable state_count
    if {[llength $phasors] != $state_count} {
        error "phasor: expected $state_count state phasors, got [llength $phasors]"
    }
    set index 0
    foreach z $phasors {
        check_complex "state $index" $z
        incr index
    }
}

proc phasor::Mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc phasor::RmsAboutMean {values} {
    set mean [Mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# Phase error of every state against k x 11.25 degrees, offset removed.
# The errors are first wrapped about their circular mean so that an offset
# near 180 degrees does not split them across the wrap.
proc phasor::rms_phase_error {phasors} {
    variable state_step
    variable pi
    CheckStates $phasors
    set raw {}
    set sin_sum 0.0
    set cos_sum 0.0
    set state 0
    foreach z $phasors {
        set offset [expr {[phase_deg $z] - $state * $state_step}]
        lappend raw $offset
        set sin_sum [expr {$sin_sum + sin($offset * $pi / 180.0)}]
        set cos_sum [expr {$cos_sum + cos($offset * $pi / 180.0)}]
        incr state
    }
    set centre [expr {atan2($sin_sum, $cos_sum) * 180.0 / $pi}]
    set errors {}
    foreach offset $raw {
        lappend errors [wrap_deg [expr {$offset - $centre}]]
    }
    return [RmsAboutMean $errors]
}

proc phasor::rms_gain_error {phasors} {
    CheckStates $phasors
    set gains {}
    set state 0
    foreach z $phasors {
        set magnitude [amplitude $z]
        if {$magnitude <= 0} {
            error "phasor: state $state has zero amplitude"
        }
        lappend gains [expr {20.0 * log10($magnitude)}]
        incr state
    }
    return [RmsAboutMean $gains]
}

# Largest |step - 11.25| over the 32 steps, 31 -> 0 included.
proc phasor::step_error {phasors} {
    variable state_count
    variable state_step
    CheckStates $phasors
    set worst 0.0
    for {set state 0} {$state < $state_count} {incr state} {
        set next [expr {($state + 1) % $state_count}]
        set step [expr {[phase_deg [lindex $phasors $next]] - [phase_deg [lindex $phasors $state]]}]
        set deviation [expr {abs([wrap_deg [expr {$step - $state_step}]])}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

# TRANSIENT PHASOR

# Least-squares fit of a + b cos(wt) + c sin(wt). The result is the phasor
# of v = |V| cos(wt + phase), the convention of an AC analysis, which gives
# b = |V| cos(phase) and c = -|V| sin(phase).
proc phasor::fit_sine {times values freq} {
    variable pi
    if {[llength $times] != [llength $values]} {
        error "phasor: fit_sine has [llength $times] times and [llength $values] values"
    }
    if {[llength $times] < 3} {
        error "phasor: fit_sine needs at least 3 samples, got [llength $times]"
    }
    if {![is_number $freq] || $freq <= 0} {
        error "phasor: fit_sine frequency must be a positive number, got '$freq'"
    }
    set omega [expr {2.0 * $pi * $freq}]

    # NORMAL EQUATIONS
    set matrix {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set vector {0.0 0.0 0.0}
    foreach time $times value $values {
        if {![is_number $time] || ![is_number $value]} {
            error "phasor: fit_sine sample is not a number: time '$time', value '$value'"
        }
        set basis [list 1.0 [expr {cos($omega * $time)}] [expr {sin($omega * $time)}]]
        for {set row 0} {$row < 3} {incr row} {
            set br [lindex $basis $row]
            lset vector $row [expr {[lindex $vector $row] + $br * $value}]
            for {set col 0} {$col < 3} {incr col} {
                lset matrix $row $col [expr {[lindex $matrix $row $col] + $br * [lindex $basis $col]}]
            }
        }
    }
    lassign [Solve3 $matrix $vector] offset cosine sine
    return [list $cosine [expr {-$sine}]]
}

# Gaussian elimination with partial pivoting.
proc phasor::Solve3 {matrix vector} {
    set scale 0.0
    foreach row $matrix {
        foreach entry $row {
            set scale [expr {max($scale, abs($entry))}]
        }
    }
    for {set pivot 0} {$pivot < 3} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) <= 1e-12 * $scale} {
            error "phasor: fit_sine samples do not resolve the sine (singular fit; too few samples or a window of whole sample periods)"
        }
        if {$best != $pivot} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $best]
            lset matrix $best $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $best]
            lset vector $best $swap
        }
        for {set row [expr {$pivot + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set col $pivot} {$col < 3} {incr col} {
                lset matrix $row $col [expr {[lindex $matrix $row $col] - $factor * [lindex $matrix $pivot $col]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $pivot]}]
        }
    }
    set solution {0.0 0.0 0.0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set col [expr {$row + 1}]} {$col < 3} {incr col} {
            set sum [expr {$sum - [lindex $matrix $row $col] * [lindex $solution $col]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

package provide phasor 1.0
