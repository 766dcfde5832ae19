#!/usr/bin/env tclsh
# Bench CPU table and watcher

source [file join [file dirname [info script]] testlib.tcl]
set script [file join $project_root .ci bench_cpu.tcl]
set cases [file join $project_root tests cases bench_cpu]
set dir [scratch_dir bench_cpu]
set ticks [exec getconf CLK_TCK]
unset -nocomplain env(SIGNOFF_DIR)

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run the table step, return {exit-code output}
proc table_of {watch total} {
    set code [catch {exec tclsh $::script table $watch $total 2>@1} output]
    return [list $code $output]
}

proc expect_refusal {name watch total} {
    lassign [table_of $watch $total] code output
    if {$code != 0 && [string match "*bench_cpu: error: *" $output]} {
        puts "PASS $name"
    } else {
        puts "FAIL $name: exit $code, [string map {\n { }} $output]"
    }
}

# CPU seconds of the children this process has waited for
proc children_seconds {} {
    set text [read_file /proc/self/stat]
    set fields [split [string range $text [string last ")" $text]+2 end] " "]
    return [expr {double([lindex $fields 13] + [lindex $fields 14]) / $::ticks}]
}

puts "bench_cpu table on written watch files"

# Two runs of one bench, a fault run, duplicate samples and a process outside build/signoff
set watch [file join $cases watch.txt]
lassign [table_of $watch 4800] code output
set expected [string trimright [read_file [file join $cases table.md]] "\n"]
check known_table {$code == 0 && $output eq $expected} "exit $code\n$output"

# Totals at and below the sum of the runs (3745.25 s)
lassign [table_of $watch 3745.25] code output
check total_at_sum {$code == 0} $output
expect_refusal total_below_sum $watch 3745.00
expect_refusal total_not_number $watch 80min

# Garbled, missing, unfinished and run-less watch files
expect_refusal garbled [file join $cases garbled.txt] 4800
expect_refusal missing [file join $dir absent.txt] 4800
set lines [split [string trimright [read_file $watch] "\n"] "\n"]
set unfinished [write_file [file join $dir unfinished.txt] \
    [join [lsearch -all -inline -not $lines "# stopped *"] "\n"]\n]
expect_refusal unfinished $unfinished 4800
set runless [write_file [file join $dir runless.txt] \
    [join [lsearch -all -inline -not $lines "*build/signoff/*"] "\n"]\n]
expect_refusal no_runs $runless 4800

puts "bench_cpu watcher on processes that burn 3 s and 1 s of CPU"

# Start the watcher and wait for its first line
set project [file join $dir live]
set folder [file join $project build signoff x spec b tt]
file mkdir $folder
set out [file join $project watch.txt]
set log [file join $project watch.log]
set watcher [exec tclsh $script watch $project $out >& $log &]
for {set wait 0} {!([file exists $log] && [string match "*watching*" [read_file $log]]) && $wait < 100} {incr wait} {
    after 100
}
puts "watcher $watcher started"

# Burn 3 s of CPU in the run folder
set before [children_seconds]
set here [pwd]
cd $folder
set burned [exec tclsh [file join $cases burn.tcl] 3.0 $ticks]

# Burn 1 s more as a command bench does, from the root with SIGNOFF_DIR set
cd $project
set env(SIGNOFF_DIR) [file join $project build signoff x spec logic tt]
file mkdir $env(SIGNOFF_DIR)
set commanded [exec tclsh [file join $cases burn.tcl] 1.0 $ticks]
unset env(SIGNOFF_DIR)
cd $here
set total [expr {[children_seconds] - $before}]
puts "burners used $burned s and $commanded s, all children [format %.2f $total] s"

# Stop the watcher and wait for its last write
close [open $out.stop w]
for {set wait 0} {!([file exists $out] && [string match "*# stopped *" [read_file $out]]) && $wait < 150} {incr wait} {
    after 100
}
puts [string trim [read_file $log]]

set interval 0
regexp {# interval (\S+)} [read_file $out] -> interval
lassign [table_of $out $total] code output
set found [dict create]
foreach line [split $output "\n"] {
    if {[regexp {^\| x \| (\w+) \| tt \| +\| (\S+) \|$} $line -> bench minutes]} {
        dict set found $bench [expr {$minutes * 60.0}]
    }
}
puts "table gives [join [lmap {bench seconds} $found {format "%s %.2f s" $bench $seconds}] {, }]"

# Each run within one interval below the burner's CPU, allowing for the rounding to 0.001 minute
proc expect_burn {name bench seconds} {
    global code found output interval
    set table [expr {[dict exists $found $bench] ? [dict get $found $bench] : -1}]
    check $name {$code == 0 && $table <= $seconds + 0.03 && $table >= $seconds - $interval - 0.03} \
        "table gives $table s against $seconds s, exit $code\n$output"
}
check live_total {$total >= 4.0 && $burned >= 3.0 && $commanded >= 1.0} "burners used $burned and $commanded s, children $total s"
expect_burn live_burn b $burned
expect_burn live_command_bench logic $commanded
