# Figures of the slice benches from the waveforms that their decks wrote
# usage: tclsh measure/post.tcl BENCH FOLDER

source [file join [file dirname [info script]] fit.tcl]

namespace eval post {
    # Fit windows per bench, in seconds
    # Each opens at least 22 ns after the reset release at 3 ns, once the B input's skew (up to
    # 3 ns) and the path's settling have passed; the fit's offset and trend terms take the slow
    # drift. Alias and bandwidth fit tones 10 MHz apart, which a 45 ns window cannot separate
    # cleanly, so their decks run longer.
    variable windows {
        combine {25e-9 70e-9}
        timing {25e-9 70e-9}
        alias {30e-9 90e-9}
        bw {30e-9 90e-9}
    }
    variable carrier 1e9
    # A working slice gives 10 to 40 mV here; below this floor there is no tone to fit
    variable floor 1e-3
}

proc post::audible {amplitude what} {
    variable floor
    if {$amplitude < $floor} {
        error [format "%s is %.3g mV, under the %.3g mV floor, so the slice passed no tone" $what [expr {$amplitude * 1e3}] [expr {$floor * 1e3}]]
    }
    return $amplitude
}

proc post::output {folder name} {
    set data [waves::read [file join $folder $name]]
    return [list [waves::time $data] [waves::difference [waves::column $data out_p] [waves::column $data out_n]]]
}

proc post::window {bench} {
    variable windows
    if {![dict exists $windows $bench]} {
        error "no fit window for bench $bench"
    }
    return [dict get $windows $bench]
}

proc post::fitted {folder name frequencies bench} {
    lassign [post::window $bench] from to
    lassign [post::output $folder $name] time values
    return [fit::tones $time $values $frequencies $from $to]
}

proc post::combine {folder} {
    set amplitudes {}
    foreach name {both.txt alone_a.txt alone_b.txt} {
        lappend amplitudes [fit::amplitude [post::fitted $folder $name 10e6 combine] 10e6]
    }
    post::audible [tcl::mathfunc::max {*}$amplitudes] "the largest 10 MHz output"
    lassign $amplitudes both first second
    puts [format "amp_both_mv = %.4f" [expr {$both * 1e3}]]
    puts [format "amp_a_mv = %.4f" [expr {$first * 1e3}]]
    puts [format "amp_b_mv = %.4f" [expr {$second * 1e3}]]
    puts [format "gain_db = %.3f" [fit::combining_gain $both $first $second]]
}

proc post::timing {folder} {
    variable carrier
    set offsets {10e6 40e6}
    set fittedA [post::fitted $folder alone_a.txt $offsets timing]
    set fittedB [post::fitted $folder alone_b.txt $offsets timing]
    set phasesA {}
    set phasesB {}
    foreach offset $offsets {
        post::audible [fit::amplitude $fittedA $offset] "path A at [expr {$offset / 1e6}] MHz"
        post::audible [fit::amplitude $fittedB $offset] "path B at [expr {$offset / 1e6}] MHz"
        lappend phasesA [fit::phase $fittedA $offset]
        lappend phasesB [fit::phase $fittedB $offset]
    }
    lassign [fit::path_timing $offsets $phasesA $phasesB $carrier] carrierError groupError
    puts [format "error_signed_ps = %.3f" [expr {$carrierError * 1e12}]]
    puts [format "group_signed_ps = %.3f" [expr {$groupError * 1e12}]]
    puts [format "error_ps = %.3f" [expr {abs($carrierError) * 1e12}]]
    puts [format "group_error_ps = %.3f" [expr {abs($groupError) * 1e12}]]
}

proc post::alias {folder} {
    set fitted [post::fitted $folder alias_out.txt {10e6 20e6 260e6} alias]
    set wanted [post::audible [fit::amplitude $fitted 20e6] "the wanted 20 MHz output"]
    set low [fit::amplitude $fitted 10e6]
    set high [fit::amplitude $fitted 260e6]
    puts [format "wanted_mv = %.4f" [expr {$wanted * 1e3}]]
    puts [format "alias_10_mv = %.5f" [expr {$low * 1e3}]]
    puts [format "alias_260_mv = %.5f" [expr {$high * 1e3}]]
    puts [format "rejection_db = %.3f" [fit::rejection $wanted [list $low $high]]]
}

proc post::bw {folder} {
    set frequencies {10e6 30e6 50e6 70e6 90e6}
    set fitted [post::fitted $folder bw_out.txt $frequencies bw]
    set amplitudes {}
    foreach frequency $frequencies {
        lappend amplitudes [fit::amplitude $fitted $frequency]
    }
    post::audible [lindex $amplitudes 0] "the 10 MHz output"
    foreach frequency $frequencies amplitude $amplitudes {
        puts [format "response_%d_db = %.3f" [expr {int($frequency / 1e6)}] [expr {20 * log10($amplitude / [lindex $amplitudes 0])}]]
    }
    lassign [fit::bandwidth [lmap frequency $frequencies {expr {$frequency / 1e6}}] $amplitudes] bandwidth reached
    if {!$reached} {
        puts "note: the response stays within 3 dB up to 90 MHz, so bw_mhz is a lower bound"
    }
    puts [format "bw_mhz = %.2f" $bandwidth]
}

proc post::wake {folder} {
    lassign [post::output $folder wake_out.txt] time values
    # Wake request at 10 ns in the deck; final amplitude over the last 100 ns
    set request 10e-9
    set frequency 20e6
    set end [lindex $time end]
    if {$end - 100e-9 < $request} {
        error [format "the run ends at %.1f ns, too early for a final window of 100 ns after the wake request" [expr {$end * 1e9}]]
    }
    set final [fit::final_amplitude $time $values $frequency $end 100e-9 0.1]
    post::audible $final "the final 20 MHz output"
    set envelope [fit::envelope $time $values $frequency 0 $end 1e-9]
    set settled [fit::settled $envelope $final 1.0]
    puts [format "final_mv = %.4f" [expr {$final * 1e3}]]
    puts [format "wake_ns = %.2f" [expr {($settled - $request) * 1e9}]]
}

# Sourced by the datasheet plots for its fits, run by the benches for their figures
if {[file normalize [info script]] ne [file normalize $argv0]} {
    return
}

if {[llength $argv] != 2 || [lindex $argv 0] ni {combine timing alias bw wake}} {
    puts stderr "usage: post.tcl combine|timing|alias|bw|wake FOLDER"
    exit 2
}
lassign $argv bench folder
if {[catch {post::$bench $folder} message]} {
    puts stderr "post $bench: $message"
    exit 1
}
