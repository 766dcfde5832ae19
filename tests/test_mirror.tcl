#!/usr/bin/env tclsh
# Known-answer tests of the mirror post script

set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root benches mirror_post.tcl]
set cases [file join $root tests cases]
source $post

set failures 0

proc report {name ok why} {
    global failures
    if {$ok} {
        puts "PASS $name"
    } else {
        puts "FAIL $name: $why"
        incr failures
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Check each expected figure of one case file.
proc check_figures {name expected} {
    global cases
    if {[catch {
        set data [mirror_read [file join $cases $name mirror_codes.txt]]
        set figures [mirror_figures [dict get $data code_a]]
    } message]} {
        report $name 0 "could not compute: $message"
        return
    }
    set bad {}
    dict for {figure value} $expected {
        set got [dict get $figures $figure]
        if {![near $got $value [expr {1e-3 * max(1.0, abs($value))}]]} {
            lappend bad "$figure $got, expected $value"
        }
    }
    report $name [expr {[llength $bad] == 0}] [join $bad "; "]
}

# Expect the read or the computation to refuse a case.
proc check_refused {name} {
    global cases
    set refused [catch {
        set data [mirror_read [file join $cases $name mirror_codes.txt]]
        mirror_figures [dict get $data code_a]
        mirror_test_i [lindex [dict get $data test_i_meter] 0]
    } message]
    report $name $refused "accepted a bad input"
}

# Run the post script as the bench does and check its exit status.
proc check_exit {name directory expect_ok} {
    global env post
    set env(SIGNOFF_DIR) $directory
    set failed [catch {exec tclsh $post} output]
    if {$expect_ok} {
        report $name [expr {!$failed && [string match "*code4_na = *" $output]}] "exit or output wrong: $output"
    } else {
        report $name [expr {$failed && ![string match "*code4_na*" $output]}] "printed figures or exited 0: $output"
    }
}

puts "mirror: linearity figures"
check_figures mirror_linear {code4_na 0.502 inl_lsb 0 dnl_lsb 0 leak_pct 1.574803 lsb_pa 125}
check_figures mirror_bow {code4_na 0.502 inl_lsb 0.25 dnl_lsb 0.25 lsb_pa 125}
check_figures mirror_worst_late {inl_lsb 0.3 dnl_lsb 0.3}
check_figures mirror_worst_early {inl_lsb 0.3 dnl_lsb 0.3}

puts "mirror: bad inputs"
check_refused mirror_decreasing
check_refused mirror_garbled
check_refused mirror_text
check_refused mirror_short
check_refused mirror_no_test_i
check_refused mirror_empty
check_refused mirror_missing

puts "mirror: test_i sign"
report test_i_sink [near [mirror_test_i 5e-10] 0.5 1e-9] "a 0.5 nA sink must read +0.5 nA"
check_refused mirror_source

puts "mirror: post script as run by the bench"
check_exit post_linear [file join $cases mirror_linear] 1
check_exit post_garbled [file join $cases mirror_garbled] 0
check_exit post_missing [file join $cases mirror_missing] 0

puts "mirror: $failures failed"
exit [expr {$failures > 0}]
