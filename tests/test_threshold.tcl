#!/usr/bin/env tclsh
# Threshold search and figures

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
set good {monotonic 1 ratio 8.000 itr0 40.00 itr3 159.99 itr7 319.98 bracket_ok 1 off_leak_pa 2.500 input_error_pct -5.00}
known_case good threshold_good.txt $good
known_case worst_error_swapped threshold_error_swapped.txt {input_error_pct -5.00}
known_case worst_error_positive threshold_error_positive.txt {input_error_pct 6.00}
known_case nonmonotonic threshold_nonmonotonic.txt {monotonic 0 itr4 150.00}
known_case low_trial_fired threshold_low_fired.txt {bracket_ok 0}
known_case high_trial_silent threshold_high_silent.txt {bracket_ok 0}
known_case middle_code_bracket_ignored threshold_middle_bracket.txt {bracket_ok 1}

puts "post script on bad records"
failing_case missing_file threshold_absent.txt
failing_case garbled_number threshold_garbled.txt
failing_case missing_copy threshold_missing_copy.txt
failing_case no_end_line threshold_no_end.txt
failing_case duplicate_copy threshold_duplicate.txt
failing_case never_fired threshold_never_fired.txt
failing_case always_fired threshold_always_fired.txt

puts "search on ideal integrate-and-fire copies (ngspice)"
set known {37 61 95 140 178 222 263 301}
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_threshold_[pid]]
file mkdir $work
set channel [open [file join $project_root benches threshold.sp]]
set bench [read $channel]
close $channel
if {![regexp {(?s)\n(\.control\n.*\.endc\n)} $bench -> control]} {
    failed synthetic_search "no control block in the threshold bench"
} else {
    set channel [open [file join $cases threshold_if.cir]]
    set circuit [read $channel]
    close $channel
    set channel [open [file join $work deck.sp] w]
    puts $channel "$circuit\n$control.end"
    close $channel
    set code [catch {exec sh -c "cd '$work' && ngspice -b deck.sp > deck.log 2>&1"} message]
    if {$code != 0 || ![file exists [file join $work threshold.txt]]} {
        failed synthetic_search "ngspice did not write a record ($message), see $work/deck.log"
    } else {
        lassign [run_post $::post [file join $work threshold.txt]] code figures output
        if {$code != 0} {
            failed synthetic_search "post failed: $output"
        } else {
            set good 1
            for {set index 0} {$index < 8} {incr index} {
                set expected [lindex $known $index]
                if {![expect_figure synthetic_itr$index $figures itr$index $expected [expr {0.025*$expected}]]} {
                    set good 0
                }
            }
            if {![expect_figure synthetic_ratio $figures ratio [expr {301.0/37.0}] 0.3]} { set good 0 }
            if {![expect_figure synthetic_monotonic $figures monotonic 1 0]} { set good 0 }
            if {![expect_figure synthetic_bracket $figures bracket_ok 1 0]} { set good 0 }
            if {![expect_figure synthetic_off_leak $figures off_leak_pa 1.5 0.05]} { set good 0 }
            if {![expect_figure synthetic_input $figures input_error_pct 0 1.0]} { set good 0 }
            if {$good} { pass synthetic_search }
        }
    }
}
file delete -force $work

puts "$failures failed"
exit [expr {$failures > 0}]
