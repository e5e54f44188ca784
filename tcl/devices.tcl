package require Tcl 8.6

namespace eval devices {}

# Reads a wrdata file and returns, per device, its worst value and the
# time and node voltages where it occurs.
proc devices::extremes {data from stop nodes hbts mos logic_nets} {
    if {![file readable $data]} {
        error "devices: no data file $data"
    }
    set channel [open $data r]
    set head [gets $channel]
    set names {}
    foreach name [regexp -all -inline {\S+} $head] {
        regsub {^v\((.*)\)$} [string tolower $name] {\1} name
        lappend names $name
    }
    if {[lindex $names 0] ne "time"} {
        error "devices: $data: first column is not time"
    }
    set column [dict create 0 [llength $names]]
    foreach node $nodes {
        set index [lsearch -exact $names $node]
        if {$index < 0} {
            error "devices: $data: node $node was not saved"
        }
        dict set column $node $index
    }

    # index lists per device; ground reads a zero appended to every row
    set hbt_index {}
    foreach device $hbts {
        set list {}
        foreach node [dict get $device nodes] {
            lappend list [dict get $column $node]
        }
        lappend hbt_index $list
    }
    set pairs {{0 1} {0 2} {0 3} {1 2} {1 3} {2 3}}
    set mos_index {}
    set mos_logic {}
    foreach device $mos {
        set list {}
        foreach node [dict get $device nodes] {
            lappend list [dict get $column $node]
        }
        lappend mos_index $list
        set flags {}
        foreach pair $pairs {
            lassign $pair first second
            set a [lindex [dict get $device nodes] $first]
            set b [lindex [dict get $device nodes] $second]
            lappend flags [expr {[dict exists $logic_nets $a] || [dict exists $logic_nets $b]}]
        }
        lappend mos_logic $flags
    }

    set hbt_worst [lrepeat [llength $hbts] {-1e9 0 {}}]
    set mos_worst [lrepeat [llength $mos] {-1e9 0 {}}]
    set mos_analog [lrepeat [llength $mos] {-1e9 0 {}}]
    set rows 0
    set last -1
    while {[gets $channel line] >= 0} {
        set row [regexp -all -inline {\S+} $line]
        if {![llength $row]} {
            continue
        }
        if {[llength $row] != [llength $names]} {
            error "devices: $data: row [expr {$rows + 1}] has [llength $row] columns, expected [llength $names]"
        }
        lappend row 0.0
        set time [lindex $row 0]
        set last $time
        incr rows
        if {$time < $from} {
            continue
        }
        set device 0
        foreach list $hbt_index {
            lassign $list c b e s
            set value [expr {[lindex $row $c] - [lindex $row $e]}]
            if {$value > [lindex $hbt_worst $device 0]} {
                set voltages {}
                foreach index $list {
                    lappend voltages [lindex $row $index]
                }
                lset hbt_worst $device [list $value $time $voltages]
            }
            incr device
        }
        set device 0
        foreach list $mos_index flags $mos_logic {
            set voltages {}
            foreach index $list {
                lappend voltages [lindex $row $index]
            }
            set worst -1e9
            set analog -1e9
            foreach pair $pairs flag $flags {
                set value [expr {abs([lindex $voltages [lindex $pair 0]] - [lindex $voltages [lindex $pair 1]])}]
                if {$value > $worst} {
                    set worst $value
                }
                if {!$flag && $value > $analog} {
                    set analog $value
                }
            }
            if {$worst > [lindex $mos_worst $device 0]} {
                lset mos_worst $device [list $worst $time $voltages]
            }
            if {$analog > [lindex $mos_analog $device 0]} {
                lset mos_analog $device [list $analog $time $voltages]
            }
            incr device
        }
    }
    close $channel
    if {$rows < 10} {
        error "devices: $data: only $rows rows"
    }
    if {abs($last - $stop) > 1e-3 * $stop} {
        error "devices: $data: the run ends at $last s, not at $stop s"
    }
    return [list $hbt_worst $mos_worst $mos_analog]
}

