#!/usr/bin/env tclsh
# Known-answer test runner

set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists [file join $here known_misses]]} {
    set channel [open [file join $here known_misses]]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line ne "" && ![string match "#*" $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

set passed 0
set failed 0
set missed 0
set scripts [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {[llength $argv] > 0} {
    set scripts [lmap name $argv {file join $here $name}]
}
if {[llength $scripts] == 0} {
    puts "no test scripts in $here"
    exit 1
}

foreach script $scripts {
    set name [file rootname [file tail $script]]
    puts "== $name"
    set status [catch {exec tclsh $script 2>@1} output]
    set cases 0
    foreach line [split $output "\n"] {
        if {[regexp {^PASS (\S+)} $line -> case]} {
            incr passed
            incr cases
            puts "  $line"
        } elseif {[regexp {^FAIL (\S+?):?( |$)} $line -> case]} {
            incr cases
            if {"$name/$case" in $misses} {
                incr missed
                puts "  MISS [string range $line 5 end] (listed in tests/known_misses)"
            } else {
                incr failed
                puts "  $line"
            }
        } elseif {[string trim $line] ne ""} {
            puts "  | $line"
        }
    }
    if {$status != 0} {
        incr failed
        puts "  FAIL $name: the script stopped with an error"
    } elseif {$cases == 0} {
        incr failed
        puts "  FAIL $name: the script reported no case"
    }
}

if {$missed > 0} {
    puts "$missed listed misses (tests/known_misses)"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
