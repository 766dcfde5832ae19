# Crosstalk measurement

namespace eval crosstalk {
    variable periods 20
    variable settle_time 2.0e-3
    variable settle_limit_pct 2.0
    variable load_periods 3
}

# The last neuron periods in [low, high): at least $periods of them, and where the load fires
# often enough there, back to the start of its last $load_periods periods, so that the load's
# own charge, which it moves through the meter at each of its spikes, falls in whole periods.
proc crosstalk::last_window {edges load_edges low high name} {
    variable periods
    variable load_periods

    set inside [measure::between $edges $low $high]
    if {[llength $inside] < $periods + 1} {
        error "only [llength $inside] spikes in the $name window, [expr {$periods + 1}] needed"
    }
    set window [lrange $inside end-$periods end]
    set loads [measure::between $load_edges $low $high]
    if {[llength $loads] > $load_periods} {
        set first_load [lindex $loads end-$load_periods]
        if {$first_load < [lindex $window 0]} {
            set window [measure::between $inside $first_load $high]
        }
    }
    return $window
}

# Mean of dendrite A before the step, just after it, and settled after it
proc crosstalk::figures {times values edges step stop {load_edges {}}} {
    variable periods
    variable settle_time
    variable settle_limit_pct

    # The before window follows the first settle, the settled one the settle after the step
    set before [crosstalk::last_window $edges $load_edges $settle_time $step before]
    set after [measure::between $edges $step [expr {$stop + 1}]]
    if {[llength $after] < 2 * $periods + 2} {
        error "only [llength $after] spikes after the step"
    }
    set kick [lrange $after 0 $periods]
    set settled [crosstalk::last_window $edges $load_edges [expr {$step + $settle_time}] [expr {$stop + 1}] settled]

    # Bound each window by whole periods of the load where the load fires
    set before [measure::whole_load_periods $before $load_edges $settle_time $step]
    set kick [measure::whole_load_periods $kick $load_edges $step $stop]
    set settled [measure::whole_load_periods $settled $load_edges [expr {$step + $settle_time}] $stop]

    # Check that both windows are settled
    foreach name {before settled} {
        set drift [measure::halves_pct $times $values [set $name]]
        if {abs($drift) > $settle_limit_pct} {
            error "dendrite A is not settled in the $name window: halves differ by [format %.2f $drift]%"
        }
        dict set result ${name}_drift_pct $drift
    }

    set mean_before [measure::mean_over_edges $times $values $before]
    set mean_kick [measure::mean_over_edges $times $values $kick]
    set mean_settled [measure::mean_over_edges $times $values $settled]
    set shift [measure::change_pct $mean_before $mean_settled]
    dict set result before_pa [expr {$mean_before * 1e12}]
    dict set result after_pa [expr {$mean_settled * 1e12}]
    dict set result shift_signed_pct $shift
    dict set result shift_pct [expr {abs($shift)}]
    dict set result kick_pct [measure::change_pct $mean_before $mean_kick]
    return $result
}
