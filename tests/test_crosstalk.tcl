# Crosstalk measurement tests

source [file join [file dirname [info script]] testlib.tcl]
source [file join $project_root benches measure.tcl]
source [file join $project_root benches crosstalk.tcl]

set post [file join $project_root benches crosstalk_post.tcl]
set period 14e-6

# Build spike edges and the phases a deck would choose on them: a settle of 30 spikes, 20
# periods, a step half a period later, another 30 spikes and 20 periods. The deck's times
# lie 0.3 us after their spikes, as its halts do.
proc phases_for {{window 20} {settle 30}} {
    global period
    set edges {}
    for {set k 0} {$k < 2 * ($settle + $window) + 10} {incr k} {
        lappend edges [expr {100e-6 + $k * $period}]
    }
    set late 0.3e-6
    set before_open [expr {[lindex $edges [expr {$settle - 1}]] + $late}]
    set before_close [expr {[lindex $edges [expr {$settle - 1 + $window}]] + $late}]
    set step [expr {$before_close + $period / 2}]
    set settled_open [expr {[lindex $edges [expr {2 * $settle - 1 + $window}]] + $late}]
    set settled_close [expr {[lindex $edges [expr {2 * $settle - 1 + 2 * $window}]] + $late}]
    set phases [dict create supply 0.3 logic 1.2 settle_spikes $settle step_settle_spikes $settle \
        before_open $before_open before_close $before_close before_periods $window before_loads 0 \
        step $step settled_open $settled_open settled_close $settled_close \
        settled_periods $window settled_loads 0]
    return [list $edges $phases]
}

# Dendrite current with a ripple each spike, a step of the given ratio and a kick that decays
# over 2.5 periods
proc synthetic {edges step ratio kick {decay 35e-6}} {
    global period
    set times {}
    set values {}
    set stop [expr {[lindex $edges end] + $period}]
    for {set k 0} {$k * 0.25e-6 < $stop} {incr k} {
        set t [expr {$k * 0.25e-6}]
        set level [expr {100e-12 * (1.0 + 0.2 * cos(2 * 3.141592653589793 * ($t - 100e-6) / $period))}]
        if {$t >= $step} {
            set level [expr {$level * $ratio * (1.0 + $kick * exp(-($t - $step) / $decay))}]
        }
        lappend times $t
        lappend values $level
    }
    return [list $times $values]
}

lassign [phases_for] edges phases
set step [dict get $phases step]

# Mean of the kick over the 20 periods from the first spike after the step
proc kick_known {ratio kick} {
    global period
    set delay [expr {$period / 2}]
    set span [expr {20 * $period}]
    set decay 35e-6
    set mean [expr {1 + $kick * $decay / $span * (exp(-$delay / $decay) - exp(-($delay + $span) / $decay))}]
    return [expr {100 * ($ratio * $mean - 1)}]
}

# Step up by 3% with a kick of 30%
lassign [synthetic $edges $step 1.03 0.3] times values
set result [crosstalk::figures $times $values $edges $phases]
check step_up_shift {near([dict get $result shift_pct], 3.0, 0.01)} [dict get $result shift_pct]
check step_up_sign {[dict get $result shift_signed_pct] > 0} [dict get $result shift_signed_pct]
check step_up_kick {near([dict get $result kick_pct], [kick_known 1.03 0.3], 0.01)} [dict get $result kick_pct]
check step_up_before {near([dict get $result before_pa], 100.0, 0.001)} [dict get $result before_pa]
check step_up_after {near([dict get $result after_pa], 103.0, 0.001)} [dict get $result after_pa]
check step_up_periods {[dict get $result before_periods] == 20 && [dict get $result settled_periods] == 20} $result
check step_up_period {near([dict get $result period_us], 14.0, 1e-6)} [dict get $result period_us]

# Step down by 3% with a kick the other way
lassign [synthetic $edges $step [expr {1 / 1.03}] -0.3] times values
set result [crosstalk::figures $times $values $edges $phases]
check step_down_shift {near([dict get $result shift_pct], 2.913, 0.01)} [dict get $result shift_pct]
check step_down_sign {[dict get $result shift_signed_pct] < 0} [dict get $result shift_signed_pct]
check step_down_kick {near([dict get $result kick_pct], [kick_known [expr {1 / 1.03}] -0.3], 0.01)} [dict get $result kick_pct]

