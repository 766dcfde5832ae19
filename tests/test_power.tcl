# Power bench figures on written records

source [file join [file dirname [info script]] testlib.tcl]
set post [file join $project_root benches power_post.tcl]
set dir [scratch_dir power]

# Write a power record: 50 kHz spikes from 0.1 ms to stop, supply currents from scripts of t and the spike level
proc write_record {name stop vddn_current vddl_current} {
    set folder [file join $::dir $name]
    file mkdir $folder
    set rows {}
    lappend rows [list 0.0 0.0 [apply $vddn_current 0.0 0.0] [apply $vddl_current 0.0 0.0] 0.3 1.2]
    for {set k 0} {1e-4 + $k * 20e-6 < $stop} {incr k} {
        set base [expr {1e-4 + $k * 20e-6}]
        foreach t [list $base [expr {$base + 1e-9}] [expr {$base + 5e-6}] [expr {$base + 5.001e-6}]] \
            spike {0.0 0.3 0.3 0.0} {
            lappend rows [list $t $spike [apply $vddn_current $t $spike] [apply $vddl_current $t $spike] 0.3 1.2]
        }
    }
    lappend rows [list $stop 0.0 [apply $vddn_current $stop 0.0] [apply $vddl_current $stop 0.0] 0.3 1.2]
    write_table [file join $folder power.data] \
        {time v(xdut.spike) i(vvddn) i(vvddl) v(vddn) v(vddl)} $rows
    write_phases $folder 31 4
    return $folder
}

# Write the phases that the deck reports: the settle's last spike and the periods after it,
# each halt 0.4 us after its edge
proc write_phases {folder settle periods} {
    set open [expr {1e-4 + ($settle - 1) * 20e-6 + 1e-9 + 0.4e-6}]
    set close [expr {$open + $periods * 20e-6}]
    set channel [open [file join $folder power.phases] w]
    puts $channel "settle_spikes $settle\nperiods $periods\nopen $open\nclose $close"
    close $channel
}

proc expect_void {name folder} {
    lassign [run_record $folder] code figures output
    if {$code == 0 || [dict exists $figures total_nw]} {
        puts "FAIL $name: post gave a total for a bad record"
    } else {
        puts "PASS $name"
    }
}

puts "power figures on written records"

# Supply currents flow out of the sources, so ngspice reports them negative
set steady [write_record steady 0.8e-3 {{t spike} {expr {-2e-9}}} {{t spike} {expr {-20e-9}}}]
expect_figures steady $steady {vddn_nw 0.6 vddl_nw 24.0 total_nw 24.6 rate_khz 50.0 settle_pct 0.0}

# A pulse of 1 nA for 5 us in every 20 us period adds a quarter of 0.3 nW
set pulsed [write_record pulsed 0.8e-3 \
    {{t spike} {expr {-2e-9 - 1e-9 * $spike / 0.3}}} {{t spike} {expr {-20e-9}}}]
expect_figures pulsed_vddn $pulsed {vddn_nw 0.675 total_nw 24.675}

# A slow drift below 2% between the halves still gives figures
set drifting [write_record slow_drift 0.8e-3 {{t spike} {expr {-2e-9 * (1.0 + 0.1 * $t / 0.8e-3)}}} {{t spike} {expr {-20e-9}}}]
expect_figures slow_drift $drifting {vddl_nw 24.0}

# Rising and falling drifts past 2% void the run
expect_void rising_drift [write_record rising 0.8e-3 {{t spike} {expr {-2e-9 * (1.0 + $t / 0.8e-3)}}} {{t spike} {expr {-20e-9}}}]
expect_void falling_drift [write_record falling 0.8e-3 {{t spike} {expr {-2e-9 * (2.0 - $t / 0.8e-3)}}} {{t spike} {expr {-20e-9}}}]

# Too short a record after the settle, a missing and a garbled record
expect_void short_window [write_record short 0.75e-3 {{t spike} {expr {-2e-9}}} {{t spike} {expr {-20e-9}}}]

# Phases that are missing, garbled, or name spikes other than the record's void the run
set no_phases [write_record no_phases 0.8e-3 {{t spike} {expr {-2e-9}}} {{t spike} {expr {-20e-9}}}]
file delete [file join $no_phases power.phases]
expect_void missing_phases $no_phases
set bad_phases [write_record bad_phases 0.8e-3 {{t spike} {expr {-2e-9}}} {{t spike} {expr {-20e-9}}}]
set channel [open [file join $bad_phases power.phases] a]
puts $channel "close soon"
close $channel
expect_void garbled_phases $bad_phases
set shifted [write_record shifted 0.8e-3 {{t spike} {expr {-2e-9}}} {{t spike} {expr {-20e-9}}}]
write_phases $shifted 30 4
set channel [open [file join $shifted power.phases] a]
puts $channel "open 6.905e-4"
close $channel
expect_void phases_off_record $shifted
set missing [file join $dir missing]
file mkdir $missing
expect_void missing_record $missing
set garbled [write_record garbled 0.8e-3 {{t spike} {expr {-2e-9}}} {{t spike} {expr {-20e-9}}}]
set channel [open [file join $garbled power.data] a]
puts $channel "7.9e-4 0.0 nan -2e-8 0.3 1.2"
close $channel
expect_void garbled_record $garbled
