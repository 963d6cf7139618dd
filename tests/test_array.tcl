source [file join $root measure array_pattern.tcl]

set scratch [file join $root build tests array]
file delete -force $scratch
file mkdir $scratch

# Writes a sweep of an eight-element array factor steered to `steer` degrees
proc writeSweep {path steer offset {step 2}} {
    set pi [expr {acos(-1)}]
    set handle [open $path w]
    puts $handle "angle_deg amplitude_v offset_hz"
    for {set angle -90} {$angle <= 90} {incr angle $step} {
        set psi [expr {$pi * (sin($angle * $pi / 180) - sin($steer * $pi / 180))}]
        set real 0.0
        set imaginary 0.0
        for {set n 0} {$n < 8} {incr n} {
            set real [expr {$real + cos($n * $psi)}]
            set imaginary [expr {$imaginary + sin($n * $psi)}]
        }
        puts $handle [format "%.2f %.9e %.0f" $angle [expr {0.01 * hypot($real, $imaginary)}] $offset]
    }
    close $handle
}

test "beam direction of an array factor steered to 30 degrees" {
    writeSweep [file join $scratch pattern_10MHz.txt] 30 10e6
    near [pattern::direction [pattern::read_sweep [file join $scratch pattern_10MHz.txt]]] 30 0.3
}

test "beam direction of an array factor steered to -20 degrees, odd step" {
    writeSweep [file join $scratch pattern_20MHz.txt] -20 20e6 3
    near [pattern::direction [pattern::read_sweep [file join $scratch pattern_20MHz.txt]]] -20 0.5
}

test "squint and pointing error from two offsets that point apart" {
    writeSweep [file join $scratch pattern_10MHz.txt] 30 10e6
    writeSweep [file join $scratch pattern_20MHz.txt] 26 20e6
    set text [pattern::report $scratch {10 20}]
    regexp -line {^squint_deg = (\S+)$} $text -> squint
    regexp -line {^pointing_error_deg = (\S+)$} $text -> pointing
    expr {[near $squint 4 0.5] && [near $pointing 4 0.5]}
}

test "a missing sweep fails" {
    fails {pattern::report $scratch {10 30}} {does not exist}
}

test "a garbled sweep fails" {
    set handle [open [file join $scratch pattern_40MHz.txt] w]
    puts $handle "angle_deg amplitude_v offset_hz\n-90 1e-3 40e6\n-88 nan 40e6\n-86 1e-3 40e6"
    close $handle
    fails {pattern::read_sweep [file join $scratch pattern_40MHz.txt]} {no finite number}
}

test "a sweep without its header fails" {
    set handle [open [file join $scratch pattern_50MHz.txt] w]
    puts $handle "-90 1e-3 50e6\n-88 2e-3 50e6\n-86 1e-3 50e6"
    close $handle
    fails {pattern::read_sweep [file join $scratch pattern_50MHz.txt]} {no header}
}