# A factor of two must show as 100%
lassign [synthetic $edges $step 2.0 0.0] times values
set result [crosstalk::figures $times $values $edges $phases]
check factor_two {near([dict get $result shift_pct], 100.0, 0.001)} [dict get $result shift_pct]

# A large kick that decays over 1 ms leaves the settled window drifting
lassign [synthetic $edges $step 1.03 3.0 1e-3] times values
expect_error unsettled_after {crosstalk::figures $times $values $edges $phases}

# A current still rising before the step leaves the first window drifting
lassign [synthetic $edges $step 1.03 0.3] times values
set rising {}
foreach t $times value $values {
    lappend rising [expr {$value * (1.0 - 0.8 * exp(-$t / 300e-6))}]
}
expect_error unsettled_before {crosstalk::figures $times $rising $edges $phases}

# The deck and the record must agree on each window
lassign [synthetic $edges $step 1.03 0.3] times values
set missing [lreplace $edges 40 40]
expect_error spike_missing_in_window {crosstalk::figures $times $values $missing $phases}
set late [dict replace $phases before_close [expr {[dict get $phases before_close] + 3e-6}]]
expect_error window_end_late {crosstalk::figures $times $values $edges $late}
set early [dict replace $phases settled_open [expr {[lindex $edges 0] - 1e-6}]]
expect_error window_before_first_spike {crosstalk::figures $times $values $edges $early}

# A settled window too close to the step leaves no room for the kick window
lassign [phases_for 10 4] short_edges short_phases
lassign [synthetic $short_edges [dict get $short_phases step] 1.03 0.0] short_times short_values
expect_error kick_window_short {crosstalk::figures $short_times $short_values $short_edges $short_phases}

# Loads that fire in a window are counted
set load_edges [lmap edge $edges {expr {[lsearch -exact $edges $edge] % 4 == 2 ? $edge + 5e-6 : [continue]}}]
set result [crosstalk::figures $times $values $edges $phases $load_edges]
check load_count_before {[dict get $result before_loads] == 5} [dict get $result before_loads]
check load_count_settled {[dict get $result settled_loads] == 5} [dict get $result settled_loads]

# A load that fires every 2.4 neuron periods moves 1 fC through the meter in the 10 us after
# each of its spikes and pays it back over the rest of its period. Split at the middle
# neuron spike, a window's halves differ by more than the settled check allows; with the
# load's edges the means and halves take whole load periods and give the step's shift.
set load_period [expr {2.4 * $period}]
set load_edges {}
for {set t 105e-6} {$t < [lindex $edges end] + $period} {set t [expr {$t + $load_period}]} {
    lappend load_edges $t
}
proc with_load {times values load_edges load_period} {
    set charge 1e-15
    set burst 10e-6
    set loaded {}
    set index 0
    foreach t $times value $values {
        while {$index + 1 < [llength $load_edges] && [lindex $load_edges [expr {$index + 1}]] <= $t} {
            incr index
        }
        set since [expr {$t - [lindex $load_edges $index]}]
        if {$t < [lindex $load_edges 0]} {
            lappend loaded $value
        } elseif {$since < $burst} {
            lappend loaded [expr {$value + $charge / $burst}]
        } else {
            lappend loaded [expr {$value - $charge / ($load_period - $burst)}]
        }
    }
    return $loaded
}
lassign [synthetic $edges $step 1.03 0.0] times values
set loaded [with_load $times $values $load_edges $load_period]
expect_error load_ripple_neuron_halves {crosstalk::figures $times $loaded $edges $phases}
set result [crosstalk::figures $times $loaded $edges $phases $load_edges]
check load_ripple_shift {near([dict get $result shift_pct], 3.0, 0.3)} [dict get $result shift_pct]
check load_ripple_load_periods {[dict get $result before_load_periods] >= 3
    && [dict get $result settled_load_periods] >= 3} $result

