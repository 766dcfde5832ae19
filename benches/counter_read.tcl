# Spike counter readout from sampled waveforms

namespace eval counter_read {
    namespace export load column count pulses
}

# Read a wrdata file written with wr_singlescale and wr_vecnames
proc counter_read::load {path} {
    if {![file readable $path]} {
        error "counter_read: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        error "counter_read: $path holds no samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "counter_read: $path has a row of [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "counter_read: $path has a field that is not a number: $field"
            }
        }
        lappend rows $fields
    }
    return [dict create names $names rows $rows]
}

# Return one column of a loaded table by its vector name
proc counter_read::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "counter_read: no column $name"
    }
    set values {}
    foreach row [dict get $table rows] {
        lappend values [lindex $row $index]
    }
    return $values
}

# Times where a signal crosses a level in one direction, interpolated
proc counter_read::crossings {times values level direction} {
    set found {}
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set before [lindex $values [expr {$i - 1}]]
        set after [lindex $values $i]
        if {$direction eq "rise"} {
            set crossed [expr {$before < $level && $after >= $level}]
        } else {
            set crossed [expr {$before > $level && $after <= $level}]
        }
        if {$crossed} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend found [expr {$t0 + ($t1 - $t0) * ($level - $before) / double($after - $before)}]
        }
    }
    return $found
}

# Value of a sampled signal at a time, interpolated
proc counter_read::value_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "counter_read: time $time is outside the samples"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / double($t1 - $t0)}]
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
    if {$supply <= 0} {
        error "counter_read: supply must be positive"
    }
    set half [expr {0.5 * $supply}]
    set rises [crossings $times $clk $half rise]
    set falls [crossings $times $clk $half fall]

    set shift_edges {}
    foreach edge $rises {
        if {[value_at $times $shift $edge] > $half} {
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
        set level [value_at $times $sdo $sample]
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
    set total 0
    foreach edge [crossings $times $signal $level rise] {
        if {$edge >= $from && $edge < $to} {
            incr total
        }
    }
    return $total
}
