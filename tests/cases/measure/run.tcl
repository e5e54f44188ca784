package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl devices.tcl]

source [file join $here .. harness.tcl]
set pi [expr {acos(-1.0)}]

proc polar {amplitude degrees} {
    set radians [expr {$degrees * acos(-1.0) / 180.0}]
    return [list [expr {$amplitude * cos($radians)}] [expr {$amplitude * sin($radians)}]]
}

# 32 phasors on the 11.25 degree grid with one state off by error degrees
proc rotation {state error} {
    set phasors {}
    for {set k 0} {$k < 32} {incr k} {
        lappend phasors [polar 1.0 [expr {$k * 11.25 + ($k == $state ? $error : 0.0)}]]
    }
    return $phasors
}

# A wave on an uneven time grid, as the simulator's step control gives it.
# terms is a list of {amplitude harmonic degrees}.
proc wave {freq stop offset terms} {
    global pi
    set times {}
    set values {}
    set time 0.0
    set index 0
    while 1 {
        set value $offset
        foreach term $terms {
            lassign $term amplitude order degrees
            set value [expr {$value + $amplitude * cos(2 * $pi * $freq * $order * $time + $degrees * $pi / 180.0)}]
        }
        lappend times $time
        lappend values $value
        if {$time >= $stop} {
            break
        }
        set time [expr {min($stop, $time + (0.4 + 0.3 * ($index % 3)) * 1e-12)}]
        incr index
    }
    return [list $times $values]
}

