package require Tcl 8.6

set passed 0
set failed 0

proc test {name body} {
    global passed failed
    if {[catch {uplevel 1 $body} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc near {what actual expected tolerance} {
    if {![phasor::is_number $actual] || abs($actual - $expected) > $tolerance} {
        error "$what = $actual, expected $expected +- $tolerance"
    }
}

proc same {what actual expected} {
    if {$actual ne $expected} {
        error "$what = '$actual', expected '$expected'"
    }
}

# Runs body and requires an error whose message matches the glob pattern.
proc fails {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error raised, expected one matching '$pattern'"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}
