#!/usr/bin/env tclsh
# Results table of the README

# Usage: tclsh doc/results.tcl RUN_FOLDER RUN_NAME
# RUN_FOLDER is a signoff run's folder (build/signoff/neuron), RUN_NAME names that run in the README.

set root [file normalize [file join [file dirname [info script]] ..]]

# Read the rows of a configuration and its included files
proc read_rows {path rowsVar} {
    upvar 1 $rowsVar rows
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set in_spec 0
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            read_rows [file join $::root $included] rows
        } elseif {$line eq {[[spec]]}} {
            set in_spec 1
            lappend rows [dict create]
        } elseif {[string match {\[*} $line]} {
            set in_spec 0
        } elseif {$in_spec && [regexp {^(name|figure|unit|min|max|stretch|samples)\s*=\s*"?([^"]*)"?} $line -> key value]} {
            lset rows end [dict merge [lindex $rows end] [dict create $key $value]]
        }
    }
}

# Read signoff's own mismatch statistics of a run, one per sampled row
proc read_statistics {path} {
    if {![file exists $path]} {
        error "no values file at $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "unexpected header in $path"
    }
    set statistics [dict create]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^([^,]+),"([^"]*samples)",([^,]+),} $line -> row where value]} {
            regsub {^[^,]*,\s*} $where {} kind
            dict set statistics $row "[format %.4g $value] ($kind)"
        }
    }
    return $statistics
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

# Read the figures that a run's benches printed, where the run left no values file
proc read_logs {run_folder rows} {
    set values [dict create]
    foreach row $rows {
        if {![dict exists $row figure] || ![regexp {^([^.]+)\.(.+)$} [dict get $row figure] -> bench figure]} {
            continue
        }
        foreach dir [lsort [glob -nocomplain -type d [file join $run_folder spec $bench *]]] {
            set found {}
            foreach log {run.log command.log post.log} {
                set path [file join $dir $log]
                if {![file exists $path]} {
                    continue
                }
                set channel [open $path]
                foreach line [split [read $channel] "\n"] {
                    if {[regexp "^\\s*$figure\\s*=\\s*(\\S+)\\s*\$" $line -> value] && [string is double -strict $value]} {
                        set found $value
                    }
                }
                close $channel
            }
            if {$found ne {}} {
                set netlist [expr {[file exists [file join $dir command.log]] ? "configured" : "schematic"}]
                dict lappend values [dict get $row name] [list [file tail $dir] $found $netlist]
            }
        }
    }
    return $values
}

# Take one corner's figure from the nominal run, leaving mismatch samples out
proc corner_text {entries corner} {
    set found {}
    foreach entry $entries {
        lassign $entry where value netlist
        if {$where eq $corner} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        return "no value"
    }
    return [format %.4g [lindex $found end]]
}

if {$argc != 2} {
    puts stderr "usage: tclsh doc/results.tcl RUN_FOLDER RUN_NAME"
    exit 2
}
lassign $argv run_folder run_name

set rows {}
read_rows [file join $root signoff neuron.toml] rows
set values [read_logs $run_folder $rows]
set statistics [read_statistics [file join $run_folder spec values.csv]]

# Build the table
set table {}
lappend table "| Row | Limit | tt | slow | fast | Netlist |"
lappend table "|---|---|---|---|---|---|"
foreach row $rows {
    if {![dict exists $row name]} {
        continue
    }
    set name [dict get $row name]
    if {![dict exists $values $name]} {
        lappend table "| $name | [limit_text $row] | no value | no value | no value | |"
        continue
    }
    set entries [dict get $values $name]
    set netlists [lsort -unique [lmap entry $entries {lindex $entry 2}]]
    set cells [lmap corner {tt slow fast} {corner_text $entries $corner}]
    if {[dict exists $row samples]} {
        if {![dict exists $statistics $name]} {
            error "row $name has samples but the run gave no statistic"
        }
        lset cells 0 [dict get $statistics $name]
    }
    lappend table "| $name | [limit_text $row] | [join $cells { | }] | [join $netlists {, }] |"
}

# Replace the table between the markers of the README
set readme [file join $root README.md]
set channel [open $readme]
set text [read $channel]
close $channel
set begin "<!-- results: written by doc/results.tcl -->"
set end "<!-- end of results -->"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    puts stderr "README.md has no results markers"
    exit 1
}
set body "$begin\nFigures from $run_name. A row's figure is its value at that corner; \"no value\" means the run printed none there. A figure is what the bench printed at the nominal corner, read from its logs, and where signoff voided a run its pending row says so. A row with mismatch samples shows signoff's own statistic over them at tt. Rows that hold at fewer corners show the other corners' figures as records. \"schematic\" means the leaves were simulated as written in cells/, with their estimated wire loads, and \"configured\" means a command bench (Icarus or the OpenROAD flow).\n\n[join $table \n]\n"
set text "[string range $text 0 [expr {$first - 1}]]$body[string range $text $last end]"
set channel [open $readme w]
puts -nonewline $channel $text
close $channel
puts "results: wrote [expr {[llength $table] - 2}] rows into README.md"
