#!/usr/bin/env tclsh
# Threshold records and deck

source [file join [file dirname [info script]] testlib.tcl]
set post [file join $project_root benches threshold_post.tcl]
set cases [file join $project_root tests cases]
set failures 0

proc pass {name} { puts "PASS $name" }
proc failed {name why} {
    global failures
    incr failures
    puts "FAIL $name: $why"
}

proc expect_figure {name figures figure expected tolerance} {
    if {![dict exists $figures $figure]} {
        failed $name "$figure not printed"
        return 0
    }
    set value [dict get $figures $figure]
    if {abs($value - $expected) > $tolerance} {
        failed $name "$figure = $value, expected $expected"
        return 0
    }
    return 1
}

# Check a record whose figures are known
proc known_case {name file expected} {
    global cases
    lassign [run_post $::post [file join $cases $file]] code figures output
    if {$code != 0} {
        failed $name "post failed: $output"
        return
    }
    set good 1
    dict for {figure value} $expected {
        if {![expect_figure $name $figures $figure $value 0.011]} { set good 0 }
    }
    if {$good} { pass $name }
}

# Check that a record makes the post script fail
proc failing_case {name file} {
    global cases
    lassign [run_post $::post [file join $cases $file]] code figures output
    if {$code == 0} {
        failed $name "post accepted a bad record and printed: [string map {\n { }} $output]"
    } elseif {[dict size $figures] > 0} {
        failed $name "post printed figures before failing"
    } else {
        pass $name
    }
}

puts "post script on written records"
set good {
    monotonic 1 ratio 8.000 itr0 40.00 itr3 160.00 itr7 320.00 bracket_ok 1
    input_error_pct -5.00 off_leak_pa 2.500 vk_offset_mv 2.10 trip_mv 150.0
    cmem_ff 28.00 tau_us 105.00 trial_ms 2.100
}
known_case good threshold_good.txt $good
known_case worst_error_swapped threshold_error_swapped.txt {input_error_pct -5.00}
known_case worst_error_positive threshold_error_positive.txt {input_error_pct 6.00}
known_case nonmonotonic threshold_nonmonotonic.txt {monotonic 0 itr4 150.00 ratio 8.000}
known_case low_trial_fired threshold_low_fired.txt {bracket_ok 0}
known_case high_trial_silent threshold_high_silent.txt {bracket_ok 0}

puts "post script on bad records"
failing_case missing_file threshold_absent.txt
failing_case garbled_number threshold_garbled.txt
failing_case missing_copy threshold_missing_copy.txt
failing_case no_end_line threshold_no_end.txt
failing_case duplicate_copy threshold_duplicate.txt
failing_case short_copy_line threshold_short_line.txt
failing_case no_trip_line threshold_no_trip.txt
failing_case fired_flag_not_binary threshold_bad_flag.txt
failing_case negative_threshold threshold_negative.txt
failing_case trial_off_target threshold_off_target.txt
failing_case trial_too_short threshold_short_trial.txt
failing_case old_search_record threshold_old_search.txt

puts "deck on ideal integrate-and-fire cells (ngspice)"
set known {40 65 100 125 180 205 240 265}
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_threshold_[pid]]
file mkdir $work

# Swap the deck's cell includes for the ideal cells
set channel [open [file join $project_root benches threshold.sp]]
set bench [split [read $channel] "\n"]
close $channel
set channel [open [file join $cases threshold_if.cir]]
set cells [read $channel]
close $channel
set deck [list [lindex $bench 0] ".param vdd=0.3 vddl=1.2"]
lappend deck ".options reltol=1e-4 method=gear abstol=1e-15 chgtol=1e-17" $cells
set includes 0
foreach line [lrange $bench 1 end] {
    if {[string match ".include *" $line]} {
        incr includes
    } else {
        lappend deck $line
    }
}
if {$includes != 3} {
    failed ideal_deck "expected three includes in the threshold bench, found $includes"
} else {
    set channel [open [file join $work deck.sp] w]
    puts $channel [join $deck "\n"]
    close $channel
    puts "running ngspice in $work"
    set code [catch {exec sh -c "cd '$work' && ngspice -b deck.sp > deck.log 2>&1"} message]
    if {$code != 0 || ![file exists [file join $work threshold.txt]]} {
        failed ideal_deck "ngspice did not write a record ($message), see $work/deck.log"
    } else {
        lassign [run_post $::post [file join $work threshold.txt]] code figures output
        if {$code != 0} {
            failed ideal_deck "post failed: $output"
        } else {
            set good 1
            for {set index 0} {$index < 8} {incr index} {
                set expected [lindex $known $index]
                if {![expect_figure ideal_itr$index $figures itr$index $expected [expr {0.005*$expected}]]} {
                    set good 0
                }
            }
            set checks {
                ratio 6.625 0.04
                monotonic 1 0
                bracket_ok 1 0
                input_error_pct 0 1.0
                off_leak_pa 1.5 0.02
                vk_offset_mv 2.0 0.05
                trip_mv 150.0 1.0
                cmem_ff 20.0 0.6
            }
            foreach {figure expected tolerance} $checks {
                if {![expect_figure ideal_$figure $figures $figure $expected $tolerance]} { set good 0 }
            }
            if {$good} { pass ideal_deck }
        }
    }
}
file delete -force $work

puts "$failures failed"
exit [expr {$failures > 0}]
