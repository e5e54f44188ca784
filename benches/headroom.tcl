source [file join [pwd] benches common.tcl]
source [file join [pwd] tcl devices.tcl]

# DEVICE CLASSES
set hbt_models {npn13g2 npn13g2l npn13g2v}          ;# pins c b e s
set lv_models {sg13_lv_nmos sg13_lv_pmos}            ;# pins d g s b
set leaf_models {
    sg13_hv_nmos sg13_hv_pmos rsil rppd rhigh cap_cmim cap_rfcmim cparasitic
    dantenna dpantenna sg13_hv_svaricap
}
set logic_cells {decoder}

# RUN SETTINGS
# 28 to 4 to 20 flips both signs with both VGAs on, and 0 to 16 flips the I
# sign at full current.
set lo_states {0 4 8 12 16 20 24 28 4 20 0 16}
set state_time 0.7e-9
set edge_time 50e-12
set lo_skip 0.3e-9
set lo_step 2e-12
# The LO run's error control: a reltol of 1e-3 read the largest Vce and
# thin-oxide voltage within 0.5 mV of 1e-4 at three points, in about 30 % less
# time (design note on bench time). The ramps keep 1e-4.
set lo_reltol 1e-3
set ramp_reltol 1e-4
set ramp_step 5e-9
set ramp_stop 2e-6
set overshoot_margin 0.01    ;# above VDDD, V

# KLU finds no operating point with the supplies at zero, so the ramp runs
# keep Sparse.

# SUPPLY AND REFERENCE SEQUENCES, LO OFF
# VCC ramps in 1 us or in 20 ns, and the mixer's own supply with it. IREF
# either ramps with VCC or rises at 1.2 us. VDDD is either present from the
# start or rises at 1.2 us, after VCC.
set ramp_cases {
    slow_iref_after {vcc 1e-6  iref after vddd first}
    fast_iref_after {vcc 20e-9 iref after vddd first}
    slow_iref_with  {vcc 1e-6  iref with  vddd first}
    fast_vddd_after {vcc 20e-9 iref with  vddd after}
}
set vce_limit 1.5
set lv_limit 1.2
set report_lines 12

# Half-step runs for the convergence check:
# tclsh benches/headroom.tcl -step 1e-12 2.5e-9
if {[llength $argv] == 3 && [lindex $argv 0] eq "-step"} {
    lassign $argv -> lo_step ramp_step
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh benches/headroom.tcl ?-step LO_SECONDS RAMP_SECONDS?"
    exit 2
}

proc fail {message} {
    puts stderr "headroom: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

# NETLIST READING

proc read_spice {path} {
    if {[catch {bench::read_spice $path} lines]} {
        fail $lines
    }
    return $lines
}

# Splits an instance line into name, nodes, model and parameters; a line
# whose parameters are not all at its end is refused.
proc split_instance {text where} {
    regsub -all {\s*=\s*} $text {=} text
    set words [regexp -all -inline {\S+} $text]
    set plain {}
    set seen_parameter 0
    foreach word $words {
        if {[string first = $word] >= 0} {
            set seen_parameter 1
        } elseif {$seen_parameter} {
            fail "$where: cannot parse instance line: $text"
        } else {
            lappend plain $word
        }
    }
    if {[llength $plain] < 3} {
        fail "$where: cannot parse instance line: $text"
    }
    return [list [lindex $plain 0] [lrange $plain 1 end-1] [string tolower [lindex $plain end]]]
}

# Subcircuit definitions and top-level instances of a list of lines. The
# first definition of a name is kept, as ngspice does.
proc collect {lines subckts_var top_var} {
    upvar 1 $subckts_var subckts $top_var top
    set device_models [concat $::hbt_models $::lv_models]
    set current {}
    foreach entry $lines {
        lassign $entry text where
        set first [string tolower [lindex [regexp -inline {\S+} $text] 0]]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                fail "$where: .subckt inside .subckt $current"
            }
            regsub -all {\s*=\s*} $text {=} text
            set ports {}
            foreach word [lrange [regexp -all -inline {\S+} $text] 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports [string tolower $word]
                }
            }
            set current [string tolower [lindex [regexp -all -inline {\S+} $text] 1]]
            if {$current eq ""} {
                fail "$where: .subckt without a name"
            }
            set body {}
            set body_ports $ports
            continue
        }
        if {$first eq ".ends"} {
            if {$current eq ""} {
                fail "$where: .ends outside a subcircuit"
            }
            if {![dict exists $subckts $current]} {
                dict set subckts $current [dict create ports $body_ports elements $body]
            }
            set current {}
            continue
        }
        if {[string index $first 0] eq "."} {
            continue
        }
        if {[string index $first 0] eq "x"} {
            set element [split_instance $text $where]
            lappend element $where
            if {$current eq ""} {
                lappend top $element
            } else {
                lappend body $element
            }
        } else {
            foreach word [regexp -all -inline {\S+} [string tolower $text]] {
                if {$word in $device_models} {
                    fail "$where: $word used on a line that is not an X instance: $text"
                }
            }
        }
    }
    if {$current ne ""} {
        fail "subcircuit $current has no .ends"
    }
}

