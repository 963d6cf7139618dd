# Writes the README's results table from what `signoff run` left in its build folder.
# usage: tclsh scripts/results_summary.tcl ?-config FILE? ?-build DIR? ?-pending FILE? ?-margins FILE? ?-readme FILE? ?-commit HASH? ?-root DIR?
#   ?-schematic DIR -schematic-commit HASH? ?-drawn-config FILE -drawn-build DIR?

package require json
package require csv

namespace eval summary {
    variable begin "<!-- results: begin -->"
    variable end "<!-- results: end -->"
}

proc summary::slurp {path what} {
    if {![file exists $path]} {
        error "$what $path does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# TOML subset of the sign-off configurations

proc summary::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> body]} {
        return [subst -nocommands -novariables $body]
    }
    if {[regexp {^'([^']*)'\s*(#.*)?$} $text -> body]} {
        return $body
    }
    regsub {\s+#[^"']*$} $text "" text
    if {[string is double -strict $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^[\[\{].*[\]\}]$} $text]} {
        return $text
    }
    error "$where: cannot read the value '$text'"
}

# Spec rows of a configuration and its includes, in the order signoff lists them. Returns a dict:
# name (the configuration's) and rows (list of dicts with name, figure, about, stretch, locked).
# A row is locked when it comes from an included file, which holds the specification's limits.
proc summary::config {path root} {
    set name [file rootname [file tail $path]]
    set rows {}
    set includes {}
    set table ""
    set row {}
    set number 0
    foreach line [split [summary::slurp [file join $root $path] configuration] \n] {
        incr number
        set where "$path line $number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z_.]+)\s*\]\]\s*(#.*)?$} $line -> header]} {
            if {$table eq "spec"} {
                lappend rows $row
            }
            set table $header
            set row [dict create name "" figure "" about "" stretch false locked false]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z_.]+)\s*\]\s*(#.*)?$} $line -> header]} {
            if {$table eq "spec"} {
                lappend rows $row
            }
            set table $header
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$where: cannot read '$line'"
        }
        set value [summary::toml_value $value $where]
        if {$table eq ""} {
            switch -- $key {
                include { lappend includes $value }
                name { set name $value }
            }
        } elseif {$table eq "spec" && $key in {name figure about stretch}} {
            dict set row $key $value
        }
    }
    if {$table eq "spec"} {
        lappend rows $row
    }

    set all {}
    foreach include $includes {
        foreach row [dict get [summary::config $include $root] rows] {
            dict set row locked true
            lappend all $row
        }
    }
    foreach row $rows {
        if {[dict get $row name] eq ""} {
            error "$path: a spec row has no name"
        }
        lappend all $row
    }
    return [dict create name $name rows $all]
}

# Lines of 'KEY  reason' with # comments, as in signoff/pending and signoff/margins: key -> reason
proc summary::reasons {path what} {
    set result [dict create]
    set number 0
    foreach line [split [summary::slurp $path $what] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path line $number: a key with no reason"
        }
        dict set result $key $reason
    }
    return $result
}

# Reason of the first pending key that covers NAME:spec:ROW, or ""
proc summary::pending_reason {pending name row} {
    dict for {key reason} $pending {
        set parts [split $key :]
        if {[llength $parts] < 2} {
            continue
        }
        lassign $parts keyName check item
        if {$check ne "spec" || ![string match $keyName $name]} {
            continue
        }
        if {[llength $parts] == 2 || [string match $item $row]} {
            return $reason
        }
    }
    return ""
}

