#!/usr/bin/env tclsh
# Bench CPU from /proc

# A scan of /proc with 133 processes took 7 ms of CPU, and 13 ms when it read
# every process's environment (50 timed scans on the development machine), so
# a 1 s interval costs about 1% of one core.
set interval 1
set run_limit 15
set bench_limits {power 30}
set budget 150

proc usage {} {
    puts stderr "usage: tclsh .ci/bench_cpu.tcl watch DIR OUT"
    puts stderr "       tclsh .ci/bench_cpu.tcl table OUT TOTAL_SECONDS"
    exit 2
}

proc fail {message} {
    puts stderr "bench_cpu: error: $message"
    exit 1
}

proc read_text {path {translation auto}} {
    set channel [open $path]
    fconfigure $channel -translation $translation
    set text [read $channel]
    close $channel
    return $text
}

# Name the run of a folder as {configuration fault bench point}, or nothing
proc run_of {folder} {
    if {[regexp {^build/signoff/([^/]+)/(?:faults/([^/]+)/run/)?spec/([^/]+)/([^/]+)(?:/|$)} $folder -> \
             configuration fault bench point]} {
        return [list $configuration $fault $bench $point]
    }
    return {}
}

# Watching

# Give the folder both as written and with its links resolved
proc roots_of {dir} {
    set written [file normalize $dir]
    set here [pwd]
    cd $dir
    set resolved [pwd]
    cd $here
    return [lsort -unique [list $written $resolved]]
}

# Return a path relative to the first root whose build folder holds it
proc relative_build {path roots} {
    foreach root $roots {
        if {$path eq "$root/build" || [string match "$root/build/*" $path]} {
            return [string range $path [string length $root/] end]
        }
    }
    return ""
}

# Read parent, start time, CPU ticks and command name from a stat line
proc parse_stat {text} {
    set open [string first "(" $text]
    set close [string last ")" $text]
    if {$open < 0 || $close < $open} {
        error "no command name"
    }
    set fields [split [string range $text $close+2 end] " "]
    set ticks [expr {[lindex $fields 11] + [lindex $fields 12]}]
    return [list [lindex $fields 1] [lindex $fields 19] $ticks [string range $text $open+1 $close-1]]
}

proc parent_of {pid} {
    return [lindex [parse_stat [read_text /proc/$pid/stat]] 0]
}

proc descends {pid ancestor stats} {
    while {[dict exists $stats $pid]} {
        set pid [lindex [dict get $stats $pid] 0]
        if {$pid == $ancestor} {
            return 1
        }
    }
    return 0
}

# Find the build folder that a process works for, or nothing
proc folder_of {pid roots} {
    set cwd [file readlink /proc/$pid/cwd]
    regsub { \(deleted\)$} $cwd "" cwd
    set folder [relative_build $cwd $roots]
    if {[run_of $folder] ne {}} {
        return $folder
    }

    # Command benches and post scripts start in the project root, or in a copy
    # of it under /var/tmp for a fault, and find their run folder in
    # SIGNOFF_DIR, so read that one variable.
    foreach entry [split [read_text /proc/$pid/environ binary] "\0"] {
        if {[string match SIGNOFF_DIR=* $entry]} {
            set named [file normalize [file join $cwd [string range $entry 12 end]]]
            set named [relative_build $named $roots]
            if {$named ne ""} {
                return $named
            }
            break
        }
    }
    return $folder
}

proc own_seconds {ticks} {
    return [expr {double([lindex [parse_stat [read_text /proc/self/stat]] 2]) / $ticks}]
}

proc write_out {out roots ticks seen {ending ""}} {
    set channel [open $out.new w]
    puts $channel "# bench_cpu watch of [lindex $roots end]"
    puts $channel "# interval $::interval"
    puts $channel "# ticks $ticks"
    puts $channel "# pid start seconds command folder"
    dict for {key record} $seen {
        lassign $key pid start
        lassign $record cpu name folder
        puts $channel [list $pid $start [format %.2f [expr {double($cpu) / $ticks}]] $name $folder]
    }
    if {$ending ne ""} {
        puts $channel "# stopped $ending"
    }
    close $channel
    file rename -force $out.new $out
}

# Read every process once, skipping those that end while being read
proc scan {} {
    set stats [dict create]
    foreach path [glob -nocomplain -directory /proc -types d {[0-9]*}] {
        if {![catch {parse_stat [read_text $path/stat]} stat]} {
            dict set stats [file tail $path] $stat
        }
    }
    return $stats
}

# Keep the largest CPU of each process of this run under build, also after it
# is orphaned
proc record {seenName stats self parent roots} {
    upvar 1 $seenName seen
    dict for {pid stat} $stats {
        lassign $stat ppid start cpu name
        set key [list $pid $start]
        set known [dict exists $seen $key]
        if {$pid == $self || (!$known && ![descends $pid $parent $stats])} {
            continue
        }
        if {[catch {folder_of $pid $roots} folder] || $folder eq ""} {
            # An exiting process has lost its cwd but still shows its CPU
            if {!$known} {
                continue
            }
            set folder [lindex [dict get $seen $key] 2]
        }
        if {$known} {
            set cpu [expr {max($cpu, [lindex [dict get $seen $key] 0])}]
        }
        dict set seen $key [list $cpu $name $folder]
    }
}

