#!/usr/bin/env tclsh
# Spikes after a slow supply ramp

source [file join [file dirname [info script]] soma_spikes.tcl]

if {[llength $argv] > 0} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) soma_ramp.txt]
} else {
    set path soma_ramp.txt
}

# Count in the last 0.5 ms, after the ramp ends at 5 ms
set start 5.0e-3
set stop 5.5e-3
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
