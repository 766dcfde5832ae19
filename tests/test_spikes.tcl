# Energy measurement tests

source [file join [file dirname [info script]] testlib.tcl]
source [file join $project_root benches measure.tcl]
source [file join $project_root benches spikes.tcl]

# Build a supply current of 20 pA static plus a 1 nA, 10 us pulse after each edge
proc supply_wave {period count} {
    set times {}
    set values {}
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        set base [expr {$k * $period}]
        lappend edges $base
        lappend times $base [expr {$base + 1e-9}] [expr {$base + 10e-6}] [expr {$base + 10.001e-6}]
        lappend values 20e-12 1.02e-9 1.02e-9 20e-12
    }
    lappend times [expr {$count * $period}]
    lappend values 20e-12
    return [list $times $values $edges]
}

# 0.3 V, 10 fC a spike and 20 pA static at 14 us a period
lassign [supply_wave 14e-6 10] times values edges
set result [spikes::energy $times $values $edges 0.3]
set expected_dynamic [expr {0.3 * 1e-9 * 10e-6 * 1e15}]
set expected_static [expr {0.3 * 20e-12 * 14e-6 * 1e15}]
check energy_total {near([dict get $result energy_fj], $expected_dynamic + $expected_static, 0.005)} [dict get $result energy_fj]
check energy_static {near([dict get $result energy_static_fj], $expected_static, 0.01)} [dict get $result energy_static_fj]
check energy_dynamic {near([dict get $result energy_dynamic_fj], $expected_dynamic, 0.01)} [dict get $result energy_dynamic_fj]
check static_current {near([dict get $result static_pa], 20.0, 0.01)} [dict get $result static_pa]

# Twice the period doubles the static part and keeps the dynamic one
lassign [supply_wave 28e-6 10] times values edges
set slow [spikes::energy $times $values $edges 0.3]
check static_doubles {near([dict get $slow energy_static_fj], 2 * $expected_static, 0.01)} [dict get $slow energy_static_fj]
check dynamic_kept {near([dict get $slow energy_dynamic_fj], $expected_dynamic, 0.01)} [dict get $slow energy_dynamic_fj]

# Too few edges must fail
expect_error energy_two_edges {spikes::energy $times $values [lrange $edges 0 1] 0.3}

# The settled check sees a 5% drift between halves, in both directions
set times {}
set rising {}
set falling {}
for {set k 0} {$k <= 1000} {incr k} {
    set t [expr {$k * 1e-6}]
    lappend times $t
    lappend rising [expr {$t < 500e-6 ? 100e-12 : 105e-12}]
    lappend falling [expr {$t < 500e-6 ? 105e-12 : 100e-12}]
}
set edges {}
for {set k 0} {$k <= 20} {incr k} {
    lappend edges [expr {$k * 50e-6}]
}
check halves_rising {near([measure::halves_pct $times $rising $edges], 5.0, 0.01)} [measure::halves_pct $times $rising $edges]
check halves_falling {near([measure::halves_pct $times $falling $edges], -4.7619, 0.01)} [measure::halves_pct $times $falling $edges]
expect_error halves_too_short {measure::halves_pct $times $rising [lrange $edges 0 1]}

# A supply that rises before each edge must not inflate the static part
proc ramped_wave {period count} {
    set times {}
    set values {}
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        set base [expr {$k * $period}]
        lappend edges $base
        lappend times $base [expr {$base + 1e-9}] [expr {$base + 10e-6}] [expr {$base + 10.001e-6}] \
            [expr {$base + 0.8 * $period}] [expr {$base + $period - 2e-9}]
        lappend values 20e-12 1.02e-9 1.02e-9 20e-12 20e-12 220e-12
    }
    lappend times [expr {$count * $period}]
    lappend values 20e-12
    return [list $times $values $edges]
}
lassign [ramped_wave 50e-6 10] times values edges
set result [spikes::energy $times $values [lrange $edges 0 end] 0.3]
check static_ignores_ramp {near([dict get $result static_pa], 20.0, 0.01)} [dict get $result static_pa]
check dynamic_positive {[dict get $result energy_dynamic_fj] > 0} [dict get $result energy_dynamic_fj]

# The counted window starts at the settle's last edge and holds the counted periods
set rises {}
for {set k 0} {$k < 40} {incr k} {
    lappend rises [expr {1e-4 + $k * 15e-6}]
}
set phases [dict create settle_spikes 30 periods 6 open [expr {[lindex $rises 29] + 0.3e-6}] close [expr {[lindex $rises 35] + 0.2e-6}]]
set edges [spikes::window_edges $rises $phases]
check window_first_edge {near([lindex $edges 0], [lindex $rises 29], 1e-9)} [lindex $edges 0]
check window_last_edge {near([lindex $edges end], [lindex $rises 35], 1e-9)} [lindex $edges end]
check window_periods {[llength $edges] == 7} [llength $edges]

# A halt written to six significant digits may read just below its edge
set rounded [dict replace $phases open [format %.5e [expr {[lindex $rises 29] - 4e-6 * [lindex $rises 29]}]]]
set edges [spikes::window_edges $rises $rounded]
check window_rounded_halt {near([lindex $edges 0], [lindex $rises 29], 1e-9)} [lindex $edges 0]

# A halt that does not follow its edge, a record shorter than the count, or no settle must fail
expect_error window_halt_before_edge {spikes::window_edges $rises [dict replace $phases open [expr {[lindex $rises 29] - 0.1e-6}]]}
expect_error window_halt_late {spikes::window_edges $rises [dict replace $phases close [expr {[lindex $rises 35] + 5e-6}]]}
expect_error window_off_by_one {spikes::window_edges $rises [dict replace $phases settle_spikes 31]}
expect_error window_short_record {spikes::window_edges [lrange $rises 0 33] $phases}
expect_error window_no_settle {spikes::window_edges $rises [dict replace $phases settle_spikes 0]}
