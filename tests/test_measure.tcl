# Waveform measurement tests

source [file join [file dirname [info script]] testlib.tcl]
source [file join $project_root benches measure.tcl]
set dir [scratch_dir measure]

# Build a 10 kHz square wave, 0 to 0.3 V, 30 us high, 10 ns edges
set times {}
set values {}
for {set k 0} {$k < 5} {incr k} {
    set base [expr {$k * 100e-6}]
    lappend times [expr {$base + 10e-6}] [expr {$base + 10.01e-6}] [expr {$base + 40e-6}] [expr {$base + 40.01e-6}]
    lappend values 0.0 0.3 0.3 0.0
}
set times [linsert $times 0 0.0]
set values [linsert $values 0 0.0]
lappend times 500e-6
lappend values 0.0

set rises [measure::crossings $times $values 0.15 1]
set falls [measure::crossings $times $values 0.15 -1]
check crossings_count {[llength $rises] == 5 && [llength $falls] == 5} "$rises / $falls"
check crossings_rise_time {near([lindex $rises 1], 110.005e-6, 1e-6)} [lindex $rises 1]
check crossings_fall_time {near([lindex $falls 0], 40.005e-6, 1e-6)} [lindex $falls 0]
check width_known {near([measure::mean_width $rises $falls], 30e-6, 1e-4)} [measure::mean_width $rises $falls]
check width_not_period {!near([measure::mean_width $falls $rises], 30e-6, 0.1)} "falls paired with rises must give 70 us"
check between_window {[llength [measure::between $rises 100e-6 300e-6]] == 2} [measure::between $rises 100e-6 300e-6]
expect_error crossings_bad_direction {measure::crossings $times $values 0.15 0}

# Mean of the square wave is 0.3 * 30 / 100 over whole periods
set mean [measure::mean_over_edges $times $values [lrange $rises 0 3]]
check mean_whole_periods {near($mean, 0.09, 1e-3)} $mean
check integral_ramp {near([measure::integral {0 1 2} {0 1 2} 0.5 1.5], 1.0, 1e-9)} [measure::integral {0 1 2} {0 1 2} 0.5 1.5]
check integral_sign {[measure::integral {0 1} {-2 -2} 0 1] < 0} "negative current must integrate negative"
expect_error integral_empty {measure::integral {0 1} {1 1} 0.5 0.5}
expect_error value_outside {measure::value_at {0 1} {0 1} 2}
expect_error mean_one_edge {measure::mean_over_edges $times $values [lrange $rises 0 0]}
check peak_after_start {[measure::peak_after {0 1 2 3} {5 1 2 1} 1] == 2} "peak before start must be ignored"
check peak_both_orders {[measure::peak_after {0 1 2 3} {0 1 3 2} 0] == 3 && [measure::peak_after {0 1 2 3} {0 3 1 2} 0] == 3} ""

# Relative change keeps its sign
check change_up {near([measure::change_pct 100 103], 3.0, 1e-9)} [measure::change_pct 100 103]
check change_down {near([measure::change_pct 103 100], -2.9126, 1e-3)} [measure::change_pct 103 100]
expect_error change_zero {measure::change_pct 0 1}

# Read a table and reject garbled ones
set good [write_table $dir/good.data {time v(a) i(vdd)} {{0 0 1e-12} {1e-6 0.3 2e-12} {2e-6 0.1 3e-12}}]
set table [measure::read_table $good]
check table_columns {[measure::column $table V(A)] eq {0 0.3 0.1}} [dict keys $table]
expect_error table_missing_vector {measure::column $table v(b)}
expect_error table_missing_file {measure::read_table $dir/none.data}
set bad [write_table $dir/bad.data {time v(a)} {{0 0} {1e-6 nan} {2e-6 0.1}}]
expect_error table_garbled_value {measure::read_table $bad}
set short [write_table $dir/short.data {time v(a)} {{0 0} {1e-6} {2e-6 0.1}}]
expect_error table_short_row {measure::read_table $short}
set headless [write_table $dir/headless.data {0 0} {{1e-6 0.2} {2e-6 0.1}}]
expect_error table_no_header {measure::read_table $headless}

# Figures must be finite numbers
expect_error figure_nan {measure::figure x nan}
expect_error figure_text {measure::figure x none}
check figure_prints {[catch {measure::figure x 1.5}] == 0} ""

# Windows widen to whole load periods, or narrow at the end of the record
set edges {10 20 30 40 50 60 70 80 90 100}
check load_periods_widened {[measure::whole_load_periods $edges {5 35 65 95 125}] eq {5 35 65 95 125}} [measure::whole_load_periods $edges {5 35 65 95 125}]
check load_periods_record_end {[measure::whole_load_periods $edges {5 35 65 95}] eq {5 35 65 95}} [measure::whole_load_periods $edges {5 35 65 95}]
check load_periods_narrowed {[measure::whole_load_periods $edges {15 45 75}] eq {15 45 75}} [measure::whole_load_periods $edges {15 45 75}]
check load_periods_too_few {[measure::whole_load_periods $edges {45 75}] eq $edges} [measure::whole_load_periods $edges {45 75}]
check load_periods_none {[measure::whole_load_periods $edges {}] eq $edges} ""
check load_periods_bounded {[measure::whole_load_periods $edges {5 35 65 95 125} 0 110] eq {5 35 65 95}} [measure::whole_load_periods $edges {5 35 65 95 125} 0 110]

# Phase files: names and numbers, every asked name present
set dir [scratch_dir measure_phases]
set path [file join $dir good.phases]
set channel [open $path w]
puts $channel "settle_spikes 30\nperiods 12\n\nopen 4.5e-4\nclose 6.3E-04"
close $channel
set phases [measure::read_phases $path {settle_spikes periods open close}]
check phases_read {[dict get $phases periods] == 12 && near([dict get $phases close], 6.3e-4, 1e-9)} $phases
expect_error phases_name_missing {measure::read_phases $path {settle_spikes step}}
expect_error phases_file_missing {measure::read_phases [file join $dir none.phases] {open}}
set channel [open [file join $dir garbled.phases] w]
puts $channel "settle_spikes 30\nopen soon"
close $channel
expect_error phases_garbled {measure::read_phases [file join $dir garbled.phases] {settle_spikes}}