proc watch {dir out} {
    set roots [roots_of $dir]
    if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks]} {
        set ticks 100
    }
    set self [pid]
    set parent [parent_of $self]
    set stop $out.stop
    file delete $stop $out
    file mkdir [file dirname $out]
    set seen [dict create]
    set scans 0
    set complaints 0
    puts "bench_cpu: watching the processes under [lindex $roots end]/build every $::interval s, into $out"
    flush stdout

    while 1 {
        if {[catch {record seen [scan] $self $parent $roots} message] && [incr complaints] <= 3} {
            puts stderr "bench_cpu: warning: a scan failed: $message"
        }
        incr scans

        # Stop on the stop file, or when the parent is gone
        set ending ""
        if {[file exists $stop]} {
            set ending "by its stop file"
        } elseif {[catch {parent_of $self} now] || $now != $parent} {
            set ending "because its parent exited"
        }
        if {$ending ne ""} {
            break
        }
        after [expr {$::interval * 1000}]
    }

    # Write once at the end, because signoff copies the build folder for each fault
    write_out $out $roots $ticks $seen $ending
    file delete $stop
    puts "bench_cpu: stopped $ending after $scans scans and [format %.2f [own_seconds $ticks]] s of own CPU,\
        [dict size $seen] processes in $out"
}

# Table

# Read a watch file into {interval processes}, failing on any line it cannot read
proc read_out {path} {
    if {![file isfile $path]} {
        error "no watch file $path"
    }
    set interval ""
    set stopped 0
    set processes [dict create]
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            regexp {^# interval (\S+)$} $line -> interval
            if {[string match "# stopped *" $line]} {
                set stopped 1
            }
            continue
        }
        if {[catch {llength $line} count] || $count != 5} {
            error "$path line $number is not a process: $line"
        }
        lassign $line pid start cpu name folder
        if {![string is digit -strict $pid] || ![string is digit -strict $start]
            || ![string is double -strict $cpu] || $cpu < 0
            || ![string match build/* $folder]} {
            error "$path line $number is not a process: $line"
        }

        # Keep the largest value of each process
        set key [list $pid $start]
        if {![dict exists $processes $key] || $cpu > [lindex [dict get $processes $key] 0]} {
            dict set processes $key [list $cpu $name $folder]
        }
    }
    if {![string is double -strict $interval] || $interval <= 0} {
        error "$path gives no sampling interval"
    }
    if {!$stopped} {
        error "$path has no stop line, so its watcher is still running or failed"
    }
    return [list $interval $processes]
}

proc minutes {seconds} {
    return [format %.3f [expr {$seconds / 60.0}]]
}

proc table {out total} {
    if {![string is double -strict $total] || $total < 0} {
        fail "the CPU of make test is not a number of seconds: '$total'"
    }
    if {[catch {read_out $out} read]} {
        fail $read
    }
    lassign $read interval processes

    # Sum the processes of each run folder
    set runs [dict create]
    set sum 0.0
    dict for {key record} $processes {
        lassign $record cpu name folder
        set run [run_of $folder]
        if {$run eq {}} {
            continue
        }
        if {![dict exists $runs $run]} {
            dict set runs $run 0.0
        }
        dict set runs $run [expr {[dict get $runs $run] + $cpu}]
        set sum [expr {$sum + $cpu}]
    }
    if {[dict size $runs] == 0} {
        fail "$out holds no process of a run folder under build/signoff"
    }
    if {$sum > $total + 1e-6} {
        fail "the runs add up to [format %.2f $sum] s, more than the [format %.2f $total] s of make test"
    }

    # Sort by configuration, fault (none first), bench and point
    set order [dict keys $runs]
    foreach index {3 2 1 0} {
        set order [lsort -dictionary -index $index $order]
    }

    set lines {}
    lappend lines "CPU time (user plus system) of each run of make test, read from /proc every $interval s.\
        A process loses the CPU it spent after its last reading (at most $interval s), and a process\
        that lived less than $interval s can be missed. Both count in the rest."
    lappend lines ""
    lappend lines "| Configuration | Bench | Corner or sample | Fault | CPU-minutes |"
    lappend lines "|---|---|---|---|---|"
    set over {}
    foreach run $order {
        lassign $run configuration fault bench point
        set cpu [dict get $runs $run]
        lappend lines "| $configuration | $bench | $point | $fault | [minutes $cpu] |"

        # Note each run over its limit
        set limit $::run_limit
        if {[dict exists $::bench_limits $bench]} {
            set limit [dict get $::bench_limits $bench]
        }
        if {$cpu > $limit * 60.0} {
            set named "$bench at $point"
            if {$fault ne ""} {
                append named " with fault $fault"
            }
            lappend over "$named ([minutes $cpu] of $limit)"
        }
    }
    lappend lines "| All runs | | | | [minutes $sum] |"
    lappend lines "| Rest: known-answer tests, builds, signoff, short processes | | | | [minutes [expr {$total - $sum}]] |"
    lappend lines "| make test | | | | [minutes $total] |"
    lappend lines ""

    set limits "$::run_limit CPU-minutes a run"
    dict for {bench limit} $::bench_limits {
        append limits ", $limit for $bench"
    }
    if {[llength $over] == 0} {
        lappend lines "No run is over its limit ($limits)."
    } else {
        lappend lines "Over the limit ($limits): [join $over {, }]."
    }
    if {$total <= $::budget * 60.0} {
        lappend lines "make test took [minutes $total] CPU-minutes, within the budget of $::budget."
    } else {
        lappend lines "make test took [minutes $total] CPU-minutes, over the budget of $::budget."
    }
    puts [join $lines "\n"]
}

switch -- [lindex $argv 0] {
    watch {
        if {[llength $argv] != 3} usage

        # Report a failed watch and exit 0, because the table step judges the watch file
        if {[catch {watch [lindex $argv 1] [lindex $argv 2]} message]} {
            puts stderr "bench_cpu: warning: the watcher stopped: $message"
        }
        exit 0
    }
    table {
        if {[llength $argv] != 3} usage
        table [lindex $argv 1] [lindex $argv 2]
    }
    default usage
}
