source [file join $root measure fit.tcl]

# Sampled test signal: sum of cosines {frequency amplitude phase} plus offset and drift
proc synth {tones from to step {offset 0.9} {drift 0.0}} {
    set pi [expr {acos(-1)}]
    set time {}
    set values {}
    for {set t $from} {$t <= $to + 1e-15} {set t [expr {$t + $step}]} {
        set y [expr {$offset + $drift * $t}]
        foreach tone $tones {
            lassign $tone frequency amplitude phase
            set y [expr {$y + $amplitude * cos(2 * $pi * $frequency * $t + $phase)}]
        }
        lappend time $t
        lappend values $y
    }
    return [list $time $values]
}

test "two tones with drift are recovered" {
    lassign [synth {{10e6 0.03 0.7} {40e6 0.01 -1.2}} 0 200e-9 20e-12 0.9 2e5] time values
    set fitted [fit::tones $time $values {10e6 40e6} 100e-9 200e-9]
    near [fit::amplitude $fitted 10e6] 0.03 1e-4
    near [fit::amplitude $fitted 40e6] 0.01 1e-4
    near [fit::phase $fitted 10e6] 0.7 2e-3
    near [fit::phase $fitted 40e6] -1.2 2e-3
}

# Path B against path A with a carrier-phase error and a separate group delay error
proc twoPaths {carrierError groupError} {
    set pi [expr {acos(-1)}]
    set fc 1e9
    set offsets {10e6 40e6}
    set phasesA {0.4 -2.0}
    set tonesA {}
    set tonesB {}
    foreach offset $offsets phase $phasesA {
        lappend tonesA [list $offset 0.02 $phase]
        lappend tonesB [list $offset 0.02 [expr {$phase - 2 * $pi * ($fc * $carrierError + $offset * $groupError)}]]
    }
    lassign [synth $tonesA 0 220e-9 20e-12] time valuesA
    lassign [synth $tonesB 0 220e-9 20e-12] time valuesB
    set fittedA [fit::tones $time $valuesA $offsets 120e-9 220e-9]
    set fittedB [fit::tones $time $valuesB $offsets 120e-9 220e-9]
    set a {}
    set b {}
    foreach offset $offsets {
        lappend a [fit::phase $fittedA $offset]
        lappend b [fit::phase $fittedB $offset]
    }
    return [fit::path_timing $offsets $a $b $fc]
}

test "timing error 7 ps and group error 300 ps" {
    lassign [twoPaths 7e-12 300e-12] carrier group
    near [expr {$carrier * 1e12}] 7 1
    near [expr {$group * 1e12}] 300 10
}

test "timing signs follow the later path" {
    lassign [twoPaths -7e-12 -300e-12] carrier group
    near [expr {$carrier * 1e12}] -7 1
    near [expr {$group * 1e12}] -300 10
}

test "carrier error wraps near half a cycle" {
    lassign [twoPaths 480e-12 0] carrier group
    near [expr {$carrier * 1e12}] 480 1
}

test "path timing rejects a single offset" {
    fails {fit::path_timing {10e6} {0.1} {0.2} 1e9} {two or more}
}

test "combining gain picks the stronger single input in either order" {
    set one [fit::combining_gain 0.036 0.018 0.020]
    set other [fit::combining_gain 0.036 0.020 0.018]
    near $one [expr {20 * log10(1.8)}] 1e-9
    near $other $one 1e-12
}

test "combining gain rejects a missing amplitude" {
    fails {fit::combining_gain 0.036 "" 0.02} {positive amplitudes}
}

test "phasor gain of two paths in phase is 6 dB, in quadrature 3 dB" {
    near [fit::phasor_gain 0.02 0.3 0.02 0.3] [expr {20 * log10(2)}] 1e-9
    near [fit::phasor_gain 0.02 0.3 0.02 [expr {0.3 + acos(-1) / 2}]] [expr {10 * log10(2)}] 1e-9
}

test "phasor gain divides by the larger path in either order" {
    set one [fit::phasor_gain 0.018 -1.0 0.020 -1.0]
    set other [fit::phasor_gain 0.020 -1.0 0.018 -1.0]
    near $one [expr {20 * log10(1.9)}] 1e-9
    near $other $one 1e-12
}

test "phasor gain refuses a missing phase and paths that cancel" {
    fails {fit::phasor_gain 0.02 "" 0.02 0.0} {two phases}
    fails {fit::phasor_gain 0.02 0.0 -0.02 0.0} {positive amplitudes}
    fails {fit::phasor_gain 0.02 0.0 0.02 [expr {acos(-1)}]} {cancel}
}

test "rejection takes the larger alias in either order" {
    near [fit::rejection 1.0 {0.01 0.05}] 26.0206 1e-3
    near [fit::rejection 1.0 {0.05 0.01}] 26.0206 1e-3
}

