set summaryCase [file join $root tests cases summary]
set summaryWork [file join $root build tests summary]

# Copies the test case into the work folder; replace maps a build file to a case file, or to "" to drop it
proc summaryRun {{replace {}} {margins tests/cases/summary/margins}} {
    global root summaryCase summaryWork
    file delete -force $summaryWork
    file mkdir $summaryWork
    file copy [file join $summaryCase run] [file join $summaryWork build]
    file copy [file join $summaryCase README.md] [file join $summaryWork README.md]
    dict for {target source} $replace {
        file delete -force [file join $summaryWork build $target]
        if {$source ne ""} {
            file copy [file join $summaryCase $source] [file join $summaryWork build $target]
        }
    }
    set relative [string range $summaryWork [string length $root/] end]
    exec tclsh [file join $root scripts results_summary.tcl] -root $root \
        -config tests/cases/summary/delay_sampler.toml -build $relative/build \
        -pending tests/cases/summary/pending -margins $margins -readme $relative/README.md -commit 0123abc
    return [readText [file join $summaryWork README.md]]
}

proc readText {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

test "known run gives the known results table" {
    set expected [readText [file join $summaryCase expected.md]]
    set got [string map [list build/tests/summary/build tests/cases/summary/build] [summaryRun]]
    if {$got ne $expected} {
        error "the README differs from expected.md:\n$got"
    }
}

test "a second summary leaves the README as it was" {
    set first [summaryRun]
    set relative build/tests/summary
    exec tclsh [file join $root scripts results_summary.tcl] -root $root \
        -config tests/cases/summary/delay_sampler.toml -build $relative/build \
        -pending tests/cases/summary/pending -margins tests/cases/summary/margins -readme $relative/README.md -commit 0123abc
    expr {[readText [file join $summaryWork README.md]] eq $first}
}

test "rows of a run that left out spec are not run" {
    set text [summaryRun {report.json report_lock_only.json spec ""}]
    expr {[regexp -all {\| not run \|} $text] == 8 && [string match "*SIGNOFF PARTIAL delay_sampler (lock pass; not run: *spec*" $text]}
}

test "a pending row of another configuration does not cover a row" {
    regexp -line {^\| wake_up .*\| missed \|$} [summaryRun]
}

test "a garbled value fails with its line" {
    fails {summaryRun {spec/values.csv values_garbled.csv}} {values.csv line 3 holds the value '6.O2'}
}

test "a short csv line fails" {
    fails {summaryRun {spec/values.csv values_short.csv}} {values.csv line 3 does not hold 5 fields}
}

test "a csv without the where column fails" {
    fails {summaryRun {spec/values.csv values_no_where.csv}} {has no column where}
}

test "a missing values.csv fails" {
    fails {summaryRun {spec/values.csv ""}} {value list .*values.csv does not exist}
}

test "a missing table.md fails" {
    fails {summaryRun {spec/table.md ""}} {table .*table.md does not exist}
}

test "a missing report.json fails" {
    fails {summaryRun {report.json ""}} {report .*report.json does not exist}
}

test "a table short of a row fails" {
    fails {summaryRun {spec/table.md table_short.md}} {lists 7 rows, .* holds 8}
}

test "a README without the markers fails" {
    file delete -force $summaryWork
    file mkdir $summaryWork
    file copy [file join $summaryCase run] [file join $summaryWork build]
    set handle [open [file join $summaryWork README.md] w]
    puts $handle "# No markers"
    close $handle
    fails {exec tclsh [file join $root scripts results_summary.tcl] -root $root \
        -config tests/cases/summary/delay_sampler.toml -build build/tests/summary/build \
        -pending tests/cases/summary/pending -margins tests/cases/summary/margins -readme build/tests/summary/README.md -commit 0123abc} {has no line '<!-- results: begin -->'}
}

# Margins of the main table

# The margin cell of ROW in a summary's text
proc marginOf {text row} {
    if {![regexp -line "^\\| $row \\| \[^|\]* \\| \[^|\]* \\| \[^|\]* \\| \[^|\]* \\| (\[^|\]*) \\|" $text -> cell]} {
        error "no table line for $row"
    }
    return $cell
}

test "a min row's margin is its worst above the limit, in percent of the limit" {
    expr {[marginOf [summaryRun] combining_gain] eq "20.4 %"}
}

test "a max row's margin is its worst below the limit, in percent of the limit" {
    expr {[marginOf [summaryRun] sampler_memory] eq "13.3 %"}
}

test "a missed row has a negative margin, stretch and pending rows too" {
    set text [summaryRun]
    expr {[marginOf $text timing_error] eq "-56.0 %" && [marginOf $text wake_up] eq "-15.0 %"
        && [marginOf $text noise_figure] eq "-61.5 %"}
}

test "a row with a limit of 0 has a marker, and a row with no figure an empty cell" {
    set text [summaryRun]
    expr {[marginOf $text lo_window_order] eq "n/a, limit 0" && [marginOf $text lo_slots] eq ""
        && [marginOf $text model_agreement] eq ""}
}

test "locked rows under 5 % are named with their reason, or with none recorded" {
    set text [summaryRun {report.json report_close.json spec/table.md table_close.md spec/values.csv values_close.csv}]
    expr {[marginOf $text combining_gain] eq "4.2 %" && [marginOf $text timing_error] eq "4.0 %"
        && [marginOf $text wake_up] eq "5.0 %"
        && [string match "*\n\nThese locked rows lie less than 5 % inside their limits at their worst corners. combining_gain is 4.2 % inside its limit at ss_cold (no reason recorded). timing_error is 4.0 % inside its limit at ss_cold code=12 (the LO pulses collapse at ss_cold). noise_figure misses its limit by 61.5 % at tt (an estimate through the static path only).\n<!-- results: end -->*" $text]}
}

test "with every locked row 5 % inside or more, one sentence says so" {
    set text [summaryRun {report.json report_wide.json spec/table.md table_wide.md spec/values.csv values_wide.csv}]
    expr {[marginOf $text timing_error] eq "37.5 %" && [marginOf $text wake_up] eq "35.0 %"
        && [marginOf $text noise_figure] eq "25.0 %"
        && [string match "*|\n\nEvery locked row with a figure and a nonzero limit lies at least 5 % inside its limit at its worst corner.\n<!-- results: end -->*" $text]}
}

test "a row with two bars takes the nearer one, in either order" {
    set text [summaryRun {spec/table.md table_bars.md}]
    expr {[marginOf $text combining_gain] eq "7.4 %" && [marginOf $text sampler_memory] eq "4.0 %"}
}

test "a locked row that misses a limit of 0 is named without a percentage, a project row under 5 % is not named" {
    set text [summaryRun {spec/table.md table_bars.md}]
    expr {[marginOf $text wake_up] eq "n/a, limit 0"
        && [string match "*(the LO pulses collapse at ss_cold). wake_up misses its limit at tt (no reason recorded). noise_figure misses its limit by 61.5 % at tt (an estimate through the static path only).\n<!-- results: end -->*" $text]}
}

test "a run that left out spec gives no margin" {
    set text [summaryRun {report.json report_lock_only.json spec ""}]
    expr {[marginOf $text combining_gain] eq "" && [string match "*\n\nThe spec check did not run, so no row has a margin.\n*" $text]}
}

test "a margins file naming an unknown row fails" {
    fails {summaryRun {} tests/cases/summary/margins_unknown} {margins_unknown names the row timing_eror, which .*delay_sampler.toml does not hold}
}

test "a margins line with no reason fails" {
    fails {summaryRun {} tests/cases/summary/margins_no_reason} {margins_no_reason line 2: a key with no reason}
}

test "a missing margins file fails" {
    fails {summaryRun {} tests/cases/summary/margins_missing} {margin list .*margins_missing does not exist}
}

test "a garbled limit fails" {
    fails {summaryRun {spec/table.md table_bad_limit.md}} {row combining_gain gives the limit 'at leats 5.0'}
}

test "a garbled worst fails" {
    fails {summaryRun {spec/table.md table_bad_worst.md}} {gives wake_up the worst value '23O', which is no number}
}

# Runs the summary with a schematic run and a drawn block's run beside the main one
proc summaryRunBeside {arguments {replace {}}} {
    global root summaryCase summaryWork
    file delete -force $summaryWork
    file mkdir $summaryWork
    foreach folder {run schematic drawn} {
        file copy [file join $summaryCase $folder] [file join $summaryWork $folder]
    }
    file copy [file join $summaryCase README.md] [file join $summaryWork README.md]
    dict for {target source} $replace {
        file delete -force [file join $summaryWork $target]
        if {$source ne ""} {
            file copy [file join $summaryCase $source] [file join $summaryWork $target]
        }
    }
    set relative [string range $summaryWork [string length $root/] end]
    set arguments [string map [list WORK $relative] $arguments]
    exec tclsh [file join $root scripts results_summary.tcl] -root $root \
        -config tests/cases/summary/delay_sampler.toml -build $relative/run \
        -pending tests/cases/summary/pending -margins tests/cases/summary/margins -readme $relative/README.md -commit 0123abc {*}$arguments
    return [readText [file join $summaryWork README.md]]
}

set besideSchematic {-schematic WORK/schematic -schematic-commit 4567def}
set besideDrawn {-drawn-config tests/cases/summary/sampler_array.toml -drawn-build WORK/drawn}

test "the schematic run's worst stands beside the extracted one, in both orders" {
    set text [summaryRunBeside $besideSchematic]
    expr {[string match "*| Row | Figure | Limit | Worst | Where | Margin | Schematic worst | Schematic where | Unit | Status |*" $text]
        && [string match "*| combining_gain | combine.gain_db | at least 5.0 | 6.02 | ss_cold | 20.4 % | 5.98 | tt | dB | met |*" $text]
        && [string match "*| timing_error | timing.error_ps | at most 20 | 31.2 | ss_cold code=12 | -56.0 % | 3.8 | ss_cold code=2 | ps |*" $text]
        && [string match "*| lo_window_order | lo.order_ps | at least 0 | 419 | ss_cold | n/a, limit 0 | 432 | ss_cold | ps | met |*" $text]
        && [string match "*run at commit 4567def, on schematic netlists only*" $text]}
}

test "a schematic run of another configuration fails" {
    fails {summaryRunBeside {-schematic WORK/drawn -schematic-commit 4567def}} {report.json is not a run of delay_sampler}
}

test "a schematic run without its commit fails" {
    fails {summaryRunBeside {-schematic WORK/schematic}} {-schematic needs -schematic-commit}
}

test "a schematic table short of a row fails" {
    fails {summaryRunBeside $besideSchematic {schematic/spec/table.md table_short.md}} {lists 7 rows, .* holds 8}
}

test "a garbled schematic worst fails" {
    fails {summaryRunBeside $besideSchematic {schematic/spec/table.md schematic_garbled.md}} {worst value '5.9B', which is no number}
}

test "a missing schematic table fails" {
    fails {summaryRunBeside $besideSchematic {schematic/spec/table.md ""}} {table .*schematic/spec/table.md does not exist}
}

test "a drawn block gives its verdict, area, wiring and rows" {
    set text [summaryRunBeside $besideDrawn]
    expr {[string match "*Drawn block sampler_array, from `signoff run tests/cases/summary/sampler_array.toml` at the same commit: SIGNOFF PASS, area 39088 um2, extracted wiring capacitance 1250 fF.*" $text]
        && [string match "*| sampler_mixer_tau | sampler.mixer_tau_ps | 145.8 | ss_cold |*" $text]
        && [string match "*| sampler_memory | sampler.memory | 0.049732 | ff_hot |*" $text]}
}

test "a drawn report without wiring capacitance fails" {
    fails {summaryRunBeside $besideDrawn {drawn/report.json drawn_no_wiring.json}} {gives sampler_array an area but no wiring capacitance}
}

test "a drawn run without its configuration fails" {
    fails {summaryRunBeside {-drawn-build WORK/drawn}} {-drawn-build needs -drawn-config}
}
