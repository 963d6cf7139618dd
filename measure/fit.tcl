# Tone fits, bandwidth, path timing and envelope settling

source [file join [file dirname [info script]] waves.tcl]

namespace eval fit {
    variable pi [expr {acos(-1)}]
}

# Solve the square system a x = b by Gaussian elimination with partial pivoting
proc fit::solve {a b} {
    set size [llength $b]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $a $row $column]) > abs([lindex $a $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $a $pivot $column]) < 1e-300} {
            error "tone fit is singular: two fitted terms cannot be told apart in this window"
        }
        if {$pivot != $column} {
            set swap [lindex $a $column]
            lset a $column [lindex $a $pivot]
            lset a $pivot $swap
            set swap [lindex $b $column]
            lset b $column [lindex $b $pivot]
            lset b $pivot $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $a $row $column] / [lindex $a $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset a $row $k [expr {[lindex $a $row $k] - $factor * [lindex $a $column $k]}]
            }
            lset b $row [expr {[lindex $b $row] - $factor * [lindex $b $column]}]
        }
    }
    set x [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $b $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $a $row $k] * [lindex $x $k]}]
        }
        lset x $row [expr {$sum / [lindex $a $row $row]}]
    }
    return $x
}

# Least-squares fit of offset, optional linear trend and one cosine and sine per frequency over
# [from, to]. Returns a dict: frequency -> {amplitude phase} with y = A cos(2 pi f t + phase).
proc fit::tones {time values frequencies from to {step 10e-12} {trend 1}} {
    variable pi
    if {$to <= $from} {
        error "fit window ends before it starts"
    }
    foreach frequency $frequencies {
        if {$frequency <= 0} {
            error "fit frequency $frequency is not positive"
        }
    }
    set count [expr {int(round(($to - $from) / $step))}]
    if {$count < 4 * [llength $frequencies] + 4} {
        error "fit window holds only $count points"
    }
    set samples [waves::uniform $time $values $from $step $count]
    set size [expr {2 * [llength $frequencies] + 1 + ($trend ? 1 : 0)}]
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    set middle [expr {0.5 * ($from + $to)}]
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$from + $i * $step}]
        set basis [list 1.0]
        if {$trend} {
            lappend basis [expr {($t - $middle) / ($to - $from)}]
        }
        foreach frequency $frequencies {
            set angle [expr {2 * $pi * $frequency * $t}]
            lappend basis [expr {cos($angle)}] [expr {sin($angle)}]
        }
        set y [lindex $samples $i]
        for {set r 0} {$r < $size} {incr r} {
            set br [lindex $basis $r]
            lset right $r [expr {[lindex $right $r] + $br * $y}]
            for {set c $r} {$c < $size} {incr c} {
                lset normal $r $c [expr {[lindex $normal $r $c] + $br * [lindex $basis $c]}]
            }
        }
    }
    for {set r 0} {$r < $size} {incr r} {
        for {set c 0} {$c < $r} {incr c} {
            lset normal $r $c [lindex $normal $c $r]
        }
    }
    set solution [fit::solve $normal $right]
    set result [dict create]
    set index [expr {$trend ? 2 : 1}]
    foreach frequency $frequencies {
        set cosine [lindex $solution $index]
        set sine [lindex $solution [expr {$index + 1}]]
        dict set result $frequency [list [expr {hypot($cosine, $sine)}] [expr {atan2(-$sine, $cosine)}]]
        incr index 2
    }
    return $result
}

proc fit::amplitude {fitted frequency} {
    return [lindex [dict get $fitted $frequency] 0]
}

proc fit::phase {fitted frequency} {
    return [lindex [dict get $fitted $frequency] 1]
}

proc fit::wrap {angle} {
    variable pi
    set angle [expr {fmod($angle + $pi, 2 * $pi)}]
    if {$angle < 0} {
        set angle [expr {$angle + 2 * $pi}]
    }
    return [expr {$angle - $pi}]
}