proc write_file {name text} {
    set path [file join $::env(TMPDIR) measure_test_$name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc main {} {
    global pi
    if {![info exists ::env(TMPDIR)]} {
        set ::env(TMPDIR) /tmp
    }

    # LARGEST AND SMALLEST
    test "lists: largest and smallest in both orders" {
        same "largest 1 3 2" [measure::largest {1.0 3.0 2.0}] 3.0
        same "largest 3 1 2" [measure::largest {3.0 1.0 2.0}] 3.0
        same "smallest 1 3 2" [measure::smallest {1.0 3.0 2.0}] 1.0
        same "smallest 2 3 1" [measure::smallest {2.0 3.0 1.0}] 1.0
        same "negative" [measure::largest {-2.5 -0.5}] -0.5
    }
    test "lists: empty, garbled and nan fail" {
        fails "*no values*" {measure::largest {}}
        fails "*no values*" {measure::smallest {}}
        fails "*'abc'*not a number*" {measure::largest {1.0 abc}}
        fails "*'nan'*not a number*" {measure::smallest {nan 1.0}}
    }
    test "entries: worst device found in both orders" {
        same forward [measure::worst_entry {{1.0 a} {2.5 b} {0.3 c}}] {2.5 1}
        same backward [measure::worst_entry {{0.3 c} {2.5 b} {1.0 a}}] {2.5 1}
        same "all negative" [measure::worst_entry {{-3 a} {-1 b}}] {-1 1}
        fails "*no entries*" {measure::worst_entry {}}
        fails "*entry 1 has no numeric value*" {measure::worst_entry {{1.0 a} {x b}}}
    }
    test "entries: merge keeps the larger of each device" {
        same merged [measure::merge_worst {{1 x} {5 y}} {{2 p} {4 q}}] {{2 p} {5 y}}
        same swapped [measure::merge_worst {{2 p} {4 q}} {{1 x} {5 y}}] {{2 p} {5 y}}
        fails "*merging 2 entries with 1*" {measure::merge_worst {{1 x} {5 y}} {{2 p}}}
        fails "*no numeric value*" {measure::merge_worst {{1 x}} {{? p}}}
    }

    # WORST OVER FREQUENCIES
    test "frequencies: the worst of each figure, whichever frequency holds it" {
        set small [rotation 5 1.0]
        set large [rotation 9 3.2]
        set expected [expr {3.2 * sqrt(31) / 32}]
        foreach order [list [list $small $large $small] [list $large $small $small] [list $small $small $large]] {
            set worst [measure::worst_figures $order]
            near "rms phase" [dict get $worst rms_phase] $expected 1e-9
            near "step" [dict get $worst step_error] 3.2 1e-9
            near "gain" [dict get $worst rms_gain] 0.0 1e-9
        }
        set each [measure::each_figure [list $small $large] rms_phase]
        near "first frequency" [lindex $each 0] [expr {sqrt(31) / 32}] 1e-9
        near "second frequency" [lindex $each 1] $expected 1e-9
        near "smallest over frequencies" [measure::smallest $each] [expr {sqrt(31) / 32}] 1e-9
    }
    test "frequencies: no frequency or a broken list fails" {
        fails "*no frequency measured*" {measure::worst_figures {}}
        fails "*expected 32 state phasors, got 31*" {measure::worst_figures [list [lrange [rotation 0 0] 0 30]]}
        fails "*state 4 is not a complex number*" {measure::worst_figures [list [lreplace [rotation 0 0] 4 4 {1 z}]]}
    }

    # WAVEFORM FILES
    test "wrdata: columns by name" {
        set path [write_file good.txt " time v(outp) v(outn)\n 0 1.0 2.0\n 1e-12 1.5 2.5\n 2e-12 1.25 3.0\n"]
        set data [measure::read_wrdata $path {outn outp}]
        same time [dict get $data time] {0 1e-12 2e-12}
        same outp [dict get $data outp] {1.0 1.5 1.25}
        same outn [dict get $data outn] {2.0 2.5 3.0}
    }
    test "wrdata: missing, short, garbled and backward files fail" {
        fails "*no waveform file*" {measure::read_wrdata /nonexistent/wave.txt {outp}}
        set path [write_file column.txt " time v(outp)\n 0 1.0\n 1e-12 1.5\n"]
        fails "*no column outn*" {measure::read_wrdata $path {outp outn}}
        set path [write_file short.txt " time v(outp) v(outn)\n 0 1.0 2.0\n 1e-12 1.5\n"]
        fails "*row 2 has 2 fields*" {measure::read_wrdata $path {outp}}
        set path [write_file garbled.txt " time v(outp)\n 0 1.0\n 1e-12 1.#5\n"]
        fails "*'1.#5'*not a number*" {measure::read_wrdata $path {outp}}
        set path [write_file back.txt " time v(outp)\n 0 1.0\n 2e-12 1.5\n 1e-12 1.7\n"]
        fails "*goes back in time*" {measure::read_wrdata $path {outp}}
        set path [write_file empty.txt " time v(outp)\n"]
        fails "*0 rows*" {measure::read_wrdata $path {outp}}
        set path [write_file notime.txt " v(outp) time\n 1 0\n 2 1\n"]
        fails "*no time column*" {measure::read_wrdata $path {outp}}
    }

    # PEAKS, AVERAGE, EXCURSION
    set freq 24.125e9
    lassign [wave $freq 1.2e-9 0.3 {{0.25 1 40}}] times values
    set from [expr {1.2e-9 - 10 / $freq}]
    test "peaks: a sine about 0.3 V with 0.25 V peaks" {
        lassign [measure::peaks $times $values $from 1.2e-9] high low
        near high $high 0.55 2e-4
        near low $low 0.05 2e-4
    }
    test "peaks: an unequal wave gives each edge its own peak" {
        set skewed [lmap t $times v $values {expr {$v > 0.3 ? 0.3 + 2 * ($v - 0.3) : $v}}]
        lassign [measure::peaks $times $skewed $from 1.2e-9] high low
        near "high doubled" $high 0.8 4e-4
        near "low kept" $low 0.05 2e-4
    }
    test "peaks: reversed, empty or outside windows fail" {
        fails "*empty or reversed*" {measure::peaks $times $values 1.2e-9 $from}
        fails "*empty or reversed*" {measure::peaks $times $values $from $from}
        fails "*outside the run*" {measure::peaks $times $values $from 2e-9}
        fails "*outside the run*" {measure::peaks $times $values $from 1.2001e-9}
        lassign [measure::peaks $times $values $from [expr {1.2e-9 * (1 + 1e-9)}]] high low
        near "edge rounded past the end" $high 0.55 2e-4
        fails "*times and*values*" {measure::peaks [lrange $times 0 end-1] $values $from 1.1e-9}
    }
    test "slice: a window keeps one point beyond each edge" {
        set waves [dict create time {0 1 2 3 4 5} a {10 11 12 13 14 15}]
        set cut [measure::slice $waves 1.5 3.5]
        same time [dict get $cut time] {1 2 3 4}
        same a [dict get $cut a] {11 12 13 14}
        same "on the points" [dict get [measure::slice $waves 1 3] time] {1 2 3 4}
        near "average of the cut" [measure::average [dict get $cut time] [dict get $cut a] 1.5 3.5] 12.5 1e-12
        fails "*empty or reversed*" {measure::slice $waves 3 1}
        fails "*outside the run*" {measure::slice $waves 1 6}
    }
    test "average: whole periods of a sine leave its offset" {
        near "mean" [measure::average $times $values $from 1.2e-9] 0.3 1e-5
        near "mean of twice the wave" [measure::average $times [lmap v $values {expr {2 * $v}}] $from 1.2e-9] 0.6 2e-5
    }
    test "average: a ramp over part of a run" {
        set ramp_times {0 1 2 4 5}
        set ramp [lmap t $ramp_times {expr {3.0 * $t}}]
        near "ramp 0.5 to 4.5" [measure::average $ramp_times $ramp 0.5 4.5] 7.5 1e-12
        near "ramp 1 to 2" [measure::average $ramp_times $ramp 1 2] 4.5 1e-12
        fails "*empty or reversed*" {measure::average $ramp_times $ramp 2 1}
        fails "*not a number*" {measure::average $ramp_times $ramp 1 x}
    }
    test "excursion: a step up and a dip down from the baseline" {
        set step_times {0 1 2 3 4 5 6}
        near rise [measure::excursion $step_times {1 1 1 1.002 1.001 1 1} 0 2 3 6] 0.002 1e-12
        near dip [measure::excursion $step_times {1 1 1 0.997 1.001 1 1} 0 2 3 6] 0.003 1e-12
        near "outside the window" [measure::excursion $step_times {1 1 1 0.9 1.001 1 1} 0 2 4 6] 0.001 1e-12
    }

    # FOURIER SUMS
    lassign [wave $freq 1.2e-9 0.1 {{0.25 1 40} {0.01 2 10}}] times values
    test "harmonic: fundamental and second harmonic with their phases" {
        set first [measure::harmonic $times $values $freq $from 10 1]
        set second [measure::harmonic $times $values $freq $from 10 2]
        near "|H1|" [phasor::amplitude $first] 0.25 5e-4
        near "H1 phase" [phasor::phase_deg $first] 40.0 0.01
        near "|H2|" [phasor::amplitude $second] 0.01 1e-4
        near "H2 phase" [phasor::phase_deg $second] 10.0 0.2
        near "H2 dBc" [expr {20 * log10([phasor::amplitude $second] / [phasor::amplitude $first])}] -27.959 0.1
    }
    test "harmonic: an inverted wave reads 180 degrees away" {
        set inverted [measure::harmonic $times [lmap v $values {expr {-$v}}] $freq $from 10 1]
        near "phase" [phasor::phase_deg $inverted] -140.0 0.01
    }
    test "harmonic: bad windows and orders fail" {
        fails "*outside the run*" {measure::harmonic $times $values $freq 1.0e-9 10 1}
        fails "*periods must be a positive whole number*" {measure::harmonic $times $values $freq $from 0 1}
        fails "*periods must be a positive whole number*" {measure::harmonic $times $values $freq $from 2.5 1}
        fails "*bad harmonic order*" {measure::harmonic $times $values $freq $from 10 0}
        fails "*frequency must be positive*" {measure::harmonic $times $values -1 $from 10 1}
    }

    # OVERSHOOT
    test "overshoot: a 30 ps spike after a word edge" {
        set times {}
        set values {}
        for {set n 0} {$n <= 1400} {incr n} {
            set time [expr {$n * 1e-12}]
            lappend times $time
            set since [expr {$time - 0.7e-9}]
            lappend values [expr {$since > 10.5e-12 && $since < 40.5e-12 ? 1.374 : 1.32}]
        }
        set result [measure::overshoot $times $values 1.33 0.3e-9 0.7e-9]
        near peak [dict get $result peak] 1.374 1e-12
        near "after the edge" [dict get $result after_edge] 11e-12 1e-15
        near edge [dict get $result edge] 0.7e-9 1e-15
        near duration [dict get $result duration] 31e-12 1.5e-12
        set low [measure::overshoot $times $values 1.4 0.3e-9 0.7e-9]
        near "nothing above a higher level" [dict get $low duration] 0.0 0
    }
    test "overshoot: a level held for the whole word is not short" {
        set times {0 0.2e-9 0.4e-9 0.7e-9 0.8e-9 1.2e-9 1.4e-9}
        set values {1.3 1.3 1.3 1.3 1.37 1.37 1.37}
        set result [measure::overshoot $times $values 1.33 0.3e-9 0.7e-9]
        near peak [dict get $result peak] 1.37 1e-12
        near duration [dict get $result duration] 0.7e-9 1e-15
    }
    test "overshoot: the peak before skip is ignored, bad input fails" {
        set result [measure::overshoot {0 1 2 3} {5 1 2 1} 1.5 1 10]
        near "peak after skip" [dict get $result peak] 2 0
        fails "*no point after*" {measure::overshoot {0 1} {1 1} 0 5 1}
        fails "*value 1 is not a number*" {measure::overshoot {0 1} {1 x} 0 0 1}
        fails "*period must be positive*" {measure::overshoot {0 1} {1 1} 0 0 0}
    }

    # DEVICE EXTREMES
    # One HBT (c b e) and one thin-oxide nMOS (d vg s) whose gate is driven
    # from VDDD; eleven rows 0.1 ns apart, quiet but for two rows.
    set nodes {b c d e s vg}
    set hbts [list [dict create path q1 kind hbt nodes {c b e 0}]]
    set mos [list [dict create path m1 kind sg13_lv_nmos nodes {d vg s 0}]]
    set logic {vg 1}
    set header " time v(c) v(b) v(e) v(vg) v(d) v(s)\n"
    set quiet "1.0 0.8 0.0 0 0.2 0"
    set hbt_peak "1.6 0.8 0.1 1.3 0.5 0.1"
    set mos_peak "1.2 0.8 0 1.2 0.9 0"
    proc rows {header quiet special} {
        set text $header
        for {set n 0} {$n <= 10} {incr n} {
            set row [expr {[dict exists $special $n] ? [dict get $special $n] : $quiet}]
            append text " [expr {$n * 1e-10}] $row\n"
        }
        return $text
    }
    test "devices: largest Vce and thin-oxide voltage with their times" {
        set path [write_file early.txt [rows $header $quiet [list 3 $hbt_peak 6 $mos_peak]]]
        lassign [devices::extremes $path 0 1e-9 $nodes $hbts $mos $logic] hbt all analog
        near "Vce" [lindex $hbt 0 0] 1.5 1e-12
        near "Vce time" [lindex $hbt 0 1] 3e-10 1e-21
        near "gate, VDDD-driven" [lindex $all 0 0] 1.3 1e-12
        near "analog pairs only" [lindex $analog 0 0] 0.9 1e-12
        near "analog time" [lindex $analog 0 1] 6e-10 1e-21
        set late [write_file late.txt [rows $header $quiet [list 3 $mos_peak 6 $hbt_peak]]]
        lassign [devices::extremes $late 0 1e-9 $nodes $hbts $mos $logic] hbt all analog
        near "Vce, peak late" [lindex $hbt 0 0] 1.5 1e-12
        near "Vce time, peak late" [lindex $hbt 0 1] 6e-10 1e-21
        near "analog, peak early" [lindex $analog 0 1] 3e-10 1e-21
        lassign [devices::extremes $path 4.5e-10 1e-9 $nodes $hbts $mos $logic] hbt
        near "Vce after the skip" [lindex $hbt 0 0] 1.2 1e-12
    }
    test "devices: missing node, short row, early end and garbled value fail" {
        set path [write_file nonode.txt " time v(c) v(b) v(e) v(vg) v(d)\n 0 1 1 1 1 1\n"]
        fails "*node s was not saved*" {devices::extremes $path 0 0 $nodes $hbts $mos $logic}
        set path [write_file shortrow.txt [rows $header $quiet {2 {1.6 0.8 0.1 1.3 0.5}}]]
        fails "*row 3 has 6 columns*" {devices::extremes $path 0 1e-9 $nodes $hbts $mos $logic}
        set path [write_file early_end.txt [rows $header $quiet {}]]
        fails "*ends at*not at*" {devices::extremes $path 0 2e-9 $nodes $hbts $mos $logic}
        set path [write_file garbled_node.txt [rows $header $quiet {4 {1.#5 0.8 0.1 1.3 0.5 0.1}}]]
        if {![catch {devices::extremes $path 0 1e-9 $nodes $hbts $mos $logic}]} {
            error "a garbled value was read"
        }
        fails "*no data file*" {devices::extremes /nonexistent.txt 0 1e-9 $nodes $hbts $mos $logic}
    }

    # GT SWEEP
    test "gt reach: I phase of the trimmed code and the reach of both end codes" {
        set swept {0 {ratio 0.8 phase 10.0} 5 {ratio 0.92 phase 10.3} 8 {ratio 1.0 phase 10.0} 15 {ratio 1.2 phase 11.0}}
        set reach [measure::gt_reach $swept 0 8 15 5]
        near "I phase" [dict get $reach i_phase] 0.3 1e-9
        near "I high balanced by GT 0" [dict get $reach high] 25.0 1e-9
        near "I low balanced by GT 15" [dict get $reach low] [expr {100 / 6.0}] 1e-9
        set turned [measure::gt_reach {0 {ratio 0.8 phase 179} 8 {ratio 1.0 phase -179} 15 {ratio 1.2 phase 0}} 0 8 15 0]
        near "I phase across 180" [dict get $turned i_phase] 2.0 1e-9
    }
    test "gt reach: a GT that runs backwards gives negative reach" {
        set reach [measure::gt_reach {0 {ratio 1.2 phase 0} 8 {ratio 1.0 phase 0} 15 {ratio 0.8 phase 0}} 0 8 15 8]
        if {[dict get $reach high] >= 0 || [dict get $reach low] >= 0} {
            error "reach [dict get $reach high] and [dict get $reach low] should both be negative"
        }
    }
    test "gt reach: missing or garbled codes fail" {
        fails "*GT 15 was not swept*" {measure::gt_reach {0 {ratio 0.8 phase 0} 8 {ratio 1 phase 0}} 0 8 15 8}
        fails "*GT 8 has no numeric phase*" {measure::gt_reach {0 {ratio 0.8 phase 0} 8 {ratio 1 phase nan} 15 {ratio 1.2 phase 0}} 0 8 15 8}
        fails "*GT 0 has a ratio of 0*" {measure::gt_reach {0 {ratio 0 phase 0} 8 {ratio 1 phase 0} 15 {ratio 1.2 phase 0}} 0 8 15 8}
    }
}

if {[catch main message]} {
    incr failed
    puts "FAIL runner: $message"
}
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
