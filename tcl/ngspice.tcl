package require Tcl 8.6

namespace eval ngspice {
    variable count 0
    variable runs
    variable ready

    # RUN DEFAULTS
    # A command is bounded by the lines that ngspice prints, never by a clock.
    # The sign-off's own time limit ends a run that hangs without output.
    variable defaults {
        -seed 1
        -lines 2000000
        -level vddd
        -executable ngspice
    }

    # Output lines that stop a command block. A print of a missing vector is
    # only a warning in ngspice, so it is counted as an error here.
    variable error_patterns {
        {^\s*Error}
        {^\s*error:}
        {Timestep too small}
        {simulation\(s\) aborted}
        {no such command}
        {^\s*meas.*failed!?\s*$}
        {is not available or has zero length}
        {fatal error}
    }
    variable question_patterns {
        {Run Spice anyway}
        {\(?y/n\)?\s*\??\s*$}
    }

    variable prompt_pattern {^ngspice \d+ -> }
}

# Starts ngspice in pipe mode on a deck, with its working directory beside
# the deck so that the deck's .spiceinit is read.
proc ngspice::start {deck args} {
    variable count
    variable runs
    variable defaults

    set options [dict merge $defaults $args]
    foreach key [dict keys $options] {
        if {$key ni [dict keys $defaults]} {
            error "ngspice::start: unknown option $key (known: [dict keys $defaults])"
        }
    }
    foreach key {-seed -lines} {
        if {![string is integer -strict [dict get $options $key]] || [dict get $options $key] < 0} {
            error "ngspice::start: $key must be a non-negative integer, got '[dict get $options $key]'"
        }
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $options -level]]} {
        error "ngspice::start: bad level parameter '[dict get $options -level]'"
    }
    if {![file readable $deck]} {
        error "ngspice::start: deck '$deck' is not readable"
    }
    set deck [file normalize $deck]

    set here [pwd]
    cd [file dirname $deck]
    try {
        set chan [open |[list [dict get $options -executable] -p $deck 2>@1] r+]
    } on error {message} {
        error "ngspice::start: cannot run [dict get $options -executable]: $message"
    } finally {
        cd $here
    }
    fconfigure $chan -blocking 0 -buffering line -translation auto

    set handle ngspice[incr count]
    set runs($handle) [dict create \
        chan $chan pid [pid $chan] deck $deck \
        seed [dict get $options -seed] \
        lines [dict get $options -lines] \
        level [dict get $options -level] \
        temperature {} params {} pins {} marker 0 pending {}]

    # PRINT FORMAT AND SEEDED SAMPLE
    try {
        command $handle "set width=256\nset height=100000\nset numdgt=12"
        reset $handle
    } on error {message options} {
        catch {stop $handle}
        return -options $options $message
    }
    return $handle
}

proc ngspice::Run {handle} {
    variable runs
    if {![info exists runs($handle)]} {
        error "ngspice: no ngspice run '$handle' (never started or already stopped)"
    }
    return $runs($handle)
}

# Kills a run that cannot be used any more and forgets it.
proc ngspice::Abandon {handle} {
    variable runs
    set run $runs($handle)
    catch {exec kill [dict get $run pid]}
    catch {close [dict get $run chan]}
    unset runs($handle)
}

# Waits in the event loop until the channel has data or has ended.
proc ngspice::Wait {chan} {
    variable ready
    set ready 0
    chan event $chan readable [list set [namespace current]::ready 1]
    vwait [namespace current]::ready
    chan event $chan readable {}
}

# Sends a block of commands and returns what ngspice printed up to the end
# marker, without the echoed command lines.
proc ngspice::command {handle text} {
    variable runs
    variable error_patterns
    variable question_patterns
    variable prompt_pattern

    set run [Run $handle]
    set chan [dict get $run chan]
    dict incr runs($handle) marker
    set marker "@@ngspice_done_[dict get $runs($handle) marker]@@"

    if {[catch {puts $chan "$text\necho $marker"; flush $chan} message]} {
        Abandon $handle
        error "ngspice ($handle): died before '[FirstLine $text]' could be sent: $message"
    }

    set lines {}
    set errors {}
    set pending [dict get $run pending]
    set limit [dict get $run lines]
    set done 0
    while {!$done} {
        set parts [split $pending "\n"]
        set pending [lindex $parts end]
        set parts [lrange $parts 0 end-1]
        for {set index 0} {$index < [llength $parts]} {incr index} {
            set line [string trimright [lindex $parts $index]]
            if {$line eq $marker} {
                set pending [join [concat [lrange $parts $index+1 end] [list $pending]] "\n"]
                set done 1
                break
            }
            if {[regexp $prompt_pattern $line]} {
                continue
            }
            lappend lines $line
            if {[llength $lines] > $limit} {
                set tail [join [lrange $lines end-15 end] "\n"]
                Abandon $handle
                error "ngspice ($handle): more than $limit lines of output during '[FirstLine $text]'; process killed; last output:\n$tail"
            }
            foreach pattern $error_patterns {
                if {[regexp $pattern $line]} {
                    lappend errors $line
                    break
                }
            }
        }
        if {$done} {
            break
        }

        # A question waits for an answer that will never come.
        foreach pattern $question_patterns {
            if {[regexp $pattern $pending] || ([llength $lines] && [regexp $pattern [lindex $lines end]])} {
                set tail [join [concat [lrange $lines end-15 end] [list $pending]] "\n"]
                Abandon $handle
                error "ngspice ($handle): stopped at a question during '[FirstLine $text]'; process killed; last output:\n$tail"
            }
        }

        set chunk [read $chan]
        if {$chunk eq ""} {
            if {[eof $chan]} {
                set tail [join [concat [lrange $lines end-15 end] [list $pending]] "\n"]
                Abandon $handle
                error "ngspice ($handle): process ended during '[FirstLine $text]'; last output:\n$tail"
            }
            Wait $chan
            continue
        }
        append pending $chunk
    }

    # The next prompt is kept for the next command.
    dict set runs($handle) pending $pending
    set output [join $lines "\n"]
    if {[llength $errors]} {
        return -code error -errorcode [list NGSPICE ERROR $handle] \
            "ngspice ($handle): '[FirstLine $text]' failed:\n[join $errors \n]"
    }
    return $output
}