test "bandwidth interpolates the -3 dB point in dB" {
    set amplitudes {}
    foreach level {0 -1 -2 -4 -6} {
        lappend amplitudes [expr {0.02 * 10 ** ($level / 20.0)}]
    }
    lassign [fit::bandwidth {10 30 50 70 90} $amplitudes] frequency reached
    expr {$reached && abs($frequency - 60) < 1e-9}
}

test "bandwidth takes the first crossing" {
    set amplitudes {}
    foreach level {0 -3.5 -1 -4 -6} {
        lappend amplitudes [expr {10 ** ($level / 20.0)}]
    }
    lassign [fit::bandwidth {10 30 50 70 90} $amplitudes] frequency reached
    expr {$reached && abs($frequency - (10 + 20 * 3 / 3.5)) < 1e-9}
}

test "bandwidth beyond the last tone is a flagged lower bound" {
    lassign [fit::bandwidth {10 30 50 70 90} {1 0.99 0.98 0.97 0.96}] frequency reached
    expr {!$reached && $frequency == 90}
}

test "bandwidth rejects a zero amplitude" {
    fails {fit::bandwidth {10 30} {1 0}} {positive}
}

# Tone of 20 MHz switched on at 100 ns
proc stepTone {on} {
    set pi [expr {acos(-1)}]
    set time {}
    set values {}
    for {set t 0} {$t <= 400e-9} {set t [expr {$t + 50e-12}]} {
        lappend time $t
        lappend values [expr {0.9 + ($t >= $on ? 0.02 * sin(2 * $pi * 20e6 * $t) : 0.0)}]
    }
    return [list $time $values]
}

test "envelope of a switched tone settles one period after the switch" {
    lassign [stepTone 100e-9] time values
    set envelope [fit::envelope $time $values 20e6 0 400e-9 1e-9]
    set final [fit::amplitude [fit::tones $time $values 20e6 300e-9 400e-9 50e-12 0] 20e6]
    set settled [fit::settled $envelope $final 1.0]
    expr {$settled > 100e-9 + 0.8 * 50e-9 && $settled <= 100e-9 + 50e-9 + 1e-12}
}

test "envelope of a steady tone settles at the first window" {
    lassign [stepTone 0] time values
    set envelope [fit::envelope $time $values 20e6 0 400e-9 1e-9]
    near [fit::settled $envelope 0.02 1.0] 50e-9 1e-12
}

test "a late dip moves the settling time" {
    set pi [expr {acos(-1)}]
    set time {}
    set values {}
    for {set t 0} {$t <= 400e-9} {set t [expr {$t + 50e-12}]} {
        set amplitude [expr {$t > 200e-9 && $t < 220e-9 ? 0.01 : 0.02}]
        lappend time $t
        lappend values [expr {$amplitude * sin(2 * $pi * 20e6 * $t)}]
    }
    set settled [fit::settled [fit::envelope $time $values 20e6 0 400e-9 1e-9] 0.02 1.0]
    expr {$settled > 220e-9}
}

test "a tone that never settles fails" {
    fails {fit::settled {{1 0.5} {2 1.0} {3 0.5}} 1.0 1.0} {never settles}
}

# 20 MHz tone up to 300 ns whose amplitude steps from first to second at 250 ns
proc twoLevelTone {first second} {
    set pi [expr {acos(-1)}]
    set time {}
    set values {}
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 50e-12}]
        set amplitude [expr {$t >= 250e-9 ? $second : $first}]
        lappend time $t
        lappend values [expr {0.9 + $amplitude * sin(2 * $pi * 20e6 * $t + 0.3)}]
    }
    return [list $time $values]
}

test "final amplitude of a settled tone" {
    lassign [twoLevelTone 0.02 0.02] time values
    near [fit::final_amplitude $time $values 20e6 300e-9 100e-9 0.1] 0.02 1e-6
}

test "final window halves 0.08 dB apart pass with their mean" {
    set higher [expr {0.02 * 10 ** (0.08 / 20)}]
    lassign [twoLevelTone 0.02 $higher] time values
    near [fit::final_amplitude $time $values 20e6 300e-9 100e-9 0.1] [expr {(0.02 + $higher) / 2}] 1e-6
}

test "a tone still rising 0.12 dB in the final window is refused" {
    lassign [twoLevelTone 0.02 [expr {0.02 * 10 ** (0.12 / 20)}]] time values
    fails {fit::final_amplitude $time $values 20e6 300e-9 100e-9 0.1} {not settled.*\+0\.120 dB}
}

test "a tone falling 0.12 dB in the final window is refused" {
    lassign [twoLevelTone [expr {0.02 * 10 ** (0.12 / 20)}] 0.02] time values
    fails {fit::final_amplitude $time $values 20e6 300e-9 100e-9 0.1} {not settled.*-0\.120 dB}
}

test "a final window before the data fails" {
    lassign [twoLevelTone 0.02 0.02] time values
    fails {fit::final_amplitude $time $values 20e6 50e-9 100e-9 0.1} {outside the data}
}
