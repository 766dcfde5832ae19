#!/usr/bin/env tclsh
# Known-answer tests of the spike counter readout

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches counter_read.tcl]
set cases [file join $here cases]
set failures 0
set total_cases 0

proc report {name ok {why ""}} {
    incr ::total_cases
    if {$ok} {
        puts "PASS $name"
    } else {
        puts "FAIL $name: $why"
        incr ::failures
    }
}

# Read a case file and return the count, or the error message
proc read_case {file} {
    set table [measure::read_table [file join $::cases $file]]
    set times [measure::column $table time]
    set supply [lindex [measure::column $table v(vddl)] 0]
    return [counter_read::count $times [measure::column $table v(clk)] \
        [measure::column $table v(shift)] [measure::column $table v(sdo)] $supply]
}

# Expect a count
proc expect_count {name file expected} {
    if {[catch {read_case $file} result]} {
        report $name 0 "raised: $result"
    } elseif {$result != $expected} {
        report $name 0 "read $result, expected $expected"
    } else {
        report $name 1
    }
}

# Expect a failure
proc expect_error {name script} {
    if {[catch {uplevel 1 $script} result]} {
        report $name 1
    } else {
        report $name 0 "returned $result instead of failing"
    }
}

puts "counter readout tests"

# Known patterns, MSB first: 2872 reads 461 reversed and 1648 one bit late
expect_count msb_first_2872 counter_2872.data 2872
expect_count lsb_only counter_1.data 1
expect_count all_ones counter_4095.data 4095

# Missing, short or garbled input
expect_error missing_file {read_case counter_absent.data}
expect_error missing_sdo_column {read_case counter_no_sdo.data}
expect_error field_not_a_number {read_case counter_bad_field.data}
expect_error field_nan {measure::read_table [file join $cases counter_nan.data]}
expect_error eleven_shift_edges {read_case counter_short_shift.data}
expect_error sdo_between_levels {read_case counter_garbled.data}
expect_error unequal_vectors {counter_read::count {0 1 2} {0 1.2 0} {0 0} {0 0 0} 1.2}
expect_error empty_vectors {counter_read::count {} {} {} {} 1.2}

# Pulses: five full pulses, a runt below the level and edges outside the span
set table [measure::read_table [file join $cases pulses_five.data]]
set times [measure::column $table time]
set spike [measure::column $table v(spike)]
set seen [counter_read::pulses $times $spike 0.15 0 20e-6]
report pulses_five [expr {$seen == 5}] "counted $seen, expected 5"
set seen [counter_read::pulses $times $spike 0.15 2e-6 8e-6]
report pulses_in_span [expr {$seen == 3}] "counted $seen, expected 3"
expect_error pulses_empty {counter_read::pulses {} {} 0.15 0 1}

puts "[expr {$total_cases - $failures}] passed, $failures failed"
exit [expr {$failures > 0}]
