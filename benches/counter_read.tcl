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