# Phases files
set folder [scratch_dir crosstalk]
proc write_phases {path phases} {
    set channel [open $path w]
    dict for {name value} $phases {
        puts $channel [format "%s = %.9e" $name $value]
    }
    close $channel
    return $path
}
set read [crosstalk::read_phases [write_phases [file join $folder good.txt] $phases]]
check phases_read {near([dict get $read before_open], [dict get $phases before_open], 1e-9)
    && near([dict get $read settled_close], [dict get $phases settled_close], 1e-9)
    && [dict get $read before_periods] == 20} $read
expect_error phases_missing {crosstalk::read_phases [file join $folder none.txt]}
set channel [open [file join $folder garbled.txt] w]
puts $channel "before_open = 3.9e-04\nbefore_close 5.9e-04"
close $channel
expect_error phases_garbled {crosstalk::read_phases [file join $folder garbled.txt]}
expect_error phases_not_number {crosstalk::read_phases [write_phases [file join $folder nan.txt] \
    [dict replace $phases step nan]]}
expect_error phases_lacks_step {crosstalk::read_phases [write_phases [file join $folder no_step.txt] \
    [dict remove $phases step]]}
expect_error phases_swapped {crosstalk::read_phases [write_phases [file join $folder swapped.txt] \
    [dict replace $phases before_open [dict get $phases before_close] before_close [dict get $phases before_open]]]}
expect_error phases_odd {crosstalk::read_phases [write_phases [file join $folder odd.txt] \
    [dict replace $phases settled_periods 21]]}
set channel [open [file join $folder twice.txt] w]
puts $channel "step = 1e-3\nstep = 2e-3"
close $channel
expect_error phases_twice {crosstalk::read_phases [file join $folder twice.txt]}

# Code edge of B and C
check step_edge_found {[crosstalk::step_edge [list [expr {$step + 0.2e-6}]] $step] == $step + 0.2e-6}
expect_error step_edge_none {crosstalk::step_edge {} $step}
expect_error step_edge_two {crosstalk::step_edge [list [expr {$step + 0.2e-6}] [expr {$step + 50e-6}]] $step}
expect_error step_edge_before_halt {crosstalk::step_edge [list [expr {$step - 0.2e-6}]] $step}
expect_error step_edge_late {crosstalk::step_edge [list [expr {$step + 20e-6}]] $step}

# Whole post script on a record with spikes 2 us wide, a code edge 0.2 us after the halt
# and a 3% step. Each spike starts half a sample before its edge, so every crossing lies
# 0.125 us before its edge and the windows hold whole periods of the ripple.
proc write_record {folder phases edges times values {code_delay 0.2e-6}} {
    set step [expr {[dict get $phases step] + $code_delay}]
    set rows {}
    foreach t $times value $values {
        set spike 0.0
        foreach edge $edges {
            if {$t >= $edge - 0.125e-6 && $t < $edge + 2e-6} {
                set spike 0.3
                break
            }
            if {$edge > $t} {
                break
            }
        }
        set code [expr {$t < $step ? 0.0 : ($t < $step + 10e-9 ? 1.2 * ($t - $step) / 10e-9 : 1.2)}]
        lappend rows [list $t $spike 0.0 $code $value]
    }
    write_table [file join $folder crosstalk.data] {time v(spike) v(next_a) v(wb0) i(vmeter_a)} $rows
    write_phases [file join $folder crosstalk_phases.txt] $phases
}
set record [scratch_dir crosstalk_post]
lassign [synthetic $edges $step 1.03 0.3] times values
write_record $record $phases $edges $times $values
expect_figures post_step_up $record {shift_pct 3.0 before_pa 100.0 after_pa 103.0 before_periods 20 settle_spikes 30}
write_record $record $phases $edges $times $values 5e-6
lassign [run_record $record] code figures output
check post_late_code_edge_fails {$code != 0} $output
file delete [file join $record crosstalk_phases.txt]
lassign [run_record $record] code figures output
check post_missing_phases_fails {$code != 0} $output