proc ngspice::FirstLine {text} {
    set first [lindex [split [string trim $text] "\n"] 0]
    if {[llength [split [string trim $text] "\n"]] > 1} {
        append first " ..."
    }
    return $first
}

# Asks ngspice to quit and reads its output to the end.
proc ngspice::stop {handle} {
    variable runs
    set run [Run $handle]
    set chan [dict get $run chan]
    unset runs($handle)

    catch {puts $chan quit; flush $chan}
    fconfigure $chan -blocking 1
    catch {read $chan}
    if {[catch {close $chan} message]} {
        error "ngspice ($handle): quit with an error: $message"
    }
    return
}

# RESET AND CONDITIONS

# ngspice draws agauss() again on every reset, so the random generator is
# reseeded first to keep the same mismatch sample for the whole run.
# A reset also restores the deck's own options and source values, so the
# temperature and the logic pins are set again after it.
proc ngspice::reset {handle} {
    set run [Run $handle]
    set text "setseed [dict get $run seed]\nreset"
    if {[dict get $run temperature] ne ""} {
        append text "\noption temp=[dict get $run temperature]"
    }
    command $handle $text
    if {[dict size [dict get $run pins]]} {
        ApplyPins $handle [dict get $run pins]
    }
    return
}

proc ngspice::CheckNumber {what value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "ngspice: $what must be a number, got '$value'"
    }
}

proc ngspice::set_temperature {handle celsius} {
    variable runs
    Run $handle
    CheckNumber temperature $celsius
    dict set runs($handle) temperature $celsius
    command $handle "option temp=$celsius"
    return
}

proc ngspice::temperature {handle} {
    return [dict get [Run $handle] temperature]
}

# Changes one deck parameter; it takes effect at the next reset.
proc ngspice::alterparam {handle name value} {
    variable runs
    Run $handle
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "ngspice: bad parameter name '$name'"
    }
    CheckNumber "parameter $name" $value
    command $handle "alterparam $name=$value"
    dict set runs($handle) params $name $value
    return
}

proc ngspice::set_params {handle params} {
    dict for {name value} $params {
        alterparam $handle $name $value
    }
    reset $handle
    return
}

# Value of a deck parameter as last set through alterparam.
proc ngspice::param {handle name} {
    set params [dict get [Run $handle] params]
    if {![dict exists $params $name]} {
        error "ngspice ($handle): parameter $name was never set through set_params, so its value is unknown"
    }
    return [dict get $params $name]
}

# LOGIC PINS

# Drives DC sources to 0 or the logic level (the deck parameter named by
# -level) with alter, which needs no reset. A reset puts the deck's values
# back, so every pin set here is applied again after it.
proc ngspice::set_pins {handle pins} {
    variable runs
    set run [Run $handle]
    if {[llength $pins] % 2} {
        error "ngspice: pins must be a dict of source and bit, got '$pins'"
    }
    dict for {source bit} $pins {
        if {![regexp {^[A-Za-z][A-Za-z0-9_.]*$} $source]} {
            error "ngspice: bad source name '$source'"
        }
        if {$bit ni {0 1}} {
            error "ngspice: pin $source must be 0 or 1, got '$bit'"
        }
    }
    ApplyPins $handle $pins
    dict set runs($handle) pins [dict merge [dict get $run pins] $pins]
    return
}

proc ngspice::pins {handle} {
    return [dict get [Run $handle] pins]
}

proc ngspice::ApplyPins {handle pins} {
    set level [param $handle [dict get [Run $handle] level]]
    set text {}
    dict for {source bit} $pins {
        lappend text "alter $source dc = [expr {$bit ? $level : 0}]"
    }
    command $handle [join $text "\n"]
}

package provide ngspice 1.0
