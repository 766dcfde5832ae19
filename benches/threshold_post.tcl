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

proc flag {text what} {
    set value [number $text $what]
    if {$value != 0 && $value != 1} {
        fail "$what is not 0 or 1: '$text'"
    }
    return [expr {int($value)}]
}

# Store one single-valued line, once
proc single {fields count name} {
    upvar 1 record record
    if {[llength $fields] != $count + 1} {
        fail "bad $name line: [join $fields]"
    }
    if {[info exists record($name)]} {
        fail "$name appears twice"
    }
    set values {}
    foreach text [lrange $fields 1 end] {
        lappend values [number $text $name]
    }
    set record($name) $values
}

# Find the record
if {[llength $argv] > 0} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) threshold.txt]
} else {
    set path threshold.txt
}
if {![file readable $path]} {
    fail "no record at $path"
}
set channel [open $path]
set lines [split [read $channel] "\n"]
close $channel

# Parse it
set complete 0
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} continue
    if {$complete} { fail "text after the end line: $line" }
    set key [lindex $fields 0]
    switch -- $key {
        trip - cmem - off_leak - vk_offset {
            single $fields 1 $key
        }
        trial {
            single $fields 2 trial
        }
        copy {
            if {[llength $fields] != 10} { fail "bad copy line: $line" }
            set code [lindex $fields 1]
            if {![string is integer -strict $code] || $code < 0 || $code > 7} {
                fail "bad code in: $line"
            }
            if {[info exists threshold($code)]} { fail "code $code appears twice" }
            set threshold($code) [number [lindex $fields 2] "threshold of code $code"]
            set level($code) [number [lindex $fields 3] "held level of code $code"]
            set slot 4
            foreach side {low high} {
                set target($code,$side) [number [lindex $fields $slot] "$side target of code $code"]
                set delivered($code,$side) [number [lindex $fields [expr {$slot+1}]] "$side input of code $code"]
                set fired($code,$side) [flag [lindex $fields [expr {$slot+2}]] "$side fired flag of code $code"]
                incr slot 3
            }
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
foreach name {trip cmem trial off_leak vk_offset} {
    if {![info exists record($name)]} { fail "no $name line" }
}
lassign $record(trial) trial tau
set trip [lindex $record(trip) 0]
set cmem [lindex $record(cmem) 0]

# Check the copies
for {set code 0} {$code < 8} {incr code} {
    if {![info exists threshold($code)]} { fail "code $code missing" }
    if {$threshold($code) <= 0} {
        fail "code $code has no positive held current below its trip ([expr {$threshold($code)*1e12}] pA)"
    }
    foreach side {low high} scale {0.95 1.05} {
        if {abs($target($code,$side)/$threshold($code) - $scale) > 1e-3} {
            fail "$side trial of code $code is not at $scale of its threshold"
        }
    }
}
if {$trip <= 0 || $cmem <= 0 || $tau <= 0} {
    fail "trip, membrane capacitance and time constant must be positive"
}
if {$trial < 5*$tau*(1 - 1e-3)} {
    fail "trial of [expr {$trial*1e3}] ms is shorter than five time constants of code 0"
}

# Figures
set monotonic 1
for {set code 1} {$code < 8} {incr code} {
    if {$threshold($code) <= $threshold([expr {$code-1}])} { set monotonic 0 }
}
set bracket 1
set inputError 0.0
for {set code 0} {$code < 8} {incr code} {
    if {$fired($code,low) || !$fired($code,high)} { set bracket 0 }
    foreach side {low high} {
        set error [expr {100.0*($delivered($code,$side)/$target($code,$side) - 1.0)}]
        if {abs($error) > abs($inputError)} { set inputError $error }
    }
}

puts "monotonic = $monotonic"
puts [format "ratio = %.3f" [expr {$threshold(7)/$threshold(0)}]]
for {set code 0} {$code < 8} {incr code} {
    puts [format "itr%d = %.2f" $code [expr {$threshold($code)*1e12}]]
}
puts "bracket_ok = $bracket"
puts [format "input_error_pct = %.2f" $inputError]
puts [format "off_leak_pa = %.3f" [expr {[lindex $record(off_leak) 0]*1e12}]]
puts [format "vk_offset_mv = %.2f" [expr {[lindex $record(vk_offset) 0]*1e3}]]
puts [format "trip_mv = %.1f" [expr {$trip*1e3}]]
puts [format "cmem_ff = %.2f" [expr {$cmem*1e15}]]
puts [format "tau_us = %.2f" [expr {$tau*1e6}]]
puts [format "trial_ms = %.3f" [expr {$trial*1e3}]]
