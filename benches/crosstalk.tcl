# Crosstalk measurement

namespace eval crosstalk {
    variable periods 20
    variable settle_time 2.0e-3
    variable settle_limit_pct 2.0
}

# Mean of dendrite A before the step, just after it, and settled after it
proc crosstalk::figures {times values edges step stop {load_edges {}}} {
    variable periods
    variable settle_time
    variable settle_limit_pct

    set before [measure::between $edges 0 $step]
    set after [measure::between $edges $step [expr {$stop + 1}]]
    if {[llength $before] < $periods + 1} {
        error "only [llength $before] spikes before the step, [expr {$periods + 1}] needed"
    }
    if {[llength $after] < 2 * $periods + 2} {
        error "only [llength $after] spikes after the step"
    }
    set before [lrange $before end-$periods end]
    set kick [lrange $after 0 $periods]
    set settled [lrange $after end-$periods end]
    if {[lindex $settled 0] < $step + $settle_time} {
        error "the settled window starts [format %.0f [expr {([lindex $settled 0] - $step) * 1e6}]] us after the step, before the settling time"
    }

    # Bound each window by whole periods of the load where the load fires
    set before [measure::whole_load_periods $before $load_edges 0 $step]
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
