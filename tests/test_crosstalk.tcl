# Crosstalk measurement tests

source [file join [file dirname [info script]] testlib.tcl]
source [file join $project_root benches measure.tcl]
source [file join $project_root benches crosstalk.tcl]

# Build a dendrite current with a ripple each spike, a step of the given ratio and a decaying kick
proc synthetic {ratio kick {step 2.4e-3} {stop 4.8e-3}} {
    set period 14e-6
    set times {}
    set values {}
    set edges {}
    for {set k 0} {$k * 0.25e-6 < $stop} {incr k} {
        set t [expr {$k * 0.25e-6}]
        set level [expr {100e-12 * (1.0 + 0.2 * cos(2 * 3.141592653589793 * $t / $period))}]
        if {$t >= $step} {
            set level [expr {$level * $ratio * (1.0 + $kick * exp(-($t - $step) / 150e-6))}]
        }
        lappend times $t
        lappend values $level
    }
    for {set k 0} {$k * $period < $stop} {incr k} {
        lappend edges [expr {$k * $period}]
    }
    return [list $times $values $edges $step $stop]
}

# Step up by 3% with a kick of 30%
lassign [synthetic 1.03 0.3] times values edges step stop
set result [crosstalk::figures $times $values $edges $step $stop]
check step_up_shift {near([dict get $result shift_pct], 3.0, 0.02)} [dict get $result shift_pct]
check step_up_sign {[dict get $result shift_signed_pct] > 0} [dict get $result shift_signed_pct]
check step_up_kick_apart {[dict get $result kick_pct] > 10} [dict get $result kick_pct]
check step_up_before {near([dict get $result before_pa], 100.0, 0.01)} [dict get $result before_pa]

# Step down by 3% with a kick the other way
lassign [synthetic [expr {1 / 1.03}] -0.3] times values edges step stop
set result [crosstalk::figures $times $values $edges $step $stop]
check step_down_shift {near([dict get $result shift_pct], 2.913, 0.02)} [dict get $result shift_pct]
check step_down_sign {[dict get $result shift_signed_pct] < 0} [dict get $result shift_signed_pct]
check step_down_kick_apart {[dict get $result kick_pct] < -10} [dict get $result kick_pct]

# A factor of two must show as 100%
lassign [synthetic 2.0 0.0] times values edges step stop
set result [crosstalk::figures $times $values $edges $step $stop]
check factor_two {near([dict get $result shift_pct], 100.0, 0.01)} [dict get $result shift_pct]

# A large kick that decays over 1 ms voids the run
lassign [synthetic 1.03 0.3] times values edges step stop
set slow_values {}
foreach t $times value $values {
    if {$t >= $step} {
        set value [expr {$value * (1.0 + 3.0 * exp(-($t - $step) / 1e-3)) / (1.0 + 0.3 * exp(-($t - $step) / 150e-6))}]
    }
    lappend slow_values $value
}
expect_error unsettled_after {crosstalk::figures $times $slow_values $edges $step $stop}

# Too few spikes, or a record that stops too soon, must fail
expect_error too_few_spikes {crosstalk::figures $times $values [lrange $edges 0 10] $step $stop}
expect_error short_record {crosstalk::figures $times $values [measure::between $edges 0 3.4e-3] $step 3.4e-3}

# Add the charge that a firing load moves through the meter: +2 fC and -1 fC spikes every 80 us
proc with_load {times values period {offset 0}} {
    set loaded {}
    foreach t $times value $values {
        set phase [expr {fmod($t - $offset, $period)}]
        if {$phase < 1e-6} {
            set value [expr {$value - 1e-9}]
        } elseif {$phase < 3e-6} {
            set value [expr {$value + 1e-9}]
        }
        lappend loaded $value
    }
    set load_edges {}
    for {set k 1} {$k * $period < [lindex $times end]} {incr k} {
        lappend load_edges [expr {$k * $period}]
    }
    return [list $loaded $load_edges]
}

lassign [synthetic 1.03 0.3] times values edges step stop
lassign [with_load $times $values 80e-6] loaded load_edges
expect_error load_unbounded_unsettled {crosstalk::figures $times $loaded $edges $step $stop}
set result [crosstalk::figures $times $loaded $edges $step $stop $load_edges]
# The load's charge is not scaled by the step, so the shift is 3 pA on 112.5 pA; the windows
# no longer hold whole neuron periods, so the ripple adds up to 0.3 points.
check load_bounded_shift {abs([dict get $result shift_pct] - 2.667) < 0.3} [dict get $result shift_pct]
check load_bounded_before {near([dict get $result before_pa], 112.5, 0.01)} [dict get $result before_pa]

# A load that fires only once in 20 neuron periods, as at slow: each window reaches back to
# hold its last three whole load periods, and without the load's edges the halves differ.
# The load adds 1 fC a period, 3.33 pA, which the step does not scale: 3 pA on 103.33 pA.
lassign [synthetic 1.03 0.3 3.4e-3 6.8e-3] times values edges step stop
# Each spike's charge starts half a sample after its edge, so that no sample lies on a boundary
# of the charge and each period holds the same charge.
lassign [with_load $times $values 300e-6 0.125e-6] loaded load_edges
expect_error rare_load_unbounded_unsettled {crosstalk::figures $times $loaded $edges $step $stop}
set result [crosstalk::figures $times $loaded $edges $step $stop $load_edges]
check rare_load_before_settled {abs([dict get $result before_drift_pct]) < 0.5} [dict get $result before_drift_pct]
check rare_load_shift {abs([dict get $result shift_pct] - 2.903) < 0.1} [dict get $result shift_pct]
check rare_load_window {[llength [crosstalk::last_window $edges $load_edges $crosstalk::settle_time $step before]] > 60} [llength [crosstalk::last_window $edges $load_edges $crosstalk::settle_time $step before]]
