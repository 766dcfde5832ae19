#!/usr/bin/env tclsh
# Crossings harness

# Usage: tclsh benches/crossings.tcl ?-jobs N? ?-only CORNER/BENCH? ...
# -only may be given more than once and takes glob patterns (-only mirror would be written */mirror).

set root [file normalize [file join [file dirname [info script]] ..]]
set config benches/crossings.toml
set blocks {threshold soma_ramp level_shifter axon_alone mirror quiet}
set build [file join $root build crossings]
set report [file join $root doc crossings.md]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Read corners, benches and rows of a configuration
# Only the configuration's own corners and benches are cases, and rows come from every included file.
proc read_config {path own} {
    set corners {}
    set benches {}
    set rows {}
    set section ""
    foreach line [split [read_file [file join $::root $path]] "\n"] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lassign [read_config $included 0] -> -> included_rows
            lappend rows {*}$included_rows
        } elseif {[regexp {^\[\[(\w+)\]\]$} $line -> section]} {
            switch $section {
                corner { lappend corners [dict create] }
                bench { lappend benches [dict create] }
                spec { lappend rows [dict create] }
            }
        } elseif {[string match {\[*} $line]} {
            set section ""
        } elseif {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        } else {
            regsub {\s+#.*$} $value {} value
            if {[regexp {^"(.*)"$} $value -> text]} {
                set value $text
            } elseif {[regexp {^\[(.*)\]$} $value -> list]} {
                set value [regexp -all -inline {[^\s",]+} $list]
            } elseif {[regexp {^\{\s*(\w+)\s*=\s*([^\s\}]+)\s*\}$} $value -> name number]} {
                set value [list $name $number]
            }
            switch $section {
                corner { lset corners end [dict merge [lindex $corners end] [dict create $key $value]] }
                bench { lset benches end [dict merge [lindex $benches end] [dict create $key $value]] }
                spec { lset rows end [dict merge [lindex $rows end] [dict create $key $value]] }
            }
        }
    }
    if {!$own} {
        return [list {} {} $rows]
    }
    return [list $corners $benches $rows]
}

# Write a variant of a deck, failing when a changed line is not there exactly once
proc write_variant {source target title changes} {
    set lines [split [read_file [file join $::root $source]] "\n"]
    lset lines 0 $title
    foreach {from to} $changes {
        set places [lsearch -all -exact $lines $from]
        if {[llength $places] != 1} {
            error "variant $target: the line '$from' appears [llength $places] times in $source"
        }
        lset lines [lindex $places 0] $to
    }
    write_file [file join $::root $target] [join $lines "\n"]
}

proc corner_text {corner} {
    set passives [expr {[dict exists $corner res] ? "[dict get $corner res] passives" : "typical passives"}]
    return "[dict get $corner process], [dict get $corner temp] C, VDDN [format %.2f [dict get $corner vdd]] V, VDDL [format %.2f [dict get [dict get $corner params] vddl]] V, $passives"
}

proc is_number {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# Read every figure that one run printed
proc run_figures {dir} {
    set figures [dict create]
    foreach log {run.log command.log post.log} {
        set path [file join $dir $log]
        if {[file exists $path]} {
            foreach line [split [read_file $path] "\n"] {
                if {[regexp {^\s*(\w+)\s*=\s*(\S*)\s*$} $line -> name value]} {
                    dict set figures $name $value
                }
            }
        }
    }
    return $figures
}

proc limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set parts {}
    foreach {key word} {min "at least" max "at most"} {
        if {[dict exists $row $key]} {
            lappend parts "$word [dict get $row $key]$unit"
        }
    }
    set text "[lindex [split [dict get $row figure] .] 1] [join $parts { and }]"
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

# Judge one finished case from its run folder and the output of signoff sim
proc judge {case code output} {
    lassign $case corner bench
    set dir [file join $::build runs "$corner.$bench" spec $bench $corner]
    set figures [run_figures $dir]
    set misses {}

    # Take signoff's own summary of the run, which names a crash or a voided run
    set summary ""
    foreach line [split $output "\n"] {
        if {[string match "$bench $corner: *" $line]} {
            set summary [string range $line [string length "$bench $corner: "] end]
        }
    }
    if {$summary eq ""} {
        set tail [lrange [split [string trim $output] "\n"] end-2 end]
        lappend misses "signoff sim exited with $code and no summary: [join $tail { / }]"
    } elseif {![regexp {^(\w+=\S+)(, \w+=\S+)*( and \d+ more)?$} $summary]} {
        lappend misses "run failed: $summary"
    }
    set numbers [dict filter $figures script {name value} {is_number $value}]
    if {[dict size $numbers] == 0 && [llength $misses] == 0} {
        lappend misses "the run printed no figure"
    }

    # Check the rows that apply at this corner
    set limits {}
    foreach row $::rows {
        if {![dict exists $row figure] || [lindex [split [dict get $row figure] .] 0] ne $bench || [dict exists $row samples]} {
            continue
        }
        if {[dict exists $row corners] && $corner ni [dict get $row corners]} {
            continue
        }
        lappend limits [limit_text $row]
        set name [lindex [split [dict get $row figure] .] 1]
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
        if {![dict exists $numbers $name]} {
            set miss "$name has no value"
        } elseif {[dict exists $row min] && [dict get $numbers $name] < [dict get $row min]} {
            set miss "$name [format %.4g [dict get $numbers $name]] below [dict get $row min]"
        } elseif {[dict exists $row max] && [dict get $numbers $name] > [dict get $row max]} {
            set miss "$name [format %.4g [dict get $numbers $name]] above [dict get $row max]"
        } else {
            continue
        }
        lappend misses [expr {$stretch ? "stretch: $miss" : $miss}]
    }

    set shown [lmap {name value} $figures {expr {[is_number $value] ? "$name [format %.4g $value]" : "$name none"}}]
    set failed [llength [lsearch -all -inline -not -glob $misses "stretch: *"]]
    set result [expr {$failed ? "fail" : "pass"}]
    if {[llength $misses]} {
        append result " ([join $misses {; }])"
    }
    return [list [join $shown {, }] [join $limits {; }] $result]
}

# Read the arguments
set jobs 4
set only {}
foreach {option value} $argv {
    switch -- $option {
        -jobs { set jobs $value }
        -only { lappend only $value }
        default {
            puts stderr "usage: tclsh benches/crossings.tcl ?-jobs N? ?-only CORNER/BENCH? ..."
            exit 2
        }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "crossings: -jobs takes a positive whole number"
    exit 2
}
cd $root

# List the cases
lassign [read_config $config 1] corners variants rows
set cases {}
foreach corner $corners {
    foreach bench $blocks {
        lappend cases [list [dict get $corner name] $bench]
    }
}
foreach variant $variants {
    foreach row $rows {
        if {[dict exists $row figure] && [string match "[dict get $variant name].*" [dict get $row figure]]} {
            foreach corner [dict get $row corners] {
                if {[list $corner [dict get $variant name]] ni $cases} {
                    lappend cases [list $corner [dict get $variant name]]
                }
            }
        }
    }
}
set chosen [expr {[llength $only] ? {} : $cases}]
foreach pattern $only {
    foreach case $cases {
        if {[string match $pattern [join $case /]] && $case ni $chosen} {
            lappend chosen $case
        }
    }
}
if {[llength $chosen] == 0} {
    puts stderr "crossings: no case matches [join $only {, }]"
    exit 2
}
puts "crossings: [llength $chosen] of [llength $cases] cases, at most $jobs at once"

# Start the whole-neuron variants first, since each takes longer than all the block runs of a job
set variant_cases [lmap case $chosen {expr {[lindex $case 1] in $blocks ? [continue] : $case}}]
set block_cases [lmap case $chosen {expr {[lindex $case 1] in $blocks ? $case : [continue]}}]
set chosen [concat $variant_cases $block_cases]

# Write the whole-neuron variants of the spikes bench
# The deck fixes the input and the code lines, so each variant is a copy with those lines changed.
set code7 {
    "rthr0 low_src thr0 1k" "rthr0 high_src thr0 1k"
    "rthr1 low_src thr1 1k" "rthr1 high_src thr1 1k"
    "rthr2 low_src thr2 1k" "rthr2 high_src thr2 1k"
}
set input {"xin in_src rail_in 0 input_source iin=0.5n tstart=100u" "xin in_src rail_in 0 input_source iin=0.9n tstart=100u"}
write_variant benches/spikes.sp build/crossings/decks/spikes_code7.sp \
    "tsuru-dendrite spikes, crossing: code 7, 0.9 nA, weights 7, counter co-simulated" [concat $code7 $input]
write_variant benches/spikes.sp build/crossings/decks/spikes_high_input.sp \
    "tsuru-dendrite spikes, crossing: code 0, 0.9 nA, weights 7, counter co-simulated" $input
puts "crossings: wrote the spikes variants under build/crossings/decks"

# Run the cases, at most $jobs signoff sim processes at once
array set output {}
array set exit_code {}
set queue $chosen
set running 0

proc start_next {} {
    global queue running config build
    while {$running < $::jobs && [llength $queue]} {
        set case [lindex $queue 0]
        set queue [lrange $queue 1 end]
        lassign $case corner bench
        set out [file join $build runs "$corner.$bench"]
        file mkdir $out
        set command [list signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $out]
        puts "crossings: start $bench at $corner"
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        set ::output($case) ""
        fileevent $channel readable [list collect $channel $case]
        incr running
    }
    if {$running == 0} {
        set ::finished 1
    }
}

proc collect {channel case} {
    append ::output($case) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : 1}]
    }
    set ::exit_code($case) $code
    incr ::running -1
    lassign [judge $case $code $::output($case)] figures limits result
    puts "crossings: [lindex $case 1] at [lindex $case 0]: $result"
    set ::results($case) [list $figures $limits $result]
    start_next
}

start_next
if {$running > 0} {
    vwait finished
}

# Write the table
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set changed [expr {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne "" ? " with uncommitted changes" : ""}]
set lines {}
lappend lines "# Crossings" ""
lappend lines "The crossings harness runs each block's shortest bench once at the crossings of the specification's ranges, where the three CI corners do not reach. It runs outside CI because the whole set holds [llength $cases] cases, several of them whole-neuron runs of up to [tcl::mathfunc::max {*}[lmap variant $variants {dict get $variant minutes}]] minutes. Each case is one `signoff sim` run of `benches/crossings.toml` at one corner, with mismatch samples left out, and its run folder is kept under `build/crossings/runs/`. A run that crashes, that signoff voids or that prints no figure is recorded as a failure, as is a figure that misses a row of the specification." ""
lappend lines "## Running it" ""
lappend lines "Run `make crossings` from the project root. It builds the counter for d_cosim, runs at most four ngspice jobs at once, rewrites this file with every case and exits non-zero when a case fails. To run part of the set, call the harness itself with one or more patterns of CORNER/BENCH:" ""
lappend lines "```" "tclsh benches/crossings.tcl -only ff_hot_wcs/mirror -only '*/quiet'" "```" ""
lappend lines "A case left out of a run is listed as not run. The limit column holds the rows of the specification that apply to the bench at that corner (rows held at fewer corners and rows of mismatch samples do not apply), and a missed stretch row is noted without failing the case." ""
lappend lines "## Cases" ""
lappend lines "Every block bench (threshold, soma_ramp, level_shifter, axon_alone, mirror and quiet) runs at each corner below. A corner that moves only one supply keeps the other at its nominal value, and the slow and fast process corners keep their own passives (wcs and bcs) except where the passives are crossed." ""
lappend lines "| Corner | Conditions |" "|---|---|"
foreach corner $corners {
    lappend lines "| [dict get $corner name] | [corner_text $corner] |"
}
lappend lines ""
lappend lines "Two whole-neuron cases come from the design review. The spikes deck fixes its input current and its code lines, so the harness writes a copy of it for each case under `build/crossings/decks/` with those lines changed: `spikes_code7` sets code 7 and 0.9 nA and runs at slow, and `spikes_high_input` sets 0.9 nA at code 0 and runs at fast." ""
lappend lines "## Results" ""
lappend lines "Run of [clock format [clock seconds] -format %Y-%m-%d -gmt 1] at commit $commit$changed. The figures come from the schematic (no layout exists yet), one run a case." ""
lappend lines "| Case | Bench | Figures | Limit | Result |" "|---|---|---|---|---|"
foreach case $cases {
    lassign $case corner bench
    if {[info exists results($case)]} {
        lassign $results($case) figures limits result
    } else {
        lassign {"" "" "not run"} figures limits result
    }
    lappend lines "| $corner | $bench | [join [lmap cell [list $figures $limits $result] {string map {| \\|} $cell}] { | }] |"
}
write_file $report "[join $lines \n]\n"

set failed 0
foreach case $chosen {
    if {![string match "pass*" [lindex $results($case) 2]]} {
        incr failed
    }
}
puts "crossings: [expr {[llength $chosen] - $failed}] passed, $failed failed, [expr {[llength $cases] - [llength $chosen]}] not run; wrote doc/crossings.md"
exit [expr {$failed > 0}]
