set summaryCase [file join $root tests cases summary]
set summaryWork [file join $root build tests summary]

# Copies the test case into the work folder; replace maps a build file to a case file, or to "" to drop it
proc summaryRun {{replace {}}} {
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
        -pending tests/cases/summary/pending -readme $relative/README.md -commit 0123abc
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
        -pending tests/cases/summary/pending -readme $relative/README.md -commit 0123abc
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
        -pending tests/cases/summary/pending -readme build/tests/summary/README.md -commit 0123abc} {has no line '<!-- results: begin -->'}
}
