#!/usr/bin/env tclsh
# Spike count after the supply ramp

source [file join [file dirname [info script]] testlib.tcl]
set post [file join $project_root benches soma_ramp_post.tcl]
set cases [file join $project_root tests cases]
set failures 0

proc known_case {name file expected} {
    global cases failures
    lassign [run_post $::post [file join $cases $file]] code figures output
    if {$code != 0} {
        incr failures
        puts "FAIL $name: post failed: $output"
        return
    }
    dict for {figure value} $expected {
        if {![dict exists $figures $figure] || abs([dict get $figures $figure] - $value) > 0.051} {
            incr failures
            puts "FAIL $name: $figure = [expr {[dict exists $figures $figure] ? [dict get $figures $figure] : {missing}}], expected $value"
            return
        }
    }
    puts "PASS $name"
}

proc failing_case {name file} {
    global cases failures
    lassign [run_post $::post [file join $cases $file]] code figures output
    if {$code == 0 || [dict size $figures] > 0} {
        incr failures
        puts "FAIL $name: post accepted a bad waveform"
    } else {
        puts "PASS $name"
    }
}

puts "spike count on written waveforms"
known_case three_in_window soma_ramp_three.txt {ramp_spikes 3 ramp_rate_khz 6.00 ramp_high_pct 1.8}
known_case latched_high soma_ramp_latched.txt {ramp_spikes 0 ramp_rate_khz 0 ramp_high_pct 100.0}
known_case rise_before_window soma_ramp_straddle.txt {ramp_spikes 1 ramp_high_pct 1.0}
known_case falling_edge_not_counted soma_ramp_falling_first.txt {ramp_spikes 1 ramp_high_pct 60.0}

puts "spike count on bad waveforms"
failing_case missing_file soma_ramp_absent.txt
failing_case garbled_row soma_ramp_garbled.txt
failing_case window_not_covered soma_ramp_short.txt

puts "$failures failed"
exit [expr {$failures > 0}]