# Lines of signoff's spec/table.md as dicts keyed by its column titles
proc summary::table {path} {
    set lines [split [string trim [summary::slurp $path "table"]] \n]
    set titles [summary::cells [lindex $lines 0]]
    foreach title {Row Limit Worst Unit Where Status} {
        if {$title ni $titles} {
            error "$path has no column $title"
        }
    }
    if {![regexp {^\|(\s*:?-+:?\s*\|)+$} [lindex $lines 1]]} {
        error "$path line 2 is not a table rule"
    }
    set result {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [summary::cells $line]
        if {[llength $cells] != [llength $titles]} {
            error "$path line $number has [llength $cells] cells, the header names [llength $titles]"
        }
        set entry [dict create]
        foreach title $titles cell $cells {
            dict set entry $title $cell
        }
        lappend result $entry
    }
    return $result
}

proc summary::cells {line} {
    if {![regexp {^\|(.*)\|$} [string trim $line] -> inner]} {
        error "'$line' is not a table line"
    }
    set cells {}
    foreach cell [split [string map {\\| \x00} $inner] |] {
        lappend cells [string map {\x00 |} [string trim $cell]]
    }
    return $cells
}

# Every value of spec/values.csv as row -> list of {where value}
proc summary::values {path} {
    set lines [split [string trim [summary::slurp $path "value list"]] \n]
    set titles [csv::split [lindex $lines 0]]
    foreach title {row where value} {
        if {$title ni $titles} {
            error "$path has no column $title"
        }
    }
    set result [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != [llength $titles]} {
            error "$path line $number does not hold [llength $titles] fields: '$line'"
        }
        set record [dict create]
        foreach title $titles field $fields {
            dict set record $title $field
        }
        if {![string is double -strict [dict get $record value]] || [string match -nocase *nan* [dict get $record value]]} {
            error "$path line $number holds the value '[dict get $record value]', which is no number"
        }
        dict lappend result [dict get $record row] [list [dict get $record where] [dict get $record value]]
    }
    return $result
}

# Bars of a limit as table.md prints it ("at least 5", "at least 1, at most 3"): list of {word bar}
proc summary::bars {text where} {
    if {$text eq "no limit"} {
        return {}
    }
    set bars {}
    foreach part [split $text ,] {
        if {![regexp {^at (least|most) (\S+)$} [string trim $part] -> word bar] || ![string is double -strict $bar]} {
            error "$where gives the limit '$text', which is not 'at least N' or 'at most N'"
        }
        lappend bars [list $word $bar]
    }
    return $bars
}

# How far WORST lies inside LIMIT, in percent of the bar: dict of cell, percent and missed
proc summary::margin {limit worst where} {
    set result [dict create cell "" percent "" missed false]
    if {$worst eq ""} {
        return $result
    }
    set bars [summary::bars $limit $where]
    if {![llength $bars]} {
        dict set result cell "n/a, no limit"
        return $result
    }
    set least ""
    set zero false
    foreach pair $bars {
        lassign $pair word bar
        set inside [expr {$word eq "least" ? $worst - $bar : $bar - $worst}]
        if {$inside < 0} {
            dict set result missed true
        }
        if {$bar == 0} {
            set zero true
            continue
        }
        set share [expr {100.0 * $inside / abs($bar)}]
        if {$least eq "" || $share < $least} {
            set least $share
        }
    }

    # A bar of 0 has no percentage, and the other bar's alone would overstate the margin
    if {$zero} {
        dict set result cell "n/a, limit 0"
        return $result
    }
    dict set result percent [format %.1f $least]
    dict set result cell "[format %.1f $least] %"
    return $result
}

# Locked rows less than 5 % inside their limits, each with its reason from the margins file
proc summary::tight {tight reasons} {
    if {![llength $tight]} {
        return "Every locked row with a figure and a nonzero limit lies at least 5 % inside its limit at its worst corner."
    }
    set sentences [list "These locked rows lie less than 5 % inside their limits at their worst corners."]
    foreach entry $tight {
        lassign $entry rowName margin where
        set reason [expr {[dict exists $reasons $rowName] ? [dict get $reasons $rowName] : "no reason recorded"}]
        if {[dict get $margin percent] eq ""} {
            set told "misses its limit"
        } elseif {[dict get $margin missed]} {
            set told "misses its limit by [format %.1f [expr {abs([dict get $margin percent])}]] %"
        } else {
            set told "is [dict get $margin percent] % inside its limit"
        }
        lappend sentences "$rowName $told at $where ($reason)."
    }
    return [join $sentences " "]
}