# FLATTENING

proc map_node {node prefix portmap} {
    set node [string tolower $node]
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $portmap $node]} {
        return [dict get $portmap $node]
    }
    if {$prefix eq ""} {
        return $node
    }
    return $prefix.$node
}

# Walks one instance down to the devices; every device is a dict of its
# path, kind and node names as ngspice flattens them.
proc flatten {cell prefix portmap} {
    global subckts hbt_models lv_models leaf_models logic_cells devices logic_instances
    foreach element [dict get $subckts $cell elements] {
        lassign $element name nodes model where
        set mapped {}
        foreach node $nodes {
            lappend mapped [map_node $node $prefix $portmap]
        }
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        if {$model in $hbt_models || $model in $lv_models} {
            if {[llength $mapped] != 4} {
                fail "$where: $model needs 4 nodes, found [llength $mapped]"
            }
            set kind [expr {$model in $hbt_models ? "hbt" : $model}]
            lappend devices [dict create path $path kind $kind nodes $mapped]
        } elseif {[dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $mapped]} {
                fail "$where: $model has [llength $ports] ports, the instance gives [llength $mapped] nodes"
            }
            if {$model in $logic_cells} {
                lappend logic_instances [list $path $model $mapped]
                continue
            }
            set child {}
            foreach port $ports node $mapped {
                dict set child $port $node
            }
            flatten $model [string tolower $path] $child
        } elseif {$model ni $leaf_models} {
            fail "$where: unknown subcircuit or device $model"
        }
    }
}

# SETUP
set root [pwd]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set work [environment SIGNOFF_DIR]
set vddd [environment SIGNOFF_VDDD]
if {![string is double -strict $vddd]} {
    fail "SIGNOFF_VDDD is not a number: $vddd"
}
foreach path [list $header $netlist] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
set header [file normalize $header]
set netlist [file normalize $netlist]
file mkdir $work
set top_file [file join $root spice picvex.spice]
set fixture_file [file join $root benches fixture.sp]

set subckts [dict create]
set top {}
set ignored {}
collect [read_spice $netlist] subckts ignored
collect [read_spice $top_file] subckts ignored
collect [read_spice $fixture_file] subckts top
if {![dict exists $subckts picvex]} {
    fail "$top_file: no subcircuit picvex"
}

# The DUT is the one picvex instance of the fixture; the mixer quad beside
# it is the bench's load and is not counted.
set dut {}
foreach element $top {
    if {[lindex $element 2] eq "picvex"} {
        if {$dut ne ""} {
            fail "$fixture_file: more than one picvex instance"
        }
        set dut $element
    }
}
if {$dut eq ""} {
    fail "$fixture_file: no picvex instance"
}
lassign $dut dut_name dut_nodes
set dut_ports [dict get $subckts picvex ports]
if {[llength $dut_ports] != [llength $dut_nodes]} {
    fail "$fixture_file: $dut_name gives [llength $dut_nodes] nodes for [llength $dut_ports] ports"
}
set top_map {}
foreach port $dut_ports node $dut_nodes {
    dict set top_map $port [map_node $node "" {}]
}
foreach bit {0 1 2 3 4} {
    if {![dict exists $top_map p$bit] || [dict get $top_map p$bit] ne "p$bit"} {
        fail "$fixture_file: picvex port P$bit is not on net p$bit"
    }
}

set devices {}
set logic_instances {}
flatten picvex [string tolower $dut_name] $top_map

set hbts {}
set mos {}
foreach device $devices {
    if {[dict get $device kind] eq "hbt"} {
        lappend hbts $device
    } else {
        lappend mos $device
    }
}
if {![llength $hbts]} {
    fail "no npn13G2 instance found in the macro"
}
if {![llength $mos]} {
    fail "no thin-oxide MOS found in the analog cells"
}

