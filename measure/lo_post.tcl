# Prints the LO generator's window margin, order margin, resample guard and slot errors
# usage: tclsh measure/lo_post.tcl WAVEFILE CODE_A CODE_B

source [file join [file dirname [info script]] lo_timing.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: lo_post.tcl WAVEFILE CODE_A CODE_B"
    exit 2
}
lassign $argv path codeA codeB
if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
    puts stderr "lo_post: SIGNOFF_VDD is not set to a number"
    exit 2
}
set level [expr {$env(SIGNOFF_VDD) / 2.0}]

# Judge from 10 ns on: the counter leaves reset near 5 ns
set after 10e-9
if {[catch {
    set data [waves::read $path]
    lassign [lo::window_margins $data $level $after] margin order
    set guard [lo::resample_guard $data $after]
    set slots [lo::slot_errors $data $level $after $codeA $codeB]
} message]} {
    puts stderr "lo_post: $message"
    exit 1
}
puts [format "margin_ps = %.2f" [expr {$margin * 1e12}]]
puts [format "order_ps = %.2f" [expr {$order * 1e12}]]
puts [format "guard_ps = %.2f" [expr {$guard * 1e12}]]
puts "slot_errors = $slots"
