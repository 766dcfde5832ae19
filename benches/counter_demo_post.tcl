# Counter demo: count shifted out on sdo against the pulses at the level shifter input

source [file join [file dirname [info script]] counter_read.tcl]

set path [file join $::env(SIGNOFF_DIR) counter_demo.data]
set table [counter_read::load $path]
set times [counter_read::column $table time]
set vddl [tcl::mathfunc::max {*}[counter_read::column $table v(vddl)]]
set vddn [tcl::mathfunc::max {*}[counter_read::column $table v(vddn)]]

# Take the window from the win line itself
set win [counter_read::column $table v(win)]
set opens [counter_read::crossings $times $win [expr {0.5 * $vddl}] rise]
set closes [counter_read::crossings $times $win [expr {0.5 * $vddl}] fall]
if {[llength $opens] != 1 || [llength $closes] != 1} {
    puts stderr "counter demo: expected one window, found [llength $opens] openings and [llength $closes] closings"
    exit 1
}

set spike [counter_read::column $table v(spike)]
set pulses [counter_read::pulses $times $spike [expr {0.5 * $vddn}] [lindex $opens 0] [lindex $closes 0]]
set count [counter_read::count $times [counter_read::column $table v(clk)] \
    [counter_read::column $table v(shift)] [counter_read::column $table v(sdo)] $vddl]

puts "pulses = $pulses"
puts "count = $count"
puts "count_error = [expr {abs($count - $pulses)}]"