# VDDD-driven nets: every net of a logic cell, the trim pins, and the drain
# of a thin-oxide pMOS whose source is on a logic supply.
set logic_nets {}
foreach instance $logic_instances {
    lassign $instance path model mapped
    foreach node $mapped {
        if {$node ne "0"} {
            dict set logic_nets $node 1
        }
    }
    puts "note: $path ($model, [llength [dict get $subckts $model elements]] standard cells at VDDD) is left out of the thin-oxide figures"
}
dict for {port node} $top_map {
    if {[regexp {^(gt|st|p)[0-9]+$} $port] || $port eq "vddd"} {
        dict set logic_nets $node 1
    }
}
foreach device $mos {
    lassign [dict get $device nodes] drain gate source bulk
    if {[dict get $device kind] eq "sg13_lv_pmos" && [dict exists $logic_nets $source]} {
        dict set logic_nets $drain 1
    }
}

set nodes {}
foreach device $devices {
    foreach node [dict get $device nodes] {
        if {$node ne "0"} {
            dict set nodes $node 1
        }
    }
}
set nodes [lsort [dict keys $nodes]]
puts "note: [llength $hbts] HBTs and [llength $mos] analog thin-oxide MOS on [llength $nodes] nodes"

# DECKS

proc pwl_word {states} {
    global vddd state_time edge_time
    set text {}
    foreach bit {0 1 2 3 4} {
        set points {}
        set previous {}
        set index 0
        foreach state $states {
            set level [expr {(($state >> $bit) & 1) * $vddd}]
            if {$previous eq ""} {
                lappend points 0 $level
            } elseif {$level != $previous} {
                set start [expr {$index * $state_time}]
                lappend points [format %.4g $start] $previous [format %.4g [expr {$start + $edge_time}]] $level
            }
            set previous $level
            incr index
        }
        if {[llength $points] > 2} {
            append text "vp$bit p${bit}s 0 pwl([join $points])\n"
        } else {
            append text "vp$bit p${bit}s 0 [lindex $points 1]\n"
        }
        append text "rp$bit p${bit}s p$bit 1k\n"
    }
    return $text
}

proc write_deck {name title fixture params word stop step method solver reltol} {
    global work header netlist top_file nodes
    set data [file join $work $name.txt]
    set text "* $title\n"
    append text ".include \"$header\"\n"
    append text ".include \"$netlist\"\n"
    append text ".param $params\n"
    append text ".include \"$top_file\"\n"
    append text ".include \"$fixture\"\n"
    append text $word
    append text ".options method=gear reltol=$reltol $solver\n"
    foreach node $nodes {
        append text ".save v($node)\n"
    }
    append text ".control\n"
    append text "set wr_singlescale\nset wr_vecnames\nset numdgt=7\n"
    append text "option method=$method\n"
    append text "tran $step $stop 0 $step\n"
    append text "wrdata $data all\n"
    append text ".endc\n.end\n"
    set deck [file join $work $name.sp]
    file delete -force $data
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    return [list $deck $data]
}

set error_patterns {
    {^\s*Error}
    {^\s*error:}
    {Timestep too small}
    {simulation\(s\) aborted}
    {no such vector}
    {is not available or has zero length}
    {fatal}
}

# Runs a batch deck; returns the error lines, which stop the bench unless
# the caller asks for them.
proc run_deck {deck {tolerate 0}} {
    global error_patterns
    set log [file rootname $deck].log
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set channel [open $log r]
    set output [read $channel]
    close $channel
    set errors {}
    foreach line [split $output \n] {
        foreach pattern $error_patterns {
            if {[regexp -nocase $pattern $line]} {
                lappend errors $line
                break
            }
        }
    }
    if {($status || [llength $errors]) && !$tolerate} {
        fail "ngspice failed on $deck (log $log): [join [lrange $errors 0 5] {; }] $message"
    }
    if {$status && ![llength $errors]} {
        lappend errors $message
    }
    return $errors
}

proc describe {device entry} {
    lassign $entry value time voltages
    set pins [expr {[dict get $device kind] eq "hbt" ? {c b e s} : {d g s b}}]
    set text {}
    foreach pin $pins voltage $voltages {
        lappend text "$pin [format %.3f $voltage]"
    }
    return "[dict get $device path] [format %.3f $value] V at [format %.3f [expr {$time * 1e9}]] ns ([join $text {, }] V)"
}

proc report_over {label list worst limit} {
    global report_lines
    set over {}
    foreach device $list entry $worst {
        if {[lindex $entry 0] > $limit} {
            lappend over [list [lindex $entry 0] $device $entry]
        }
    }
    set over [lsort -real -decreasing -index 0 $over]
    puts "$label: [llength $over] over $limit V"
    foreach item [lrange $over 0 [expr {$report_lines - 1}]] {
        puts "  [describe [lindex $item 1] [lindex $item 2]]"
    }
    if {[llength $over] > $report_lines} {
        puts "  and [expr {[llength $over] - $report_lines}] more"
    }
}

