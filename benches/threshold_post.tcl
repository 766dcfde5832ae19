#!/usr/bin/env tclsh
# Threshold figures

proc fail {message} {
    puts stderr "threshold_post: $message"
    exit 1
}

proc number {text what} {
    if {![string is double -strict $text]} {
        fail "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# Find the search record
if {[llength $argv] > 0} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) threshold.txt]
} else {
    set path threshold.txt
}
if {![file readable $path]} {
    fail "no search record at $path"
}
set channel [open $path]
set lines [split [read $channel] "\n"]
close $channel

# Parse it
set complete 0
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} continue
    switch -- [lindex $fields 0] {
        range {
            if {[llength $fields] != 3} { fail "bad range line: $line" }
            set rangeLow [number [lindex $fields 1] "range low"]
            set rangeHigh [number [lindex $fields 2] "range high"]
        }
        copy {
            if {[llength $fields] != 8} { fail "bad copy line: $line" }
            set code [lindex $fields 1]
            if {![string is integer -strict $code] || $code < 0 || $code > 7} {
                fail "bad code in: $line"
            }
            if {[info exists low($code)]} { fail "code $code appears twice" }
            set low($code) [number [lindex $fields 2] "low bound of code $code"]
            set high($code) [number [lindex $fields 3] "high bound of code $code"]
            set applied($code) [number [lindex $fields 4] "applied input of code $code"]
            set measured($code) [number [lindex $fields 5] "measured input of code $code"]
            set belowFired($code) [number [lindex $fields 6] "0.95 trial of code $code"]
            set aboveFired($code) [number [lindex $fields 7] "1.05 trial of code $code"]
            foreach flag [list $belowFired($code) $aboveFired($code)] {
                if {$flag != 0 && $flag != 1} { fail "fired flag of code $code is not 0 or 1" }
            }
        }
        off_leak {
            if {[llength $fields] != 2} { fail "bad off_leak line: $line" }
            set offLeak [number [lindex $fields 1] "off_leak"]
        }
        end {
            set complete 1
        }
        default {
            fail "unknown line: $line"
        }
    }
}
if {!$complete} { fail "record ends early" }
if {![info exists rangeLow]} { fail "no range line" }
if {![info exists offLeak]} { fail "no off_leak line" }

# Check that every search closed inside its range
for {set code 0} {$code < 8} {incr code} {
    if {![info exists low($code)]} { fail "code $code missing" }
    if {$low($code) <= 0 || $high($code) <= $low($code)} {
        fail "code $code has no bracket ($low($code), $high($code))"
    }
    if {$high($code) >= $rangeHigh} { fail "code $code never fired up to [expr {$rangeHigh*1e12}] pA" }
    if {$low($code) <= $rangeLow} { fail "code $code fired at every trial down to [expr {$rangeLow*1e12}] pA" }
    if {$applied($code) <= 0} { fail "code $code has no applied input" }
    set threshold($code) [expr {sqrt($low($code)*$high($code))*1e12}]
}

# Figures
set monotonic 1
for {set code 1} {$code < 8} {incr code} {
    if {$threshold($code) <= $threshold([expr {$code-1}])} { set monotonic 0 }
}
set bracket [expr {!$belowFired(0) && $aboveFired(0) && !$belowFired(7) && $aboveFired(7)}]
set inputError 0.0
for {set code 0} {$code < 8} {incr code} {
    set error [expr {100.0*($measured($code)/$applied($code) - 1.0)}]
    if {abs($error) > abs($inputError)} { set inputError $error }
}

puts "monotonic = $monotonic"
puts [format "ratio = %.3f" [expr {$threshold(7)/$threshold(0)}]]
for {set code 0} {$code < 8} {incr code} {
    puts [format "itr%d = %.2f" $code $threshold($code)]
}
puts "bracket_ok = $bracket"
puts [format "off_leak_pa = %.3f" [expr {$offLeak*1e12}]]
puts [format "input_error_pct = %.2f" $inputError]
