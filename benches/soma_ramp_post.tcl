#!/usr/bin/env tclsh
# Spikes after a slow supply ramp

source [file join [file dirname [info script]] soma_spikes.tcl]

# Count from the release of reset, 0.1 ms after the ramp ends, for 0.5 ms
set start 5.1e-3
if {[lindex $argv 0] eq "-ramp"} {
    set start [expr {[lindex $argv 1] + 0.1e-3}]
    set argv [lrange $argv 2 end]
}
set stop [expr {double(round(($start + 0.5e-3) * 1e9)) / 1e9}]

if {[llength $argv] > 0} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) soma_ramp.txt]
} else {
    set path soma_ramp.txt
}
if {[catch {
    set rows [read_waveform $path]
    lassign [count_spikes $rows $start $stop] spikes highPct
} message]} {
    puts stderr "soma_ramp_post: $message"
    exit 1
}
puts "ramp_spikes = $spikes"
puts [format "ramp_rate_khz = %.2f" [expr {$spikes/($stop - $start)/1e3}]]
puts [format "ramp_high_pct = %.1f" $highPct]
