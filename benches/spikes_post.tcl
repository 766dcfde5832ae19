# Spikes bench figures

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] counter_read.tcl]
source [file join [file dirname [info script]] spikes.tcl]

measure::run {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) spikes.data]]
    set phases [measure::read_phases [file join $env(SIGNOFF_DIR) spikes.phases] {settle_spikes periods open close}]
    set time [measure::column $table time]
    set vddn [lindex [measure::column $table v(vddn)] end]
    set vddl [lindex [measure::column $table v(vddl)] end]

    # Take the counting window and the count from the bench sequence's record
    set record [counter_read::record [file join $env(SIGNOFF_DIR) counter_bench.txt]]
    set open [dict get $record window_open]
    set close [dict get $record window_close]
    set count [dict get $record count]
    if {$open < [dict get $phases open] || [dict get $record end] > [lindex $time end]} {
        error "the counting window of the record does not lie between the settle and the end of this run"
    }

    # Count spikes at the axon's VDDN output in the counting window
    set spike [measure::column $table v(xdut.spike)]
    set rises [measure::crossings $time $spike [expr {$vddn / 2}] 1]
    set falls [measure::crossings $time $spike [expr {$vddn / 2}] -1]
    set spikes [llength [measure::between $rises $open $close]]
    measure::figure spikes $spikes

    measure::figure count $count
    measure::figure count_error [expr {abs($count - $spikes)}]

    # Take the settled window of whole periods that the deck counted
    set edges [spikes::window_edges $rises $phases]
    set start [lindex $edges 0]
    set stop [lindex $edges end]
    set periods [expr {[llength $edges] - 1}]
    measure::figure window_periods $periods
    measure::figure rate_khz [expr {$periods / ($stop - $start) / 1e3}]
    measure::figure width_us [expr {[measure::mean_width [lrange $edges 0 end-1] $falls] * 1e6}]
    set input [measure::column $table i(vmeter_in)]
    measure::figure iin_na [expr {[measure::mean $time $input $start $stop] * 1e9}]

    # Count the next-stage soma's spikes driven by dendrite A in the same window
    set next [measure::column $table v(next_a)]
    set next_all [measure::crossings $time $next [expr {$vddn / 2}] 1]
    set next_rises [measure::between $next_all $start $stop]
    measure::figure next_spikes [llength $next_rises]
    if {[llength $next_rises] > 0} {
        measure::figure next_first_us [expr {([lindex $next_rises 0] - $start) * 1e6}]
    } else {
        puts "note: the next-stage soma did not fire, so next_first_us is not computed"
    }

    # Split the VDDN energy of whole periods into static and dynamic parts
    set supply [lmap value [measure::column $table i(vvddn)] {expr {-$value}}]
    dict for {name value} [spikes::energy $time $supply $edges $vddn] {
        measure::figure $name $value
    }

    # Take the VDDL energy of the same whole periods, the level shifter and its buffer
    set logic [lmap value [measure::column $table i(vvddl)] {expr {-$value}}]
    measure::figure energy_vddl_fj [dict get [spikes::energy $time $logic $edges $vddl] energy_fj]

    # Check that dendrite A has settled: halves of whole load periods agree within 2%
    set dendrite [measure::column $table i(vmeter_a)]
    set window [measure::whole_load_periods $edges $next_all $start $stop]
    measure::figure dendrite_a_pa [expr {[measure::mean_over_edges $time $dendrite $window] * 1e12}]
    set settle [measure::halves_pct $time $dendrite $window]
    measure::figure settle_pct $settle
    if {abs($settle) > 2} {
        error "dendrite A has not settled: its halves differ by [format %.2f $settle]%"
    }
}
