# Counter demo: count shifted out on sdo against the pulses at the level shifter input

source [file join [file dirname [info script]] counter_read.tcl]

set path [file join $::env(SIGNOFF_DIR) counter_demo.data]
set table [measure::read_table $path]
set times [measure::column $table time]
set vddl [tcl::mathfunc::max {*}[measure::column $table v(vddl)]]
set vddn [tcl::mathfunc::max {*}[measure::column $table v(vddn)]]

# Take the window from the win line itself
set win [measure::column $table v(win)]
set opens [measure::crossings $times $win [expr {0.5 * $vddl}] 1]
set closes [measure::crossings $times $win [expr {0.5 * $vddl}] -1]
if {[llength $opens] != 1 || [llength $closes] != 1} {
    puts stderr "counter demo: expected one window, found [llength $opens] openings and [llength $closes] closings"
    exit 1
}

set spike [measure::column $table v(spike)]
set pulses [counter_read::pulses $times $spike [expr {0.5 * $vddn}] [lindex $opens 0] [lindex $closes 0]]
set count [counter_read::count $times [measure::column $table v(clk)] \
    [measure::column $table v(shift)] [measure::column $table v(sdo)] $vddl]

puts "pulses = $pulses"
puts "count = $count"
puts "count_error = [expr {abs($count - $pulses)}]"
