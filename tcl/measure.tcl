package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] phasor.tcl]

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
    variable points_per_period 256     ;# resampling grid of the Fourier sums
}

# LISTS

proc measure::CheckValues {what values} {
    if {![llength $values]} {
        error "measure: no $what given"
    }
    foreach value $values {
        if {![phasor::is_number $value]} {
            error "measure: $what holds '$value', which is not a number"
        }
    }
}

proc measure::largest {values} {
    CheckValues values $values
    return [tcl::mathfunc::max {*}$values]
}

proc measure::smallest {values} {
    CheckValues values $values
    return [tcl::mathfunc::min {*}$values]
}

# Entries are {value ...}; returns {value index} of the largest value.
proc measure::worst_entry {entries} {
    if {![llength $entries]} {
        error "measure: no entries given"
    }
    set best {}
    set at -1
    set index 0
    foreach entry $entries {
        set value [lindex $entry 0]
        if {![phasor::is_number $value]} {
            error "measure: entry $index has no numeric value: '$entry'"
        }
        if {$at < 0 || $value > $best} {
            set best $value
            set at $index
        }
        incr index
    }
    return [list $best $at]
}

# Entry by entry, the one with the larger value of two lists of the same devices.
proc measure::merge_worst {first second} {
    if {[llength $first] != [llength $second]} {
        error "measure: merging [llength $first] entries with [llength $second]"
    }
    set merged {}
    foreach a $first b $second {
        foreach entry [list $a $b] {
            if {![phasor::is_number [lindex $entry 0]]} {
                error "measure: entry with no numeric value: '$entry'"
            }
        }
        lappend merged [expr {[lindex $a 0] >= [lindex $b 0] ? $a : $b}]
    }
    return $merged
}

# ROTATION FIGURES

# One figure (rms_phase, rms_gain or step_error) at each frequency of a
# list of 32-state phasor lists.
proc measure::each_figure {by_frequency name} {
    if {![llength $by_frequency]} {
        error "measure: no frequency measured"
    }
    set command [dict get {rms_phase rms_phase_error rms_gain rms_gain_error step_error step_error} $name]
    return [lmap phasors $by_frequency {phasor::$command $phasors}]
}

# Worst of the frequencies for each figure
proc measure::worst_figures {by_frequency} {
    set worst [dict create]
    foreach name {rms_phase rms_gain step_error} {
        dict set worst $name [largest [each_figure $by_frequency $name]]
    }
    return $worst
}

# WAVEFORMS

# Reads a wrdata file written with wr_singlescale and wr_vecnames. Returns
# a dict of column name (lower case, v() removed) to values.
proc measure::read_wrdata {path columns} {
    if {![file readable $path]} {
        error "measure: no waveform file $path"
    }
    set channel [open $path r]
    set head [gets $channel]
    set names {}
    foreach name [regexp -all -inline {\S+} $head] {
        regsub {^v\((.*)\)$} [string tolower $name] {\1} name
        lappend names $name
    }
    if {[lindex $names 0] ne "time"} {
        close $channel
        error "measure: $path has no time column first (header '$head')"
    }
    set wanted {}
    foreach column [concat time $columns] {
        set index [lsearch -exact $names [string tolower $column]]
        if {$index < 0} {
            close $channel
            error "measure: $path has no column $column (header '$head')"
        }
        lappend wanted [string tolower $column] $index
    }
    set result [dict create]
    foreach {column index} $wanted {
        dict set result $column {}
    }
    set rows 0
    set last {}
    while {[gets $channel line] >= 0} {
        set row [regexp -all -inline {\S+} $line]
        if {![llength $row]} {
            continue
        }
        incr rows
        if {[llength $row] != [llength $names]} {
            close $channel
            error "measure: $path row $rows has [llength $row] fields, the header [llength $names]"
        }
        foreach word $row {
            if {![phasor::is_number $word]} {
                close $channel
                error "measure: $path row $rows holds '$word', which is not a number"
            }
        }
        set time [lindex $row 0]
        if {$last ne "" && $time <= $last} {
            close $channel
            error "measure: $path row $rows goes back in time ($time after $last)"
        }
        set last $time
        foreach {column index} $wanted {
            dict lappend result $column [lindex $row $index]
        }
    }
    close $channel
    if {$rows < 2} {
        error "measure: $path has $rows rows"
    }
    return $result
}

