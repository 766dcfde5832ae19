# Spike counter readout from sampled waveforms

source [file join [file dirname [info script]] measure.tcl]

namespace eval counter_read {
    namespace export count pulses
}

# Take the count shifted out on sdo, MSB first. Every rising clock edge with
# shift high moves the next bit onto sdo, so each bit is sampled at the
# falling clock edge before its shift edge. A level between 30% and 70% of
# the supply is garbled and fails, as do missing edges.
proc counter_read::count {times clk shift sdo supply {bits 12}} {
    set lengths [lsort -unique [list [llength $times] [llength $clk] [llength $shift] [llength $sdo]]]
    if {[llength $lengths] != 1} {
        error "counter_read: vectors of unequal length"
    }
    if {[llength $times] < 2} {
        error "counter_read: fewer than two samples"
    }
    if {$supply <= 0} {
        error "counter_read: supply must be positive"
    }
    set half [expr {0.5 * $supply}]
    set rises [measure::crossings $times $clk $half 1]
    set falls [measure::crossings $times $clk $half -1]

    set shift_edges {}
    foreach edge $rises {
        if {[measure::value_at $times $shift $edge] > $half} {
            lappend shift_edges $edge
        }
        if {[llength $shift_edges] == $bits} {
            break
        }
    }
    if {[llength $shift_edges] < $bits} {
        error "counter_read: [llength $shift_edges] shift edges, expected $bits"
    }

    set result 0
    foreach edge $shift_edges {
        set sample ""
        foreach fall $falls {
            if {$fall < $edge} {
                set sample $fall
            } else {
                break
            }
        }
        if {$sample eq ""} {
            error "counter_read: no falling clock edge before the shift edge at $edge"
        }
        set level [measure::value_at $times $sdo $sample]
        if {$level > 0.7 * $supply} {
            set bit 1
        } elseif {$level < 0.3 * $supply} {
            set bit 0
        } else {
            error "counter_read: sdo is [format %.3g $level] V at $sample, neither 0 nor 1"
        }
        set result [expr {2 * $result + $bit}]
    }
    return $result
}

# Count rising crossings of a level between two times
proc counter_read::pulses {times signal level from to} {
    if {[llength $times] != [llength $signal] || [llength $times] < 2} {
        error "counter_read: pulse vectors are empty or of unequal length"
    }
    return [llength [measure::between [measure::crossings $times $signal $level 1] $from $to]]
}

# Read the record of the co-simulated bench sequence: the window's edges in seconds and
# the count from the bits it took off sdo, MSB first. A missing or repeated line, a bit
# out of order, a bit that is neither 0 nor 1 or a window that does not close before the
# shift-out ends fails.
proc counter_read::record {path {bits 12}} {
    if {![file exists $path]} {
        error "counter_read: the bench sequence wrote no record $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set record [dict create]
    set next [expr {$bits - 1}]
    set count 0
    set row 0
    foreach line $lines {
        incr row
        if {[regexp {^(window_open|window_close|end) (\S+)$} $line -> name value]} {
            if {![string is double -strict $value] || [dict exists $record $name]} {
                error "counter_read: $path, line $row: '$line' is repeated or not a time"
            }
            dict set record $name $value
        } elseif {[regexp {^bit (\d+) (\S+)$} $line -> index value]} {
            if {$index != $next || ![dict exists $record window_close] || [dict exists $record end]} {
                error "counter_read: $path, line $row: bit $index is out of order"
            }
            if {$value ni {0 1}} {
                error "counter_read: $path, line $row: sdo read '$value', neither 0 nor 1"
            }
            set count [expr {2 * $count + $value}]
            incr next -1
        } else {
            error "counter_read: $path, line $row: '$line' is not a record line"
        }
    }
    foreach name {window_open window_close end} {
        if {![dict exists $record $name]} {
            error "counter_read: $path has no $name"
        }
    }
    if {$next != -1} {
        error "counter_read: $path holds [expr {$bits - 1 - $next}] bits, expected $bits"
    }
    if {[dict get $record window_open] >= [dict get $record window_close]
            || [dict get $record window_close] >= [dict get $record end]} {
        error "counter_read: $path: the window's edges and the end are out of order"
    }
    dict set record count $count
    return $record
}