proc summary::escape {text} {
    return [string map {| \\|} $text]
}

# A run's report.json as a dict, after checking that it holds KEYS and is a run of NAME
proc summary::report {root build name keys} {
    set report [json::json2dict [summary::slurp [file join $root $build report.json] report]]
    foreach key $keys {
        if {![dict exists $report $key]} {
            error "$build/report.json has no $key"
        }
    }
    if {[dict get $report name] ne $name} {
        error "$build/report.json is not a run of $name but of [dict get $report name]"
    }
    return $report
}

# Worst value and place of every row in another run of the same configuration: row -> {worst where}
proc summary::other_worsts {root build configPath rows name} {
    summary::report $root $build $name {name}
    set table [summary::table [file join $root $build spec table.md]]
    if {[llength $table] != [llength $rows]} {
        error "$build/spec/table.md lists [llength $table] rows, $configPath holds [llength $rows]"
    }
    set result [dict create]
    foreach row $rows entry $table {
        set rowName [dict get $row name]
        set expected [expr {[dict get $row about] ne "" ? [dict get $row about] : $rowName}]
        if {[dict get $entry Row] ne $expected} {
            error "$build/spec/table.md holds '[dict get $entry Row]' where $configPath has the row $rowName"
        }
        set worst [dict get $entry Worst]
        if {$worst ne "" && ![string is double -strict $worst]} {
            error "$build/spec/table.md gives $rowName the worst value '$worst', which is no number"
        }
        dict set result $rowName [list $worst [dict get $entry Where]]
    }
    return $result
}