# Timing of path B against path A from baseband phases at several offsets from the carrier.
# A delay tau of the RF input turns the phase at offset df by -2 pi (fc + df) tau, so the line
# through the phase differences gives the carrier-phase timing error from its intercept and the
# group delay error from its slope. Returns {carrier_seconds group_seconds}, positive when B is late.
proc fit::path_timing {offsets phasesA phasesB carrier} {
    variable pi
    if {[llength $offsets] < 2 || [llength $offsets] != [llength $phasesA] || [llength $offsets] != [llength $phasesB]} {
        error "path timing needs two or more offsets, each with a phase of both paths"
    }
    set differences {}
    foreach a $phasesA b $phasesB {
        lappend differences [fit::wrap [expr {$b - $a}]]
    }
    set count [llength $offsets]
    set meanX 0.0
    set meanY 0.0
    foreach x $offsets y $differences {
        set meanX [expr {$meanX + $x / $count}]
        set meanY [expr {$meanY + $y / $count}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach x $offsets y $differences {
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    if {$sxx <= 0} {
        error "path timing needs two different offsets"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [fit::wrap [expr {$meanY - $slope * $meanX}]]
    return [list [expr {-$intercept / (2 * $pi * $carrier)}] [expr {-$slope / (2 * $pi)}]]
}

# Frequency where the response first falls 3 dB below its first point, interpolated linearly in dB.
# Returns {frequency reached}: reached is 0 when it never falls that far, and frequency is then
# the last one measured, a lower bound.
proc fit::bandwidth {frequencies amplitudes} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $amplitudes]} {
        error "bandwidth needs two or more frequencies, each with an amplitude"
    }
    foreach amplitude $amplitudes {
        if {$amplitude <= 0} {
            error "bandwidth needs positive amplitudes, got $amplitude"
        }
    }
    set previous [lindex $frequencies 0]
    foreach frequency [lrange $frequencies 1 end] {
        if {$frequency <= $previous} {
            error "bandwidth frequencies must rise"
        }
        set previous $frequency
    }
    set reference [lindex $amplitudes 0]
    set lastFrequency [lindex $frequencies 0]
    set lastLevel 0.0
    foreach frequency [lrange $frequencies 1 end] amplitude [lrange $amplitudes 1 end] {
        set level [expr {20 * log10($amplitude / $reference)}]
        if {$level <= -3.0} {
            return [list [expr {$lastFrequency + (-3.0 - $lastLevel) / ($level - $lastLevel) * ($frequency - $lastFrequency)}] 1]
        }
        set lastFrequency $frequency
        set lastLevel $level
    }
    return [list [lindex $frequencies end] 0]
}

# Amplitude at one frequency from fits over one period that slide in steps; {end amplitude} pairs
proc fit::envelope {time values frequency from to slide {step 50e-12}} {
    set period [expr {1.0 / $frequency}]
    set result {}
    for {set end [expr {$from + $period}]} {$end <= $to + 1e-15} {set end [expr {$end + $slide}]} {
        set fitted [fit::tones $time $values [list $frequency] [expr {$end - $period}] $end $step 0]
        lappend result [list $end [fit::amplitude $fitted $frequency]]
    }
    if {[llength $result] == 0} {
        error "envelope window is shorter than one period"
    }
    return $result
}

# First window end after which every amplitude stays within tolerance (dB) of final
proc fit::settled {envelope final tolerance} {
    if {$final <= 0} {
        error "settling needs a positive final amplitude"
    }
    set settledAt ""
    foreach point $envelope {
        lassign $point end amplitude
        set inside [expr {$amplitude > 0 && abs(20 * log10($amplitude / $final)) <= $tolerance}]
        if {!$inside} {
            set settledAt ""
        } elseif {$settledAt eq ""} {
            set settledAt $end
        }
    }
    if {$settledAt eq ""} {
        error "the amplitude never settles within $tolerance dB of its final value"
    }
    return $settledAt
}

# Amplitude at one frequency over [end - span, end]. The two halves of that window are fitted
# apart as well, and a window whose halves differ by more than tolerance (dB) is refused: a tone
# that is still growing would otherwise pass for a settled one and move the settling point early.
proc fit::final_amplitude {time values frequency end span tolerance {step 50e-12}} {
    set start [expr {$end - $span}]
    set middle [expr {$end - $span / 2.0}]
    set whole [fit::amplitude [fit::tones $time $values $frequency $start $end $step 0] $frequency]
    set first [fit::amplitude [fit::tones $time $values $frequency $start $middle $step 0] $frequency]
    set second [fit::amplitude [fit::tones $time $values $frequency $middle $end $step 0] $frequency]
    if {$first <= 0 || $second <= 0} {
        error "the final window holds no tone at [expr {$frequency / 1e6}] MHz"
    }
    set change [expr {20 * log10($second / $first)}]
    if {abs($change) > $tolerance} {
        error [format "the output is not settled at the end of the run: the last %.0f ns moved %+.3f dB from the %.0f ns before, more than %.2f dB" \
            [expr {$span / 2e-9}] $change [expr {$span / 2e-9}] $tolerance]
    }
    return $whole
}

# Gain of the combined output over the stronger of the two single inputs, in dB
proc fit::combining_gain {both first second} {
    foreach value [list $both $first $second] {
        if {![string is double -strict $value] || $value <= 0} {
            error "combining gain needs three positive amplitudes, got '$value'"
        }
    }
    return [expr {20 * log10($both / max($first, $second))}]
}

# Combining gain from the two paths' phasors, each fitted alone, by superposition
proc fit::phasor_gain {amplitudeA phaseA amplitudeB phaseB} {
    foreach value [list $amplitudeA $amplitudeB] {
        if {![string is double -strict $value] || $value <= 0} {
            error "phasor gain needs two positive amplitudes, got '$value'"
        }
    }
    foreach value [list $phaseA $phaseB] {
        if {![string is double -strict $value]} {
            error "phasor gain needs two phases, got '$value'"
        }
    }
    set real [expr {$amplitudeA * cos($phaseA) + $amplitudeB * cos($phaseB)}]
    set imaginary [expr {$amplitudeA * sin($phaseA) + $amplitudeB * sin($phaseB)}]
    set sum [expr {hypot($real, $imaginary)}]
    if {$sum <= 1e-9 * max($amplitudeA, $amplitudeB)} {
        error "the two paths cancel"
    }
    return [expr {20 * log10($sum / max($amplitudeA, $amplitudeB))}]
}

# Wanted amplitude over the larger of the unwanted ones, in dB
proc fit::rejection {wanted unwanted} {
    if {[llength $unwanted] == 0} {
        error "rejection needs at least one unwanted amplitude"
    }
    foreach value [list $wanted {*}$unwanted] {
        if {![string is double -strict $value] || $value <= 0} {
            error "rejection needs positive amplitudes, got '$value'"
        }
    }
    return [expr {20 * log10($wanted / [tcl::mathfunc::max {*}$unwanted])}]
}