proc measure::CheckWave {times values from to} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: [llength $times] times and [llength $values] values"
    }
    foreach edge [list $from $to] {
        if {![phasor::is_number $edge]} {
            error "measure: window edge '$edge' is not a number"
        }
    }
    if {$to <= $from} {
        error "measure: window from '$from' to '$to' is empty or reversed"
    }
    # The printed times carry ten digits, so an edge within a millionth of the
    # run's span beyond its end still counts as inside.
    set slack [expr {1e-6 * ([lindex $times end] - [lindex $times 0])}]
    if {$from < [lindex $times 0] - $slack || $to > [lindex $times end] + $slack} {
        error "measure: window $from to $to lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
}

# Every column cut to the points that cover from to to, one point beyond
# each edge kept for interpolation
proc measure::slice {waves from to} {
    set times [dict get $waves time]
    CheckWave $times $times $from $to
    set first [expr {max(0, [lsearch -sorted -real -bisect $times $from])}]
    set last [expr {min([llength $times] - 1, [lsearch -sorted -real -bisect $times $to] + 1)}]
    set result [dict create]
    dict for {column values} $waves {
        dict set result $column [lrange $values $first $last]
    }
    return $result
}

# Value at time t by linear interpolation (times rising)
proc measure::at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    set slack [expr {1e-6 * ([lindex $times end] - [lindex $times 0])}]
    if {$time < [lindex $times 0] - $slack || $time > [lindex $times $high] + $slack} {
        error "measure: time $time lies outside the run"
    }
    set time [expr {min(max($time, [lindex $times 0]), [lindex $times $high])}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Largest and smallest value in a window, the window's edges included
proc measure::peaks {times values from to} {
    CheckWave $times $values $from $to
    set high [at $times $values $from]
    set low $high
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            set high [expr {max($high, $value)}]
            set low [expr {min($low, $value)}]
        }
    }
    set edge [at $times $values $to]
    return [list [expr {max($high, $edge)}] [expr {min($low, $edge)}]]
}

