# Counted bench timing with an input that never fires

source [file join [file dirname [info script]] testlib.tcl]

# Copy the spikes bench into a scratch project with its input set to zero
puts "spikes bench with zero input at tt, which must stop at its cap"
set dir [scratch_dir counted_timing]
foreach folder {cells benches signoff} {
    file copy [file join $project_root $folder] [file join $dir $folder]
}
file mkdir [file join $dir build cosim]
file copy [file join $project_root build cosim spike_counter_bench.vvp] [file join $dir build cosim]
set deck [file join $dir benches spikes.sp]
set channel [open $deck r]
set text [read $channel]
close $channel
set silent [string map {"input_source iin=0.5n" "input_source iin=0"} $text]
if {$silent eq $text} {
    puts "FAIL silent_deck: the spikes deck has no 0.5 nA input to set to zero"
    exit 0
}
set channel [open $deck w]
puts -nonewline $channel $silent
close $channel

# Run it through signoff as CI would, and read the run's own log
set code [catch {exec -ignorestderr sh -c "cd '$dir' && signoff sim signoff/neuron.toml spikes --corner tt 2>&1"} output]
set logs [glob -nocomplain [file join $dir build signoff * spec spikes tt run.log]]
set log ""
if {[llength $logs] == 1} {
    set channel [open [lindex $logs 0] r]
    set log [read $channel]
    close $channel
}
check silent_run_fails {$code != 0 || ![regexp {spikes = } $output]} $output
check silent_run_gives_no_figures {![regexp {count_error = } $output]} $output
if {[regexp {no spike in the ([0-9.e+-]+) s before ([0-9.eE+-]+) s} $log -> gap stop]} {
    check silent_run_stops_at_cap {near($stop, 1.1e-3, 0.01)} "stopped at $stop s"
} else {
    puts "FAIL silent_run_stops_at_cap: no cap message in the run's log"
}
