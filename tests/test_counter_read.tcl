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

# Records of the co-simulated bench sequence, written here line by line
proc write_record {name lines} {
    set folder [file join [file dirname $::here] build tests counter_record]
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}
proc record_lines {bits} {
    set lines {"window_open 1.000000000e-04" "window_close 3.000000000e-04"}
    set k [llength $bits]
    foreach bit $bits {
        incr k -1
        lappend lines "bit $k $bit"
    }
    lappend lines "end 3.100000000e-04"
    return $lines
}
set good [record_lines {0 0 0 0 0 0 0 1 0 1 1 1}]
if {[catch {counter_read::record [write_record good.txt $good]} record]} {
    report record_count 0 "raised: $record"
} else {
    report record_count [expr {[dict get $record count] == 23 && [dict get $record window_open] == 1e-4
        && [dict get $record window_close] == 3e-4}] $record
}
proc expect_record_error {name lines} {
    if {[catch {counter_read::record [write_record $name.txt $lines]} message]} {
        report $name 1
    } else {
        report $name 0 "no error, returned '$message'"
    }
}
expect_record_error record_x_bit [lreplace $good 5 5 "bit 8 x"]
expect_record_error record_bit_missing [lreplace $good 5 5]
expect_record_error record_bits_swapped [lreplace $good 5 6 [lindex $good 6] [lindex $good 5]]
expect_record_error record_no_close [lreplace $good 1 1]
expect_record_error record_no_end [lrange $good 0 end-1]
expect_record_error record_garbled [linsert $good 3 "bit eleven 1"]
expect_record_error record_window_reversed [lreplace $good 0 1 "window_open 3.0e-04" "window_close 1.0e-04"]
if {[catch {counter_read::record [file join [file dirname $here] build tests counter_record none.txt]}]} {
    report record_missing 1
} else {
    report record_missing 0 "no error for a missing record"
}

# Co-simulate five spikes and read them back, with one shift clock edge pausing just below
# half VDDL. A bridge that sends X there clocks the RTL twice and reads 10.
puts "co-simulated readout through d_cosim"
set root [file dirname $here]
set work [file join $root build tests counter_read]
file delete -force $work
file mkdir [file join $work sim]
set config [file join $work counter_plateau.toml]
set channel [open $config w]
puts $channel "include = \"signoff/neuron.limits.toml\"\n"
puts $channel "\[library\]\ncells = \[\"level_shifter\"\]\nschematic = \"cells/{cell}.spice\"\n"
puts $channel "\[spice\]\noptions = \"reltol=1e-4 method=gear abstol=1e-15 chgtol=1e-17\"\n"
puts $channel "\[\[bench\]\]\nname = \"counter_plateau\"\ndeck = \"tests/cases/counter_plateau.sp\""
close $channel
cd $root
if {[catch {exec signoff sim $config counter_plateau --corner tt -j 1 --out [file join $work sim] 2>@1} output]} {
    report cosim_plateau_edge 0 "signoff sim failed: [string map {\n { }} $output]"
} elseif {[catch {
    set table [measure::read_table [file join $work sim spec counter_plateau tt counter_plateau.data]]
    set times [measure::column $table time]
    set supply [lindex [measure::column $table v(vddl)] end]
    set count [counter_read::count $times [measure::column $table v(clk)] \
        [measure::column $table v(shift)] [measure::column $table v(sdo)] $supply]
    set seen [counter_read::pulses $times [measure::column $table v(spike)] [expr {0.5 * $supply}] 20.25e-6 30.25e-6]
} message]} {
    report cosim_plateau_edge 0 "raised: $message"
} else {
    report cosim_plateau_edge [expr {$count == 5 && $seen == 5}] "read $count for $seen spikes, expected 5 for 5"
}

puts "[expr {$total_cases - $failures}] passed, $failures failed"
exit [expr {$failures > 0}]
