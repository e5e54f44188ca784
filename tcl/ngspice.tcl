package require Tcl 8.6

namespace eval ngspice {
    variable count 0
    variable runs

    # RUN DEFAULTS
    variable defaults {
        -seed 1
        -poll_ms 5
        -polls 120000
        -timeout_s 3600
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
    foreach key {-seed -poll_ms -polls -timeout_s} {
        if {![string is integer -strict [dict get $options $key]] || [dict get $options $key] < 0} {
            error "ngspice::start: $key must be a non-negative integer, got '[dict get $options $key]'"
        }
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
        poll_ms [dict get $options -poll_ms] \
        polls [dict get $options -polls] \
        timeout_s [dict get $options -timeout_s] \
        temperature {} marker 0 pending {}]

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
    set idle 0
    set deadline [expr {[clock milliseconds] + 1000 * [dict get $run timeout_s]}]
    set done 0
    while {!$done} {
        set chunk [read $chan]
        append pending $chunk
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

        if {[eof $chan]} {
            set tail [join [concat [lrange $lines end-15 end] [list $pending]] "\n"]
            Abandon $handle
            error "ngspice ($handle): process ended during '[FirstLine $text]'; last output:\n$tail"
        }
        if {$chunk eq ""} {
            if {[incr idle] > [dict get $run polls] || [clock milliseconds] > $deadline} {
                set tail [join [concat [lrange $lines end-15 end] [list $pending]] "\n"]
                Abandon $handle
                error "ngspice ($handle): no end marker after $idle polls during '[FirstLine $text]'; process killed; last output:\n$tail"
            }
            after [dict get $run poll_ms]
        }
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

# Asks ngspice to quit and waits for the end of its output; a process that
# is still there after the poll count is killed.
proc ngspice::stop {handle} {
    variable runs
    set run [Run $handle]
    set chan [dict get $run chan]
    unset runs($handle)

    catch {puts $chan quit; flush $chan}
    set idle 0
    while {![catch {read $chan} chunk] && ![eof $chan]} {
        if {$chunk eq "" && [incr idle] > [dict get $run polls]} {
            catch {exec kill [dict get $run pid]}
            catch {close $chan}
            error "ngspice ($handle): did not quit after $idle polls; process killed"
        }
        after [dict get $run poll_ms]
    }
    fconfigure $chan -blocking 1
    if {[catch {close $chan} message]} {
        error "ngspice ($handle): quit with an error: $message"
    }
    return
}

# RESET AND CONDITIONS

# ngspice draws agauss() again on every reset, so the random generator is
# reseeded first to keep the same mismatch sample for the whole run.
# A reset also restores the deck's own options, so the temperature is set
# again after it.
proc ngspice::reset {handle} {
    set run [Run $handle]
    set text "setseed [dict get $run seed]\nreset"
    if {[dict get $run temperature] ne ""} {
        append text "\noption temp=[dict get $run temperature]"
    }
    command $handle $text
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
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "ngspice: bad parameter name '$name'"
    }
    CheckNumber "parameter $name" $value
    command $handle "alterparam $name=$value"
    return
}

proc ngspice::set_params {handle params} {
    dict for {name value} $params {
        alterparam $handle $name $value
    }
    reset $handle
    return
}

package provide ngspice 1.0
