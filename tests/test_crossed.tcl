source [file join $root scripts crossed_corners.tcl]
set crossedCase [file join $root tests cases crossed]

test "known runs give the known report" {
    set handle [open [file join $crossedCase expected.md] r]
    set expected [read $handle]
    close $handle
    set got "[crossed::report $crossedCase 0123abc]\n"
    if {$got ne $expected} {
        error "the report differs from expected.md:\n$got"
    }
}

test "a run that printed no figure is a failure" {
    set outcome [crossed::read_run $crossedCase amp tt_high_cold]
    expr {[dict get $outcome state] eq "no figure" && [string match "Not a sign-off.*" [dict get $outcome error]]}
}

test "a crashed run gives the first line of its error" {
    set outcome [crossed::read_run $crossedCase amp ff_low_rc_high]
    expr {[dict get $outcome state] eq "failed"
          && [dict get $outcome error] eq "exit 1: ngspice exited with 1: Error on line 41: unknown subckt sum_amp; see build/crossed/amp.ff_low_rc_high/spec/amp/ff_low_rc_high/run.log"
          && [dict get $outcome rows amp_bandwidth] eq "not measured"}
}

test "a failed post gives no figure even though the deck printed one" {
    set outcome [crossed::read_run $crossedCase lo sf]
    expr {[dict get $outcome state] eq "failed" && [dict size [dict get $outcome figures]] == 0
          && [string match "*lo_wave_0_12.txt does not exist*" [dict get $outcome error]]}
}

test "a missed row reads as signoff printed it, and its run keeps its figures" {
    set outcome [crossed::read_run $crossedCase amp ss_cold_rc_low]
    expr {[dict get $outcome state] eq "ran, exit 1"
          && [dict get $outcome rows amp_bandwidth] eq "missed on the schematic: 188.5 MHz (at least 200)"
          && [dict get $outcome figures bw_mhz] eq "188.5"}
}

test "figures keep their printed form" {
    set outcome [crossed::read_run $crossedCase amp ss_cold_rc_low]
    expr {[dict get $outcome figures idd_off_ua] eq "1.2e-05"}
}

test "a run without its exit code never finished" {
    expr {[dict get [crossed::read_run $crossedCase startup ss_cold_rc_low] state] eq "missing"
          && [dict get [crossed::read_run $crossedCase sampler sf] state] eq "missing"}
}

test "an empty log with a failed exit is a failure" {
    set folder [file join $root build tests crossed]
    file delete -force $folder
    file mkdir $folder
    close [open [file join $folder amp.tt_low_hot.log] w]
    set handle [open [file join $folder amp.tt_low_hot.rc] w]
    puts $handle 1
    close $handle
    set outcome [crossed::read_run $folder amp tt_low_hot]
    expr {[dict get $outcome state] eq "failed" && [dict get $outcome error] eq "exit 1: the log is empty"}
}

test "every planned run that did not run counts as a failure" {
    expr {[crossed::failures $crossedCase] == 17}
}
