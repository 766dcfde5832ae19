# Level shifter bench figures on written records

source [file join [file dirname [info script]] testlib.tcl]
set post [file join $project_root benches level_shifter_post.tcl]
set dir [scratch_dir level_shifter]

# Interpolate a piecewise-linear waveform given as a flat list of times and values
proc pwl {points t} {
    set previous_t [lindex $points 0]
    set previous_v [lindex $points 1]
    if {$t <= $previous_t} {
        return $previous_v
    }
    foreach {next_t next_v} [lrange $points 2 end] {
        if {$t <= $next_t} {
            return [expr {$previous_v + ($next_v - $previous_v) * ($t - $previous_t) / ($next_t - $previous_t)}]
        }
        set previous_t $next_t
        set previous_v $next_v
    }
    return $previous_v
}

# Build the waveforms of one spike: input rise and fall times, output delay and edges, extra supply charge
# Every output edge is a straight ramp, so its 10 to 90% time is 0.8 of the ramp. A delay of
# none leaves the output low.
proc add_spike {waves rise fall delay edge fall_edge charge} {
    set ramp [expr {$edge / 0.8}]
    set fall_ramp [expr {$fall_edge / 0.8}]
    set out_mid [expr {$delay eq "none" ? $rise : $rise + 0.1e-6 + $delay}]
    set out_fall_mid [expr {max($fall + 0.15e-6, $out_mid + $ramp + 0.1e-6)}]
    dict lappend waves spike \
        $rise 0.0 [expr {$rise + 0.2e-6}] 0.3 $fall 0.3 [expr {$fall + 0.2e-6}] 0.0
    dict lappend waves spike_b \
        [expr {$rise - 0.3e-6}] 0.3 [expr {$rise - 0.1e-6}] 0.0 \
        [expr {$fall + 0.3e-6}] 0.0 [expr {$fall + 0.5e-6}] 0.3
    if {$delay ne "none"} {
        dict lappend waves line \
            [expr {$out_mid - $ramp / 2}] 0.0 [expr {$out_mid + $ramp / 2}] 1.2 \
            [expr {$out_fall_mid - $fall_ramp / 2}] 1.2 [expr {$out_fall_mid + $fall_ramp / 2}] 0.0
    }
    # Supply currents flow out of the source, so ngspice reports them negative
    set extra [expr {-$charge / 1e-6}]
    dict lappend waves supply \
        $rise -1e-10 [expr {$rise + 1e-12}] [expr {-1e-10 + $extra}] \
        [expr {$rise + 1e-6}] [expr {-1e-10 + $extra}] [expr {$rise + 1e-6 + 1e-12}] -1e-10
    return $waves
}

# Write a record from a list of spikes {rise fall delay edge fall_edge charge}
proc write_record {name spikes stop {columns {}}} {
    set waves [dict create \
        spike {0.0 0.0} spike_b {20e-6 0.0 30e-6 0.3} \
        line {0.0 0.0 4e-6 0.0 5e-6 0.06 6e-6 0.0 49e-6 0.0 50e-6 0.012 51e-6 0.0} \
        supply {0.0 -1e-10}]
    foreach spike $spikes {
        set waves [add_spike $waves {*}$spike]
    }
    dict lappend waves spike $stop 0.0
    dict lappend waves spike_b $stop 0.3
    dict lappend waves line $stop 0.0
    dict lappend waves supply $stop -1e-10

    # Sample every breakpoint of every waveform
    set times [list 0.0 9e-6 10e-6 20e-6 29e-6 30e-6 $stop]
    dict for {wave points} $waves {
        foreach {t v} $points {
            lappend times $t
        }
    }
    set times [lsort -real -unique $times]

    set names {time v(spike) v(spike_b) v(spike_l) i(vvddl) i(vmeter_in) v(vddn) v(vddl)}
    if {$columns ne {}} {
        set names $columns
    }
    set rows {}
    foreach t $times {
        set values [dict create time $t \
            v(spike) [pwl [dict get $waves spike] $t] \
            v(spike_b) [pwl [dict get $waves spike_b] $t] \
            v(spike_l) [pwl [dict get $waves line] $t] \
            i(vvddl) [pwl [dict get $waves supply] $t] \
            i(vmeter_in) 0.9e-9 \
            v(vddn) [pwl {20e-6 0.0 30e-6 0.3} $t] \
            v(vddl) [pwl {0.0 0.0 10e-6 1.2} $t]]
        lappend rows [lmap column $names {dict get $values $column}]
    }
    set folder [file join $::dir $name]
    file mkdir $folder
    write_table [file join $folder level_shifter.data] $names $rows
    return $folder
}

proc expect_void {name folder} {
    lassign [run_record $folder] code figures output
    if {$code == 0 || [dict size $figures] > 0} {
        puts "FAIL $name: post gave figures for a bad record"
    } else {
        puts "PASS $name"
    }
}

# Spike parameters: rise, fall, delay, 10-90% edge, 90-10% fall, extra charge
set first {100e-6 101.5e-6 0.05e-6 0.4e-9 0.3e-9 10e-15}
set second {120e-6 121.2e-6 0.08e-6 0.2e-9 0.6e-9 15e-15}
set expected {edge_ns 0.4 fall_ns 0.6 delay_us 0.08 width_us 1.2 delay_ratio 0.0666667
    energy_fj 18.0 static_pa 100.0 startup_pct 1.0 startup_ramp_pct 5.0 spikes 2 iin_na 0.9}

puts "level shifter figures on written records"
expect_figures worst_second [write_record worst_second [list $first $second] 130e-6] $expected

# Swap the two spikes' figures, so every worst case moves to the first spike
set swapped_first {100e-6 101.2e-6 0.08e-6 0.2e-9 0.6e-9 15e-15}
set swapped_second {120e-6 121.5e-6 0.05e-6 0.4e-9 0.3e-9 10e-15}
expect_figures worst_first [write_record worst_first [list $swapped_first $swapped_second] 130e-6] $expected

# A third spike whose reset runs past the end of the record is left out
expect_figures trailing_spike [write_record trailing_spike \
    [list $first $second {128e-6 129.3e-6 0.3e-6 5e-9 5e-9 90e-15}] 130e-6] $expected

puts "level shifter figures on bad records"
expect_void one_spike [write_record one_spike [list $first] 110e-6]
expect_void no_output [write_record no_output [list $first {120e-6 121.2e-6 none 0.2e-9 0.6e-9 15e-15}] 130e-6]
expect_void late_output [write_record late_output [list {100e-6 101.5e-6 1.6e-6 0.4e-9 0.3e-9 10e-15} $second] 130e-6]
expect_void missing_column [write_record missing_column [list $first $second] 130e-6 \
    {time v(spike) v(spike_l) i(vvddl) i(vmeter_in) v(vddn) v(vddl)}]
set missing [file join $dir missing]
file mkdir $missing
expect_void missing_record $missing
set garbled [write_record garbled [list $first $second] 130e-6]
set channel [open [file join $garbled level_shifter.data] a]
puts $channel "1.3e-4 0.0 0.3 nan -1e-10 9e-10 0.3 1.2"
close $channel
expect_void garbled_record $garbled
