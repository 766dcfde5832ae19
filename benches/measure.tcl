# Waveform measurements

namespace eval measure {}

# Read a wrdata file written with wr_singlescale and wr_vecnames
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "waveform file $path holds fewer than two samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "waveform file $path has no header of vector names"
    }
    foreach name $names {
        set columns($name) {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "waveform file $path, line $row: [llength $values] values for [llength $names] vectors"
        }
        foreach name $names value $values {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "waveform file $path, line $row: '$value' is not a number"
            }
            lappend columns($name) $value
        }
    }
    set table [dict create]
    foreach name $names {
        dict set table [string tolower $name] $columns($name)
    }
    return $table
}

# Read the "name value" lines that a deck's control block wrote about its counted phases
proc measure::read_phases {path names} {
    if {![file exists $path]} {
        error "phase file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set phases [dict create]
    set row 0
    foreach line [split $text "\n"] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s+(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "phase file $path, line $row: '$line' is not a name and a number"
        }
        dict set phases $name $value
    }
    foreach name $names {
        if {![dict exists $phases $name]} {
            error "phase file $path has no $name"
        }
    }
    return $phases
}

# Fetch one vector of a table by name
proc measure::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "vector $name is missing (have [dict keys $table])"
    }
    return [dict get $table $key]
}

# Times where v crosses level, rising (+1) or falling (-1)
proc measure::crossings {times values level direction} {
    if {$direction ni {1 -1}} {
        error "crossing direction must be 1 or -1, not $direction"
    }
    set found {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set below_before [expr {$previous_v < $level}]
        set below_now [expr {$v < $level}]
        if {$direction > 0 && $below_before && !$below_now
            || $direction < 0 && !$below_before && $below_now} {
            set fraction [expr {($level - $previous_v) / double($v - $previous_v)}]
            lappend found [expr {$previous_t + $fraction * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

# Keep the times that lie in [start, stop)
proc measure::between {times start stop} {
    set kept {}
    foreach t $times {
        if {$t >= $start && $t < $stop} {
            lappend kept $t
        }
    }
    return $kept
}

# Value of v at time t by linear interpolation
proc measure::value_at {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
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
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Trapezoidal integral of v from start to stop
proc measure::integral {times values start stop} {
    if {$stop <= $start} {
        error "integral from $start to $stop is empty"
    }
    set sum 0.0
    set last_t $start
    set last_v [measure::value_at $times $values $start]
    foreach t $times v $values {
        if {$t <= $start} {
            continue
        }
        if {$t >= $stop} {
            break
        }
        set sum [expr {$sum + 0.5 * ($v + $last_v) * ($t - $last_t)}]
        set last_t $t
        set last_v $v
    }
    set stop_v [measure::value_at $times $values $stop]
    return [expr {$sum + 0.5 * ($stop_v + $last_v) * ($stop - $last_t)}]
}

# Mean of v from start to stop
proc measure::mean {times values start stop} {
    return [expr {[measure::integral $times $values $start $stop] / ($stop - $start)}]
}

# Highest value of v from start to the end
proc measure::peak_after {times values start} {
    set peak {}
    foreach t $times v $values {
        if {$t >= $start && ($peak eq {} || $v > $peak)} {
            set peak $v
        }
    }
    if {$peak eq {}} {
        error "no sample after $start"
    }
    return $peak
}

# Mean pulse width from rising edges and the falling edges that follow them
proc measure::mean_width {rises falls} {
    set widths {}
    foreach rise $rises {
        foreach fall $falls {
            if {$fall > $rise} {
                lappend widths [expr {$fall - $rise}]
                break
            }
        }
    }
    if {[llength $widths] == 0} {
        error "no complete pulse"
    }
    return [expr {[tcl::mathop::+ {*}$widths] / [llength $widths]}]
}

# Mean of v over whole periods between the given edges
proc measure::mean_over_edges {times values edges} {
    if {[llength $edges] < 2} {
        error "fewer than two edges for a whole period"
    }
    return [measure::mean $times $values [lindex $edges 0] [lindex $edges end]]
}

# Widen a window of spike edges to whole periods of a load that fires in it
# The load's own spikes move charge through the meter, so a window must hold whole load cycles.
# Each end moves out to the nearest load spike within [low, high], or in where there is none.
proc measure::whole_load_periods {edges load_edges {low -1e300} {high 1e300}} {
    set first [lindex $edges 0]
    set last [lindex $edges end]
    set start {}
    set stop {}
    foreach edge $load_edges {
        if {$edge <= $first && $edge >= $low} {
            set start $edge
        }
        if {$edge >= $last && $edge <= $high && $stop eq {}} {
            set stop $edge
        }
    }
    set inner [lmap edge $load_edges {expr {$edge >= $first && $edge <= $last ? $edge : [continue]}}]
    if {$start eq {}} {
        set start [lindex $inner 0]
    }
    if {$stop eq {}} {
        set stop [lindex $inner end]
    }
    if {$start eq {} || $stop eq {}} {
        return $edges
    }
    set inside [lmap edge $load_edges {expr {$edge >= $start && $edge <= $stop ? $edge : [continue]}}]
    if {[llength $inside] < 3} {
        return $edges
    }
    return $inside
}

# Change between the halves of a window of whole periods, in percent
proc measure::halves_pct {times values edges} {
    if {[llength $edges] < 3} {
        error "fewer than two periods to split into halves"
    }
    set half [expr {[llength $edges] / 2}]
    set first [measure::mean_over_edges $times $values [lrange $edges 0 $half]]
    set second [measure::mean_over_edges $times $values [lrange $edges $half end]]
    return [measure::change_pct $first $second]
}

# Relative change from before to after, in percent
proc measure::change_pct {before after} {
    if {$before == 0} {
        error "reference value is zero"
    }
    return [expr {100.0 * ($after - $before) / $before}]
}

# Print one figure after checking that it is a finite number
proc measure::figure {name value {format %.6g}} {
    if {![string is double -strict $value] || [string match -nocase *n* $value] || abs($value) > 1e300} {
        error "figure $name is not a finite number: '$value'"
    }
    puts "$name = [format $format $value]"
}

# Run a post script body, turning any error into a failed run
proc measure::run {body} {
    if {[catch {uplevel 1 $body} message] == 1} {
        puts stderr "measurement failed: $message"
        exit 1
    }
}