# TRIM AT 27 C AND NOMINAL SUPPLY
set handle [bench::start_lines headroom_trim]
if {[catch {bench::trim $handle} trimmed]} {
    fail $trimmed
}
ngspice::stop $handle
set gt [dict get $trimmed gt]
set st [dict get $trimmed st]

# LO RUN, STATES AND WORD CHANGES
set lo_stop [expr {[llength $lo_states] * $state_time}]
lassign [write_deck headroom_lo "headroom: LO on, eight states" $fixture_file \
    "gt=$gt st=$st iref=50u lo=0.2 flo=24.125e9 rvcc=0.1 kick=0 kickcm=0 tkick=0" \
    [pwl_word $lo_states] $lo_stop $lo_step trap klu $lo_reltol] lo_deck lo_data
set started [clock seconds]
set errors [run_deck $lo_deck 1]
if {[llength $errors]} {
    # KLU misses the operating point at some corners where Sparse finds it
    if {![regexp {Timestep too small|op failed|operating point} [join $errors]]} {
        fail "ngspice failed on $lo_deck: [join [lrange $errors 0 5] {; }]"
    }
    puts "note: the LO run's operating point failed with KLU; run again with Sparse"
    lassign [write_deck headroom_lo "headroom: LO on, eight states" $fixture_file \
        "gt=$gt st=$st iref=50u lo=0.2 flo=24.125e9 rvcc=0.1 kick=0 kickcm=0 tkick=0" \
        [pwl_word $lo_states] $lo_stop $lo_step trap sparse $lo_reltol] lo_deck lo_data
    run_deck $lo_deck
}
lassign [devices::extremes $lo_data $lo_skip $lo_stop $nodes $hbts $mos $logic_nets] lo_hbt lo_mos lo_analog
puts "note: LO run [expr {[clock seconds] - $started}] s"

# SUPPLY RAMPS
# The fixture's supply and reference lines are replaced in a copy, so a
# changed fixture stops the bench instead of running the wrong case.
set channel [open $fixture_file r]
set fixture_text [read $channel]
close $channel