# The results table and its lines above, as markdown
proc summary::render {options} {
    set root [dict get $options root]
    set configPath [dict get $options config]
    set build [dict get $options build]
    set config [summary::config $configPath $root]
    set name [dict get $config name]
    set rows [dict get $config rows]
    set pending [summary::reasons [file join $root [dict get $options pending]] "pending list"]
    set marginsPath [dict get $options margins]
    set reasons [summary::reasons [file join $root $marginsPath] "margin list"]
    set rowNames [lmap entry $rows {dict get $entry name}]
    foreach key [dict keys $reasons] {
        if {$key ni $rowNames} {
            error "$marginsPath names the row $key, which $configPath does not hold"
        }
    }

    set report [summary::report $root $build $name {name verdict checks}]
    set notRun [expr {[dict exists $report not_run] ? [dict get $report not_run] : {}}]
    set specRan [expr {[dict exists $report checks spec] && "spec" ni $notRun}]

    # Items of the spec check
    set items [dict create]
    if {$specRan} {
        foreach item [dict get $report checks spec items] {
            dict set items [dict get $item name] [dict get $item status]
        }
        set table [summary::table [file join $root $build spec table.md]]
        set values [summary::values [file join $root $build spec values.csv]]
        if {[llength $table] != [llength $rows]} {
            error "$build/spec/table.md lists [llength $table] rows, $configPath holds [llength $rows]"
        }
        foreach row [dict keys $values] {
            if {$row ni $rowNames} {
                error "$build/spec/values.csv names the row $row, which $configPath does not hold"
            }
        }
    }

    set schematic [dict get $options schematic]
    if {$schematic ne ""} {
        if {[dict get $options schematic-commit] eq ""} {
            error "-schematic needs -schematic-commit, the commit of that run"
        }
        set schematicWorsts [summary::other_worsts $root $schematic $configPath $rows $name]
    }

    set lines {}
    set checks {}
    dict for {check body} [dict get $report checks] {
        lappend checks "$check [dict get $body status]"
    }
    set parts {}
    if {[llength $checks]} {
        lappend parts [join $checks {, }]
    }
    if {[llength $notRun]} {
        lappend parts "not run: [join $notRun {, }]"
    }
    set verdict "SIGNOFF [dict get $report verdict] $name"
    if {[llength $parts]} {
        append verdict " ([join $parts {; }])"
    }
    set sources $build
    if {$schematic ne ""} {
        append sources " and $schematic"
    }
    lappend lines "<!-- Generated by `make summary` from $sources; edit scripts/results_summary.tcl, not this table. -->"
    lappend lines ""
    lappend lines "Commit [dict get $options commit], run verdict: $verdict"
    lappend lines ""
    if {$schematic ne ""} {
        lappend lines "Worst and Where come from that run, with every drawn block extracted. The schematic columns come from the run at commit [dict get $options schematic-commit], on schematic netlists only."
        lappend lines ""
        lappend lines "| Row | Figure | Limit | Worst | Where | Margin | Schematic worst | Schematic where | Unit | Status |"
        lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    } else {
        lappend lines "| Row | Figure | Limit | Worst | Where | Margin | Unit | Status |"
        lappend lines "|---|---|---|---|---|---|---|---|"
    }

    set index 0
    set tight {}
    foreach row $rows {
        set rowName [dict get $row name]
        set limit ""
        set worst ""
        set where ""
        set unit ""
        set margin [dict create cell "" percent "" missed false]
        set reason [summary::pending_reason $pending $name $rowName]
        if {!$specRan} {
            set status "not run"
        } else {
            set entry [lindex $table $index]
            set expected [expr {[dict get $row about] ne "" ? [dict get $row about] : $rowName}]
            if {[dict get $entry Row] ne $expected} {
                error "$build/spec/table.md line [expr {$index + 3}] is '[dict get $entry Row]', expected the row $rowName ('$expected')"
            }
            set limit [dict get $entry Limit]
            set worst [dict get $entry Worst]
            set where [dict get $entry Where]
            set unit [dict get $entry Unit]
            if {$worst ne ""} {
                if {![string is double -strict $worst]} {
                    error "$build/spec/table.md gives $rowName the worst value '$worst', which is no number"
                }
                if {![dict exists $values $rowName]} {
                    error "$build/spec/table.md gives $rowName a worst value, but values.csv holds none"
                }
                if {$where ni [lmap pair [dict get $values $rowName] {lindex $pair 0}]} {
                    error "$build/spec/table.md puts the worst of $rowName at '$where', where values.csv holds none"
                }
            }
            set word [lindex [split [dict get $entry Status]] 0]
            if {[dict exists $items $rowName]} {
                set itemStatus [dict get $items $rowName]
                if {$itemStatus eq "pass"} {
                    if {$word ne "met"} {
                        error "$build/report.json passes $rowName, but table.md calls it '[dict get $entry Status]'"
                    }
                    set status met
                } elseif {$reason ne ""} {
                    set status "pending: $reason"
                } elseif {$worst eq ""} {
                    set status "not run"
                } else {
                    set status missed
                }
            } elseif {[dict get $row stretch] eq "true"} {
                set status [expr {$worst eq "" ? "not run (stretch)" : "$word (stretch)"}]
            } else {
                error "$build/report.json judges no item $rowName"
            }
            set margin [summary::margin $limit $worst "$build/spec/table.md row $rowName"]
            set percent [dict get $margin percent]
            if {[dict get $row locked] && ($percent ne "" ? $percent < 5 : [dict get $margin missed])} {
                lappend tight [list $rowName $margin $where]
            }
        }
        set cells [list $rowName [dict get $row figure] $limit $worst $where [dict get $margin cell]]
        if {$schematic ne ""} {
            lappend cells {*}[dict get $schematicWorsts $rowName]
        }
        lappend cells $unit $status
        lappend lines "| [join [lmap cell $cells {summary::escape $cell}] { | }] |"
        incr index
    }

    # Locked rows close to their limits
    lappend lines ""
    if {$specRan} {
        lappend lines [summary::tight $tight $reasons]
    } else {
        lappend lines "The spec check did not run, so no row has a margin."
    }

    if {[dict get $options drawn-build] ne ""} {
        lappend lines "" {*}[summary::drawn $options]
    }
    return [join $lines \n]
}

