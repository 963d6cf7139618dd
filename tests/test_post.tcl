source [file join $root measure fit.tcl]

# Writes a wrdata-style file of out_p/out_n around 0.9 V holding the given tones
proc writeOutput {path tones} {
    set pi [expr {acos(-1)}]
    set handle [open $path w]
    puts $handle "time v(out_p) v(out_n)"
    for {set i 0} {$i <= 6250} {incr i} {
        set t [expr {$i * 20e-12}]
        set y 0.0
        foreach tone $tones {
            lassign $tone frequency amplitude phase
            set y [expr {$y + $amplitude * cos(2 * $pi * $frequency * $t + $phase)}]
        }
        puts $handle [format "%.6e %.9f %.9f" $t [expr {0.9 + $y / 2}] [expr {0.9 - $y / 2}]]
    }
    close $handle
}

proc runPost {bench folder} {
    global root
    return [exec tclsh [file join $root measure post.tcl] $bench $folder]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

set folder [file join [file dirname [file normalize [info script]]] .. build tests post]
file delete -force $folder
file mkdir $folder

test "combine gain from three written runs" {
    writeOutput [file join $folder both.txt] {{10e6 0.036 0.2}}
    writeOutput [file join $folder alone_a.txt] {{10e6 0.018 0.2}}
    writeOutput [file join $folder alone_b.txt] {{10e6 0.020 0.2}}
    near [figure [runPost combine $folder] gain_db] [expr {20 * log10(1.8)}] 0.01
}

test "timing figures from written runs, B 7 ps late in carrier and 300 ps in group" {
    set pi [expr {acos(-1)}]
    set tonesB {}
    foreach {offset phase} {10e6 0.4 40e6 -2.0} {
        lappend tonesB [list $offset 0.02 [expr {$phase - 2 * $pi * (1e9 * 7e-12 + $offset * 300e-12)}]]
    }
    writeOutput [file join $folder alone_a.txt] {{10e6 0.02 0.4} {40e6 0.02 -2.0}}
    writeOutput [file join $folder alone_b.txt] $tonesB
    set text [runPost timing $folder]
    near [figure $text error_ps] 7 1
    near [figure $text group_error_ps] 300 10
    near [figure $text error_signed_ps] 7 1
}

# Slice-like output over a slice run: tones, an offset with a slow drift, a settling tail from the
# reset release at 3 ns, and the residual clock ripple at 250 MHz and 1 GHz seen in slice runs
proc writeSlice {path tones {stop 90e-9}} {
    set pi [expr {acos(-1)}]
    set handle [open $path w]
    puts $handle "time v(out_p) v(out_n)"
    for {set i 0} {$i * 20e-12 <= $stop + 1e-15} {incr i} {
        set t [expr {$i * 20e-12}]
        set y [expr {5e-4 - 1.5e-4 * $t / 100e-9 + 4e-3 * exp(-max($t - 3e-9, 0.0) / 5e-9)}]
        set y [expr {$y + 5e-5 * cos(2 * $pi * 250e6 * $t + 0.3) + 1e-4 * cos(2 * $pi * 1e9 * $t - 1.1)}]
        foreach tone $tones {
            lassign $tone frequency amplitude phase
            set y [expr {$y + $amplitude * cos(2 * $pi * $frequency * $t + $phase)}]
        }
        puts $handle [format "%.6e %.9f %.9f" $t [expr {0.9 + $y / 2}] [expr {0.9 - $y / 2}]]
    }
    close $handle
}

test "timing over its 70 ns run within 1 ps of a known 7 ps and 30 ps, with drift, tail and ripple" {
    set pi [expr {acos(-1)}]
    set tonesB {}
    foreach {offset phase} {10e6 0.4 40e6 -2.0} {
        lappend tonesB [list $offset 0.015 [expr {$phase - 2 * $pi * (1e9 * 7e-12 + $offset * 30e-12)}]]
    }
    writeSlice [file join $folder alone_a.txt] {{10e6 0.015 0.4} {40e6 0.014 -2.0}}
    writeSlice [file join $folder alone_b.txt] $tonesB
    set text [runPost timing $folder]
    near [figure $text error_signed_ps] 7 1
    near [figure $text group_signed_ps] 30 1
}

test "timing over its 70 ns run with path A late gives negative figures" {
    set pi [expr {acos(-1)}]
    set tonesA {}
    foreach {offset phase} {10e6 0.4 40e6 -2.0} {
        lappend tonesA [list $offset 0.015 [expr {$phase - 2 * $pi * (1e9 * 7e-12 + $offset * 30e-12)}]]
    }
    writeSlice [file join $folder alone_a.txt] $tonesA
    writeSlice [file join $folder alone_b.txt] {{10e6 0.015 0.4} {40e6 0.014 -2.0}}
    set text [runPost timing $folder]
    near [figure $text error_signed_ps] -7 1
    near [figure $text group_signed_ps] -30 1
}

test "a slice run that stops before the fit window ends fails" {
    writeSlice [file join $folder alone_a.txt] {{10e6 0.015 0.4} {40e6 0.014 -2.0}} 60e-9
    writeSlice [file join $folder alone_b.txt] {{10e6 0.015 0.4} {40e6 0.014 -2.0}} 60e-9
    fails {runPost timing $folder} {outside|end|window}
}

test "post fails on a missing run" {
    file delete [file join $folder both.txt]
    fails {runPost combine $folder} {both.txt does not exist}
}

test "post refuses an unknown bench" {
    fails {runPost noise $folder} {usage}
}

test "a dead slice gives no timing figure" {
    writeOutput [file join $folder alone_a.txt] {{10e6 2e-6 0.4} {40e6 2e-6 -2.0}}
    writeOutput [file join $folder alone_b.txt] {{10e6 2e-6 0.4} {40e6 2e-6 -2.0}}
    fails {runPost timing $folder} {under the 1 mV floor}
}

# Wake output up to 300 ns: a 20 MHz tone whose amplitude follows envelope, a function of time
proc writeWake {path envelope {stop 300e-9}} {
    set pi [expr {acos(-1)}]
    set handle [open $path w]
    puts $handle "time v(out_p) v(out_n)"
    for {set i 0} {$i * 25e-12 <= $stop + 1e-15} {incr i} {
        set t [expr {$i * 25e-12}]
        set y [expr {[apply $envelope $t] * sin(2 * $pi * 20e6 * $t)}]
        puts $handle [format "%.6e %.9f %.9f" $t [expr {0.9 + $y / 2}] [expr {0.9 - $y / 2}]]
    }
    close $handle
}

test "wake of a tone switched on at 100 ns" {
    writeWake [file join $folder wake_out.txt] {t {expr {$t >= 100e-9 ? 0.02 : 0.0}}}
    set text [runPost wake $folder]
    near [figure $text final_mv] 20 0.01
    set wake [figure $text wake_ns]
    expr {$wake > 130 && $wake <= 140}
}

test "a tone still rising at the end gives no wake figure" {
    writeWake [file join $folder wake_out.txt] {t {expr {$t < 10e-9 ? 0.0 : 0.02 * (1 - exp(-($t - 10e-9) / 60e-9))}}}
    fails {runPost wake $folder} {not settled}
}

test "a tone settled well before the end passes" {
    writeWake [file join $folder wake_out.txt] {t {expr {$t < 10e-9 ? 0.0 : 0.02 * (1 - exp(-($t - 10e-9) / 20e-9))}}}
    set text [runPost wake $folder]
    near [figure $text final_mv] 20 0.02
    # The sliding one-period fit reaches 1 dB of final near 87 ns
    near [figure $text wake_ns] 77 3
}

test "a wake run too short for its final window fails" {
    writeWake [file join $folder wake_out.txt] {t {expr {0.02}}} 100e-9
    fails {runPost wake $folder} {too early}
}

test "wake fails on a missing run" {
    file delete [file join $folder wake_out.txt]
    fails {runPost wake $folder} {wake_out.txt does not exist}
}
