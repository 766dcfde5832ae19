#!/usr/bin/env tclsh
# Results table of the README

# Usage: tclsh doc/results.tcl RUN_FOLDER RUN_NAME ?-config FILE? ?-readme FILE?
# RUN_FOLDER is a signoff run's folder (build/signoff/neuron), RUN_NAME names that run in the README.

package require json

set root [file normalize [file join [file dirname [info script]] ..]]

proc read_file {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc is_finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# Read the corners and rows of a configuration and its included files
proc read_config {path corners_var rows_var} {
    upvar 1 $corners_var corners $rows_var rows
    set section ""
    foreach line [split [read_file $path configuration] "\n"] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            read_config [file join $::root $included] corners rows
        } elseif {[regexp {^\[\[(\w+)\]\]$} $line -> section]} {
            if {$section eq "spec"} {
                lappend rows [dict create]
            }
        } elseif {[string match {\[*} $line]} {
            set section ""
        } elseif {$section eq "corner" && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend corners $name
        } elseif {$section eq "spec" && [regexp {^corners\s*=\s*\[(.*)\]} $line -> list]} {
            lset rows end [dict merge [lindex $rows end] [dict create corners [regexp -all -inline {[^\s",]+} $list]]]
        } elseif {$section eq "spec" && [regexp {^(name|figure|unit|min|max|stretch|samples|statistic)\s*=\s*"?([^"]*)"?} $line -> key value]} {
            lset rows end [dict merge [lindex $rows end] [dict create $key [string trim $value]]]
        }
    }
}

# Read the values that signoff judged, keyed by row and place
proc read_values {path} {
    set lines [split [string trim [read_file $path "values file"]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "unexpected header in $path: [lindex $lines 0]"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([^,]+),("[^"]*"|[^,]*),([^,]*),([^,]*),([^,]*)$} $line -> row where value unit netlist]} {
            error "garbled line in $path: $line"
        }
        if {![is_finite $value]} {
            error "value '$value' of row $row in $path is not a finite number"
        }
        dict set values $row [string trim $where {"}] $value
    }
    return $values
}

# Find the runs that signoff voided and the rows that gave no value
# A row's item names only one of its faulty runs. A fault of the figure itself (not printed,
# not a number, printed twice) leaves the run standing, and any other fault voids the whole run.
proc read_report {path} {
    if {[catch {::json::json2dict [read_file $path report]} report]} {
        error "cannot read $path: $report"
    }
    if {![dict exists $report checks spec items]} {
        error "$path holds no spec check"
    }
    set voided {}
    set faults [dict create]
    foreach item [dict get $report checks spec items] {
        if {![dict exists $item name] || ![dict exists $item text]} {
            error "an item of the spec check in $path has no name or text"
        }
        set text [dict get $item text]
        if {![regexp {^(\d+) of (\d+) runs gave no value: at ([^,]+), (.*)$} $text -> count total point reason]} {
            continue
        }
        set log ""
        regexp {^(.*); see (\S+)$} $reason -> reason log
        set run_fault [expr {![regexp {^no line '|has no value: its measure found nothing|was printed \d+ times} $reason]}]
        if {[regexp {/spec/([^/]+)/([^/]+)/[^/]+$} $log -> bench folder]} {
            set where [list $bench $folder]
        } else {
            set where [list "" [regsub -all {[^\w.+-]} $point _]]
        }
        dict set faults [dict get $item name] [dict create count $count where $where run_fault $run_fault]
        if {$run_fault && [lindex $where 0] ne ""} {
            lappend voided $where
        }
    }
    return [list [lsort -unique $voided] $faults]
}

# Take a figure from one run folder's logs, the last line that prints it
proc printed_figure {dir figure} {
    set found ""
    foreach log {run.log command.log post.log} {
        set path [file join $dir $log]
        if {![file exists $path]} {
            continue
        }
        foreach line [split [read_file $path log] "\n"] {
            if {[regexp "^\\s*$figure\\s*=\\s*(\\S*)\\s*\$" $line -> value]} {
                set found [expr {$value eq "" ? "?" : $value}]
            }
        }
    }
    return $found
}

proc limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]$unit"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]$unit"
    }
    set text [join $parts ", "]
    if {[dict exists $row stretch]} {
        append text " (stretch)"
    }
    return $text
}

# Fill one row: a figure, a statistic, void, no value or not run at each corner
proc row_cells {run_folder row corners voided faults values} {
    set name [dict get $row name]
    if {![dict exists $row figure] || ![regexp {^([^.]+)\.(.+)$} [dict get $row figure] -> bench figure]} {
        error "row $name has no figure of the form BENCH.NAME"
    }
    set judged [expr {[dict exists $row corners] ? [dict get $row corners] : $corners}]
    set fault [expr {[dict exists $faults $name] ? [dict get $faults $name] : {}}]
    set unplaced [expr {$fault eq {} ? 0 : [dict get $fault count]}]
    set faulty [expr {$fault eq {} ? "" : [lindex [dict get $fault where] 1]}]
    set cells {}
    set netlists {}
    foreach corner $corners {
        set dir [file join $run_folder spec $bench $corner]
        set sampled [expr {[dict exists $row samples] && $corner in $judged}]
        if {!$sampled && ![file isdirectory $dir]} {
            lappend cells "not run"
            continue
        }
        lappend netlists [expr {[file exists [file join $dir command.log]] ? "configured" : "schematic"}]

        # Give a sampled row signoff's statistic, or its fault when a sample gave no value
        if {$sampled} {
            set statistic [dict filter [expr {[dict exists $values $name] ? [dict get $values $name] : {}}] key "$corner, *samples"]
            if {[string match "${corner}_sample_*" $faulty]} {
                lappend cells [expr {[dict get $fault run_fault] ? "void" : "no value"}]
                incr unplaced -[dict get $fault count]
            } elseif {[dict size $statistic] == 1} {
                dict for {where number} $statistic {
                    lappend cells "[format %.4g $number] ([regsub {^[^,]*,\s*} $where {}])"
                }
            } else {
                error "row $name has samples but the run gave no statistic at $corner"
            }
            continue
        }

        # Show a voided run as void, whatever it printed
        set value [printed_figure $dir $figure]
        if {[list $bench $corner] in $voided || ($faulty eq $corner && [dict get $fault run_fault])} {
            lappend cells void
        } elseif {![is_finite $value]} {
            lappend cells "no value"
        } else {
            if {[dict exists $values $name $corner] && abs([dict get $values $name $corner] - $value) > 1e-6 * abs($value)} {
                error "row $name at $corner: the log prints $value, signoff's values file [dict get $values $name $corner]"
            }
            set text [format %.4g $value]
            lappend cells [expr {[dict exists $row samples] ? "$text ($figure)" : $text}]
            continue
        }
        if {$corner in $judged} {
            incr unplaced -1
        }
    }
    if {$unplaced > 0} {
        error "row $name: signoff counts [dict get $fault count] runs without a value, but the report and the logs place only [expr {[dict get $fault count] - $unplaced}]"
    }
    return [list $cells [lsort -unique $netlists]]
}

# Read the arguments
set usage "usage: tclsh doc/results.tcl RUN_FOLDER RUN_NAME ?-config FILE? ?-readme FILE?"
if {$argc < 2 || $argc % 2 != 0} {
    puts stderr $usage
    exit 2
}
lassign $argv run_folder run_name
set config [file join $root signoff neuron.toml]
set readme [file join $root README.md]
foreach {option value} [lrange $argv 2 end] {
    switch -- $option {
        -config { set config $value }
        -readme { set readme $value }
        default {
            puts stderr $usage
            exit 2
        }
    }
}

if {[catch {
    puts "results: reading $config"
    set corners {}
    set rows {}
    read_config $config corners rows
    if {[llength $corners] == 0} {
        error "no corner in $config"
    }

    puts "results: reading the run in $run_folder"
    if {![file isdirectory [file join $run_folder spec]]} {
        error "no spec folder in $run_folder"
    }
    lassign [read_report [file join $run_folder report.json]] voided faults
    set values [read_values [file join $run_folder spec values.csv]]
    puts "results: voided runs: [expr {[llength $voided] ? [join [lmap run $voided {join $run /}] {, }] : {none}}]"

    # Build the table
    set table {}
    lappend table "| Row | Limit | [join $corners { | }] | Netlist |"
    lappend table "|---|---|[string repeat ---| [llength $corners]]---|"
    foreach row $rows {
        if {![dict exists $row name]} {
            error "a row in $config has no name"
        }
        lassign [row_cells $run_folder $row $corners $voided $faults $values] cells netlists
        lappend table "| [dict get $row name] | [limit_text $row] | [join $cells { | }] | [join $netlists {, }] |"
    }

    # Replace the table between the markers of the README
    set text [read_file $readme README]
    set begin "<!-- results: written by doc/results.tcl -->"
    set end "<!-- end of results -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "$readme has no results markers"
    }
    set body "$begin\nFigures from $run_name. A figure is what the bench printed in its nominal run at that corner, read from its logs. A row with mismatch samples shows signoff's own statistic over them, and at its other corners the bench's figure under its own name. \"void\" marks a run that signoff voided (for example for an ngspice error, a failed measure that other figures rest on, or a failed post script), whatever it printed. \"no value\" means the run printed no number for the figure, and \"not run\" means the bench has no run at that corner. Rows that hold at fewer corners show the other corners' figures as records. \"schematic\" means the leaves were simulated as written in cells/, with their estimated wire loads, and \"configured\" means a command bench (Icarus or the OpenROAD flow).\n\n[join $table \n]\n"
    set text "[string range $text 0 [expr {$first - 1}]]$body[string range $text $last end]"
    set channel [open $readme w]
    puts -nonewline $channel $text
    close $channel
} message]} {
    puts stderr "results: $message"
    exit 1
}
puts "results: wrote [expr {[llength $table] - 2}] rows into $readme"
