# Spike counting on wrdata records

# Read a wrdata file of (time, out, time, supply) rows
proc read_waveform {path} {
    if {![file readable $path]} {
        error "no waveform at $path"
    }
    set channel [open $path]
    set rows {}
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 4} {
            close $channel
            error "bad row: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $channel
                error "not a number in row: $line"
            }
        }
        lappend rows [list [lindex $fields 0] [lindex $fields 1] [lindex $fields 3]]
    }
    close $channel
    if {[llength $rows] < 2} {
        error "waveform at $path has fewer than two rows"
    }
    return $rows
}

# Count rising crossings of half the supply in [start, stop], and the share of time spent high
proc count_spikes {rows start stop} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$first > $start || $last < $stop} {
        error "waveform spans $first to $last s, not the window $start to $stop s"
    }
    set spikes 0
    set highTime 0.0
    set previous {}
    foreach row $rows {
        lassign $row time out supply
        if {$previous ne {}} {
            lassign $previous lastTime lastOut lastSupply
            if {$lastTime >= $start && $time <= $stop} {
                set wasHigh [expr {$lastOut > 0.5*$lastSupply}]
                set isHigh [expr {$out > 0.5*$supply}]
                if {$isHigh && !$wasHigh} { incr spikes }
                if {$wasHigh} { set highTime [expr {$highTime + $time - $lastTime}] }
            }
        }
        set previous $row
    }
    return [list $spikes [expr {100.0*$highTime/($stop - $start)}]]
}