# Time average over a window by the trapezoidal rule
proc measure::average {times values from to} {
    CheckWave $times $values $from $to
    set previous_time $from
    set previous_value [at $times $values $from]
    set area 0.0
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set value [at $times $values $to]
    set area [expr {$area + 0.5 * ($value + $previous_value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# Largest distance from a baseline (the mean over base_from to base_to)
# within from to to
proc measure::excursion {times values base_from base_to from to} {
    set base [average $times $values $base_from $base_to]
    lassign [peaks $times $values $from $to] high low
    return [expr {max(abs($high - $base), abs($low - $base))}]
}

# Phasor {re im} of harmonic order of v over periods whole periods of freq
# from time from, in the convention of fit_sine: v = |V| cos(n w t + phase).
# The wave is resampled on a uniform grid, where a rectangle sum over whole
# periods is exact for every harmonic below half the grid rate.
proc measure::harmonic {times values freq from periods order} {
    variable pi
    variable points_per_period
    if {![phasor::is_number $freq] || $freq <= 0} {
        error "measure: frequency must be positive, got '$freq'"
    }
    if {![string is integer -strict $periods] || $periods < 1} {
        error "measure: periods must be a positive whole number, got '$periods'"
    }
    if {![string is integer -strict $order] || $order < 1 || 2 * $order >= $points_per_period} {
        error "measure: bad harmonic order '$order'"
    }
    set to [expr {$from + $periods / double($freq)}]
    CheckWave $times $values $from $to
    set count [expr {$periods * $points_per_period}]
    set step [expr {1.0 / ($freq * $points_per_period)}]
    set omega [expr {2.0 * $pi * $freq * $order}]
    set cosine 0.0
    set sine 0.0
    set index 0
    for {set n 0} {$n < $count} {incr n} {
        set time [expr {$from + $n * $step}]
        while {$index < [llength $times] - 2 && [lindex $times [expr {$index + 1}]] <= $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set value [expr {$v0 + ([lindex $values $index+1] - $v0) * ($time - $t0) / ($t1 - $t0)}]
        set cosine [expr {$cosine + $value * cos($omega * ($time - $from))}]
        set sine [expr {$sine + $value * sin($omega * ($time - $from))}]
    }
    # Phase is referred to t = 0, not to the window's start.
    set re [expr {2.0 * $cosine / $count}]
    set im [expr {2.0 * $sine / $count}]
    set shift [expr {$omega * $from}]
    return [list [expr {$re * cos($shift) - $im * sin($shift)}] [expr {-$im * cos($shift) - $re * sin($shift)}]]
}


# GT SWEEP

# swept is a dict of GT code -> {ratio |I|/|Q| phase I-phase-deg} at state 0.
# Returns how far the trimmed code turned I from the nominal one (i_phase,
# degrees), and the largest I/Q mismatch of a die that the end codes still
# bring to balance, in percent of I high (high, by the lowest code) and of
# I low (low, by the highest code).
proc measure::gt_reach {swept lowest nominal highest trimmed} {
    foreach code [list $lowest $nominal $highest $trimmed] {
        if {![dict exists $swept $code]} {
            error "measure: GT $code was not swept"
        }
        foreach key {ratio phase} {
            if {![dict exists $swept $code $key] || ![phasor::is_number [dict get $swept $code $key]]} {
                error "measure: GT $code has no numeric $key"
            }
        }
        if {[dict get $swept $code ratio] <= 0} {
            error "measure: GT $code has a ratio of [dict get $swept $code ratio]"
        }
    }
    set shift [phasor::wrap_deg [expr {[dict get $swept $trimmed phase] - [dict get $swept $nominal phase]}]]
    return [dict create i_phase [expr {abs($shift)}] \
        high [expr {100.0 * (1.0 / [dict get $swept $lowest ratio] - 1.0)}] \
        low [expr {100.0 * (1.0 - 1.0 / [dict get $swept $highest ratio])}]]
}

# OVERSHOOT

# Peak of a series after skip, the word edge before it (edges every period),
# and how long the series stays above level around the peak, from the last
# point below level before it to the first one after it.
proc measure::overshoot {times values level skip period} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: [llength $times] times and [llength $values] values"
    }
    foreach {name value} [list level $level skip $skip period $period] {
        if {![phasor::is_number $value]} {
            error "measure: $name '$value' is not a number"
        }
    }
    if {$period <= 0} {
        error "measure: period must be positive, got $period"
    }
    set at -1
    set index 0
    foreach time $times value $values {
        if {![phasor::is_number $value]} {
            error "measure: value $index is not a number: '$value'"
        }
        if {$time >= $skip && ($at < 0 || $value > [lindex $values $at])} {
            set at $index
        }
        incr index
    }
    if {$at < 0} {
        error "measure: no point after $skip s"
    }
    set peak [lindex $values $at]
    set time [lindex $times $at]
    set edge [expr {floor($time / $period) * $period}]
    set duration 0.0
    if {$peak > $level} {
        set first $at
        while {$first > 0 && [lindex $values $first-1] > $level} {
            incr first -1
        }
        set last $at
        while {$last < [llength $times] - 1 && [lindex $values $last+1] > $level} {
            incr last
        }
        set start [lindex $times [expr {max(0, $first - 1)}]]
        set end [lindex $times [expr {min([llength $times] - 1, $last + 1)}]]
        set duration [expr {$end - $start}]
    }
    return [dict create peak $peak time $time edge $edge after_edge [expr {$time - $edge}] duration $duration]
}

package provide measure 1.0