# Verdict, area, wiring and rows of a drawn block's own configuration
proc summary::drawn {options} {
    set root [dict get $options root]
    set build [dict get $options drawn-build]
    set configPath [dict get $options drawn-config]
    if {$configPath eq ""} {
        error "-drawn-build needs -drawn-config, the configuration of that run"
    }
    set config [summary::config $configPath $root]
    set name [dict get $config name]
    set report [summary::report $root $build $name {name verdict figures}]
    set figures [dict get $report figures]
    set lines {}
    foreach figure [lsort [dict keys $figures]] {
        if {![regexp {^(.+)\.area_um2$} $figure -> cell]} {
            continue
        }
        if {![dict exists $figures $cell.wiring_fF]} {
            error "$build/report.json gives $cell an area but no wiring capacitance"
        }
        set area [format %.0f [dict get $figures $figure]]
        set wiring [format %.0f [dict get $figures $cell.wiring_fF]]
        lappend lines "Drawn block $cell, from `signoff run $configPath` at the same commit: SIGNOFF [dict get $report verdict], area $area um2, extracted wiring capacitance $wiring fF."
    }
    if {![llength $lines]} {
        error "$build/report.json gives no area of a drawn cell"
    }
    set rows [dict get $config rows]
    set worsts [summary::other_worsts $root $build $configPath $rows $name]
    lappend lines "" "| Row | Figure | Worst, extracted | Where |" "|---|---|---|---|"
    foreach row $rows {
        lassign [dict get $worsts [dict get $row name]] worst where
        lappend lines "| [join [lmap cell [list [dict get $row name] [dict get $row figure] $worst $where] {summary::escape $cell}] { | }] |"
    }
    return $lines
}

# Replace the part of the README between the marker lines
proc summary::splice {readme text} {
    variable begin
    variable end
    set content [summary::slurp $readme README]
    set first [string first $begin $content]
    set last [string first $end $content]
    if {$first < 0 || $last < 0 || $last < $first} {
        error "$readme has no line '$begin' followed by a line '$end'"
    }
    if {[string first $begin $content [expr {$first + 1}]] >= 0} {
        error "$readme holds '$begin' twice"
    }
    set head [string range $content 0 [expr {$first + [string length $begin] - 1}]]
    set tail [string range $content $last end]
    set handle [open $readme w]
    puts -nonewline $handle "$head\n$text\n$tail"
    close $handle
}

proc summary::main {arguments} {
    set options [dict create \
        config signoff/delay_sampler.toml build build/signoff/delay_sampler \
        pending signoff/pending margins signoff/margins readme README.md commit "" root [pwd] \
        schematic "" schematic-commit "" drawn-config "" drawn-build ""]
    if {[llength $arguments] % 2} {
        error "options come in pairs: -config FILE -build DIR -pending FILE -margins FILE -readme FILE -commit HASH -root DIR"
    }
    foreach {key value} $arguments {
        set key [string trimleft $key -]
        if {![dict exists $options $key]} {
            error "unknown option -$key"
        }
        dict set options $key $value
    }
    if {[dict get $options commit] eq ""} {
        dict set options commit [exec git -C [dict get $options root] rev-parse --short HEAD]
    }
    set text [summary::render $options]
    summary::splice [file join [dict get $options root] [dict get $options readme]] $text
}

if {[info script] eq $::argv0} {
    if {[catch {summary::main $argv} message]} {
        puts stderr "results_summary: $message"
        exit 1
    }
}