proc ramp_fixture {name case} {
    global fixture_text work
    set rise [dict get $case vcc]
    set late {1.2u 0 1.21u}
    set lines [list \
        {^(vcc\s+\S+\s+0)\s+\{vdd\}\s*$} "pwl(0 0 $rise {vdd} 2u {vdd})" \
        {^(vmix\s+\S+\s+0)\s+\{vdd\}\s*$} "pwl(0 0 $rise {vdd} 2u {vdd})" \
        {^(iref\s+\S+\s+\S+)\s+\{iref\}\s*$} [expr {[dict get $case iref] eq "with" ? \
            "pwl(0 0 $rise {iref} 2u {iref})" : "pwl(0 0 $late {iref} 2u {iref})"}] \
        {^(vddd\s+\S+\s+0)\s+\{vddd\}\s*$} [expr {[dict get $case vddd] eq "first" ? \
            "{vddd}" : "pwl(0 0 $late {vddd} 2u {vddd})"}]]
    set text $fixture_text
    foreach {pattern source} $lines {
        set count [regsub -line -nocase $pattern $text "\\1 $source" text]
        if {$count != 1} {
            fail "the fixture line matching $pattern was not found once (found $count)"
        }
    }
    set path [file join $work fixture_$name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set ramp_results [dict create]
# A sequence whose run stops at a step too small is run again with shorter
# steps, which the long steps before a VDDD or IREF edge can need: 2 ns, and
# then the first cut's 0.5 ns.
set ramp_retry_steps {2e-9 0.5e-9}
dict for {name case} $ramp_cases {
    set fixture [ramp_fixture $name $case]
    set params "gt=$gt st=$st iref=50u lo=0 flo=24.125e9 rvcc=0.1 kick=0 kickcm=0 tkick=0"
    set started [clock seconds]
    set step $ramp_step
    set retries $ramp_retry_steps
    while 1 {
        lassign [write_deck headroom_$name "headroom: supply sequence $name" $fixture $params \
            [pwl_word {0}] $ramp_stop $step gear sparse $ramp_reltol] deck data
        set errors [run_deck $deck [llength $retries]]
        if {![llength $errors]} {
            break
        }
        if {![regexp {Timestep too small} [join $errors]]} {
            fail "ngspice failed on $deck: [join [lrange $errors 0 5] {; }]"
        }
        set retries [lassign $retries next]
        puts "note: $name stopped at a step too small with steps up to $step s; run again at $next s"
        set step $next
    }
    dict set ramp_results $name [devices::extremes $data 0 $ramp_stop $nodes $hbts $mos $logic_nets]
    file delete $data
    puts "note: $name run [expr {[clock seconds] - $started}] s"
}

# RESULTS
set both_hbt $lo_hbt
set both_mos $lo_mos
set both_analog $lo_analog
dict for {name result} $ramp_results {
    lassign $result run_hbt run_mos run_analog
    set both_hbt [measure::merge_worst $both_hbt $run_hbt]
    set both_mos [measure::merge_worst $both_mos $run_mos]
    set both_analog [measure::merge_worst $both_analog $run_analog]
}

puts "note: trimmed codes GT $gt, ST $st"
puts "hbt_count = [llength $hbts]"
puts "lv_mos_count = [llength $mos]"
lassign [measure::worst_entry $both_hbt] value index
puts "vce_max_v = [format %.4f $value]"
puts "vce_max_lo_v = [format %.4f [lindex [measure::worst_entry $lo_hbt] 0]]"
dict for {name result} $ramp_results {
    puts "vce_max_${name}_v = [format %.4f [lindex [measure::worst_entry [lindex $result 0]] 0]]"
}
puts "worst HBT: [describe [lindex $hbts $index] [lindex $both_hbt $index]]"

lassign [measure::worst_entry $both_mos] value index
puts "lv_max_v = [format %.4f $value]"
puts "lv_max_lo_v = [format %.4f [lindex [measure::worst_entry $lo_mos] 0]]"
dict for {name result} $ramp_results {
    puts "lv_max_${name}_v = [format %.4f [lindex [measure::worst_entry [lindex $result 1]] 0]]"
}
puts "worst thin-oxide MOS: [describe [lindex $mos $index] [lindex $both_mos $index]]"

# Pairs with a terminal on a VDDD-driven net are left out of this figure.
lassign [measure::worst_entry $both_analog] value index
puts "lv_analog_max_v = [format %.4f $value]"
puts "worst thin-oxide MOS without VDDD-driven terminals: [describe [lindex $mos $index] [lindex $both_analog $index]]"

# OVERSHOOT ON THE WORST THIN-OXIDE DEVICE OF THE LO RUN
# Its largest terminal pair is followed through the run: the peak, the word
# edge before it, and how long the pair stays above VDDD.
lassign [measure::worst_entry $lo_mos] value index
set device [lindex $mos $index]
set columns [lsort -unique [lsearch -all -inline -not -exact [dict get $device nodes] 0]]
set waves [measure::read_wrdata $lo_data $columns]
set times [dict get $waves time]
set series {}
set voltages [lmap node [dict get $device nodes] {expr {$node eq "0" ? [lrepeat [llength $times] 0.0] : [dict get $waves $node]}}]
for {set row 0} {$row < [llength $times]} {incr row} {
    set pair 0.0
    foreach {first second} {0 1 0 2 0 3 1 2 1 3 2 3} {
        set pair [expr {max($pair, abs([lindex $voltages $first $row] - [lindex $voltages $second $row]))}]
    }
    lappend series $pair
}
set overshoot [measure::overshoot $times $series [expr {$vddd + $overshoot_margin}] $lo_skip $state_time]
dict with overshoot {
    puts [format "lv_peak_v = %.4f" $peak]
    puts [format "lv_peak_after_edge_ps = %.1f" [expr {1e12 * $after_edge}]]
    puts [format "lv_over_vddd_ps = %.1f" [expr {1e12 * $duration}]]
    puts [format "thin-oxide peak: %s, %.4f V at %.3f ns, %.0f ps after the word edge at %.2f ns, above %.3f V for %.0f ps in all (%s)" \
        [dict get $device path] $peak [expr {1e9 * $time}] [expr {1e12 * $after_edge}] [expr {1e9 * $edge}] \
        [expr {$vddd + $overshoot_margin}] [expr {1e12 * $duration}] \
        [expr {$duration < 0.25 * $state_time ? "an edge overshoot" : "a static level"}]]
}
file delete $lo_data

report_over "HBTs, LO run" $hbts $lo_hbt $vce_limit
dict for {name result} $ramp_results {
    report_over "HBTs, $name" $hbts [lindex $result 0] $vce_limit
}
report_over "thin-oxide MOS without VDDD-driven terminals, LO run" $mos $lo_analog $lv_limit
dict for {name result} $ramp_results {
    report_over "thin-oxide MOS without VDDD-driven terminals, $name" $mos [lindex $result 2] $lv_limit
}
