# Datasheet plots from the waveforms and logs of a whole signoff run, drawn by gnuplot
# usage: tclsh scripts/datasheet_plots.tcl -build build/signoff/delay_sampler -data build/datasheet -output doc -commit ID

source [file join [file dirname [info script]] .. measure post.tcl]

namespace eval plots {
    variable corners {tt ss_cold ss_hot ff_hot}
    variable size "640,400"
}

proc plots::figures {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                error "$path: $name is '$value', not a number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc plots::figure {path name} {
    set figures [plots::figures $path]
    if {![dict exists $figures $name]} {
        error "$path holds no $name"
    }
    return [dict get $figures $name]
}

proc plots::write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Timing error and combining gain against code
# The combining gain is taken by superposition from the two paths of each timing run, each fitted
# alone at fc + 10 MHz, so it covers every code that the timing bench runs.
proc plots::timing {build data} {
    variable corners
    set root [file join $build spec timing]
    set count 0
    set rows [dict create]
    foreach corner $corners {
        foreach folder [lsort -dictionary [glob -nocomplain -directory $root -type d ${corner}_code_*]] {
            if {![regexp "^${corner}_code_(\\d+)(_sample_(\\d+))?\$" [file tail $folder] -> code - sample]} {
                error "timing folder [file tail $folder] is not CORNER_code_N or CORNER_code_N_sample_K"
            }
            set error [plots::figure [file join $folder post.log] error_signed_ps]
            set fittedA [post::fitted $folder alone_a.txt {10e6 40e6} timing]
            set fittedB [post::fitted $folder alone_b.txt {10e6 40e6} timing]
            set gain [fit::phasor_gain [fit::amplitude $fittedA 10e6] [fit::phase $fittedA 10e6] \
                [fit::amplitude $fittedB 10e6] [fit::phase $fittedB 10e6]]
            set name [expr {$sample eq "" ? $corner : "${corner}_mismatch"}]
            dict lappend rows $name [format "%d %.3f %.4f" $code $error $gain]
            incr count
        }
    }
    if {$count == 0} {
        error "no timing runs under $root"
    }
    set names {}
    dict for {name rows} $rows {
        plots::write [file join $data timing_$name.dat] [concat [list "# code error_ps combining_gain_db"] [lsort -integer -index 0 $rows]]
        lappend names $name
    }
    return $names
}

proc plots::response {build data} {
    variable corners
    set names {}
    foreach corner $corners {
        set folder [file join $build spec bw $corner]
        set lines [list "# offset_mhz response_db"]
        foreach offset {10 30 50 70 90} {
            lappend lines "$offset [plots::figure [file join $folder post.log] response_${offset}_db]"
        }
        plots::write [file join $data response_$corner.dat] $lines
        dict set names $corner [plots::figure [file join $folder post.log] bw_mhz]
    }
    return $names
}

proc plots::wake {build data} {
    variable corners
    set names {}
    foreach corner $corners {
        set folder [file join $build spec wake $corner]
        lassign [post::output $folder wake_out.txt] time values
        set lines [list "# time_ns out_mv"]
        set last -1
        foreach t $time v $values {
            if {$t - $last >= 0.1e-9} {
                lappend lines [format "%.3f %.4f" [expr {$t * 1e9}] [expr {$v * 1e3}]]
                set last $t
            }
        }
        plots::write [file join $data wake_$corner.dat] $lines
        dict set names $corner [plots::figure [file join $folder post.log] wake_ns]
    }
    return $names
}

proc plots::gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    exec gnuplot << $script
}

proc plots::main {arguments} {
    variable corners
    variable size
    set options [dict create -build build/signoff/delay_sampler -data build/datasheet -output doc -commit ""]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    dict with options {}
    if {${-commit} eq ""} {
        error "-commit names the run's commit in the plots"
    }
    file mkdir ${-data} ${-output}
    set data ${-data}
    set run "signoff run at commit ${-commit}"

    set timingNames [plots::timing ${-build} $data]
    set bandwidths [plots::response ${-build} $data]
    set wakeTimes [plots::wake ${-build} $data]

    set head "set terminal pngcairo size $size font 'sans,9' noenhanced\nset grid\nset key bottom right\n"
    set timingPlots {}
    set gainPlots {}
    foreach name $timingNames {
        set style [expr {[string match *_mismatch $name] ? "points pt 6" : "linespoints pt 7"}]
        lappend timingPlots "'$data/timing_$name.dat' using 1:2 with $style title '[string map {_ { }} $name]'"
        lappend gainPlots "'$data/timing_$name.dat' using 1:3 with $style title '[string map {_ { }} $name]'"
    }
    plots::gnuplot "$head
set output '${-output}/plot_timing_error.png'
set title \"Timing error, path B against path A\\n$run, extracted array\"
set xlabel 'code_b (quarter cycles)'
set ylabel 'error (ps)'
set xrange \[-0.5:12.5\]
set key top right
set yrange \[-22:22\]
plot [join $timingPlots {, }], 20 with lines dt 2 lc 'black' title 'limit', -20 with lines dt 2 lc 'black' notitle
set output '${-output}/plot_combining_gain.png'
set title \"Combining gain at fc + 10 MHz from the two paths of each timing run\\n$run, extracted array\"
set ylabel 'gain (dB)'
set yrange \[5.8:6.1\]
plot [join $gainPlots {, }]
"
    set responsePlots {}
    foreach corner $corners {
        lappend responsePlots "'$data/response_$corner.dat' using 1:2 with linespoints pt 7 title '$corner ([format %.1f [dict get $bandwidths $corner]] MHz)'"
    }
    plots::gnuplot "$head
set output '${-output}/plot_baseband_response.png'
set title \"Baseband response, both antennas\\n$run, extracted array\"
set xlabel 'offset from fc (MHz)'
set ylabel 'response (dB re 10 MHz)'
set key bottom left
plot [join $responsePlots {, }], -3 with lines dt 2 lc 'black' title '-3 dB'
"
    set wakePlots {}
    foreach corner $corners {
        lappend wakePlots "'$data/wake_$corner.dat' using 1:2 with lines title '$corner ([format %.0f [dict get $wakeTimes $corner]] ns)'"
    }
    plots::gnuplot "$head
set output '${-output}/plot_wake.png'
set title \"Wake-up from power-down, request at 10 ns\\n$run, extracted array\"
set xlabel 'time (ns)'
set ylabel 'out_p - out_n (mV)'
set key top left
plot [join $wakePlots {, }]
"
    puts "plots written to ${-output} from ${-build}"
}

if {[catch {plots::main $argv} message]} {
    puts stderr "datasheet plots: $message"
    exit 1
}
