# Crosstalk measurement

namespace eval crosstalk {
    variable settle_limit_pct 2.0
    variable kick_periods 20
    variable phase_names {
        supply logic settle_spikes step_settle_spikes
        before_open before_close before_periods before_loads
        step settled_open settled_close settled_periods settled_loads
    }
}

# Read the phases that the deck wrote, one "name = value" line each
proc crosstalk::read_phases {path} {
    variable phase_names

    if {![file exists $path]} {
        error "phases file $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set phases [dict create]
    set row 0
    foreach line $lines {
        incr row
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "phases file $path, line $row: '$line' is not a name and a value"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "phases file $path, line $row: '$value' is not a number"
        }
        if {[dict exists $phases $name]} {
            error "phases file $path names $name twice"
        }
        dict set phases $name $value
    }
    foreach name $phase_names {
        if {![dict exists $phases $name]} {
            error "phases file $path lacks $name"
        }
    }

    # Check that the phases follow each other and that each window holds whole pairs of periods
    set previous 0
    foreach name {before_open before_close step settled_open settled_close} {
        set time [dict get $phases $name]
        if {$time <= $previous} {
            error "phases file $path: $name at $time s does not follow the phase before it"
        }
        set previous $time
    }
    foreach name {before_periods settled_periods} {
        set periods [dict get $phases $name]
        if {$periods < 2 || $periods != 2 * round($periods / 2.0)} {
            error "phases file $path: $name is $periods, not an even count"
        }
        dict set phases $name [expr {int(round($periods))}]
    }
    return $phases
}

# Spike edges of a window that the deck chose. The deck halts at the first time point past
# a crossing, so each end of the window is the last crossing at or before the deck's time.
proc crosstalk::window_edges {edges open close periods name} {
    set first [lindex [measure::between $edges -1e300 [expr {$open * (1 + 1e-12)}]] end]
    set last [lindex [measure::between $edges -1e300 [expr {$close * (1 + 1e-12)}]] end]
    if {$first eq {} || $last eq {}} {
        error "no spike at the $name window's ends"
    }
    set window [measure::between $edges $first [expr {$last * (1 + 1e-12)}]]
    if {[llength $window] != $periods + 1} {
        error "the deck counted $periods periods in the $name window, the record holds [expr {[llength $window] - 1}]"
    }
    set period [expr {($last - $first) / $periods}]
    if {$open - $first > 0.1 * $period || $close - $last > 0.1 * $period} {
        error "the $name window's ends lie more than a tenth of a period after their spikes"
    }
    return $window
}

# Check that the code step of B and C follows the deck's halt, once, and return its time
proc crosstalk::step_edge {code_edges step} {
    if {[llength $code_edges] != 1} {
        error "[llength $code_edges] rising code edges of B and C in the record, one expected"
    }
    set edge [lindex $code_edges 0]
    if {$edge < $step || $edge > $step + 2e-6} {
        error "the code edge of B and C at $edge s does not follow the deck's step at $step s"
    }
    return $edge
}

# Mean of dendrite A over the window before the step, just after it, and settled after it
proc crosstalk::figures {times values edges phases {load_edges {}}} {
    variable settle_limit_pct
    variable kick_periods

    set before [crosstalk::window_edges $edges [dict get $phases before_open] \
        [dict get $phases before_close] [dict get $phases before_periods] before]
    set settled [crosstalk::window_edges $edges [dict get $phases settled_open] \
        [dict get $phases settled_close] [dict get $phases settled_periods] settled]

    # The kick window holds the first periods after the step
    set after [measure::between $edges [dict get $phases step] [lindex $settled end]]
    if {[llength $after] < $kick_periods + 1} {
        error "only [llength $after] spikes between the step and the end of the settled window"
    }
    set kick [lrange $after 0 $kick_periods]

    # Where the load fires at least three times in a window, the means and the settled check
    # take the whole load periods of the window, as the spikes bench does: each load spike
    # moves about 1 fC through the meter, which A pays back over the load's period, while the
    # packet ripple of a neuron period is far smaller. The deck opens a window at the first
    # spike after a load spike, so the first load period may begin in the period before it.
    # A window where the load fires less often keeps its whole neuron periods. Each half of
    # the settled check is whole periods of the same kind, split at a spike.
    foreach name {before settled} {
        set window [set $name]
        set earlier [measure::between $edges -1e300 [lindex $window 0]]
        set low [expr {[llength $earlier] > 0 ? [lindex $earlier end] : [lindex $window 0]}]
        set whole [measure::whole_load_periods $window $load_edges $low [lindex $window end]]
        set drift [measure::halves_pct $times $values $whole]
        if {abs($drift) > $settle_limit_pct} {
            error "dendrite A is not settled in the $name window: halves differ by [format %.2f $drift]%"
        }
        dict set result ${name}_drift_pct $drift
        dict set result ${name}_periods [expr {[llength $window] - 1}]
        dict set result ${name}_loads [llength [measure::between $load_edges [lindex $window 0] [lindex $window end]]]
        dict set result ${name}_load_periods [expr {$whole eq $window ? 0 : [llength $whole] - 1}]
        set mean_$name [measure::mean_over_edges $times $values $whole]
    }
    set mean_kick [measure::mean_over_edges $times $values $kick]
    set shift [measure::change_pct $mean_before $mean_settled]
    dict set result before_pa [expr {$mean_before * 1e12}]
    dict set result after_pa [expr {$mean_settled * 1e12}]
    dict set result shift_signed_pct $shift
    dict set result shift_pct [expr {abs($shift)}]
    dict set result kick_pct [measure::change_pct $mean_before $mean_kick]
    dict set result period_us [expr {([lindex $before end] - [lindex $before 0]) / ([llength $before] - 1) * 1e6}]
    return $result
}
