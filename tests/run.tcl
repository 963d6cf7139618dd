#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl and prints the tally

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set passed 0
set failed 0
set misses {}

proc test {name body} {
    global passed failed misses
    if {[catch {uplevel 1 $body} result options]} {
        incr failed
        lappend misses "$name: [lindex [split $result \n] 0]"
        puts "FAIL $name: $result"
    } elseif {$result ne "" && !$result} {
        incr failed
        lappend misses "$name: returned false"
        puts "FAIL $name"
    } else {
        incr passed
        puts "ok   $name"
    }
}

# Passes when script fails with a message matching pattern
proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "expected a failure, got '$message'"
    }
    if {![regexp -nocase -- $pattern $message]} {
        error "failed with '$message', which does not match '$pattern'"
    }
    return 1
}

proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
    return 1
}

set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {[llength $files] == 0} {
    puts "no test files found in $here"
    exit 1
}
foreach path $files {
    puts "# [file tail $path]"
    if {[catch {source $path} message]} {
        incr failed
        puts "FAIL [file tail $path] did not load: $message"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
