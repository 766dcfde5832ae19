# Quiet bench figures

source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) quiet.data]]
    set time [measure::column $table time]
    set supply_n [measure::column $table v(vddn)]
    set supply_l [measure::column $table v(vddl)]
    set vddn [lindex $supply_n end]
    set vddl [lindex $supply_l end]
    set stop [lindex $time end]

    # Take power-up as the moment both supplies reach 90%
    set logic_up [lindex [measure::crossings $time $supply_l [expr {0.9 * $vddl}] 1] 0]
    set neuron_up [lindex [measure::crossings $time $supply_n [expr {0.9 * $vddn}] 1] 0]
    if {$logic_up eq {} || $neuron_up eq {}} {
        error "a supply never reaches 90%"
    }
    set powered [expr {max($logic_up, $neuron_up)}]

    # Count spikes of the neuron and of its three loads
    set total 0
    foreach node {v(xdut.spike) v(next_a) v(next_b) v(next_c)} {
        set rises [measure::crossings $time [measure::column $table $node] [expr {$vddn / 2}] 1]
        set count [llength [measure::between $rises 0 $stop]]
        puts "note: $node fired $count times"
        incr total $count
    }
    measure::figure spikes $total

    # Highest level of the spike line after power-up
    set line [measure::column $table v(spike_l)]
    measure::figure spike_line_peak_pct [expr {100.0 * [measure::peak_after $time $line $powered] / $vddl}]
    measure::figure spike_line_ramp_peak_pct [expr {100.0 * [measure::peak_after $time $line 0] / $vddl}]

    # Rest levels of the membrane and of the code-7 load on dendrite A
    set rest [measure::mean $time [measure::column $table v(in)] [expr {$stop - 200e-6}] $stop]
    set load [measure::mean $time [measure::column $table v(den_a)] [expr {$stop - 200e-6}] $stop]
    measure::figure rest_mv [expr {$rest * 1e3}]
    measure::figure load_rest_mv [expr {$load * 1e3}]

    # Static current from VDDN over the last 200 us
    set supply [lmap value [measure::column $table i(vvddn)] {expr {-$value}}]
    measure::figure static_pa [expr {[measure::mean $time $supply [expr {$stop - 200e-6}] $stop] * 1e12}]
    set input [measure::column $table i(vmeter_in)]
    measure::figure iin_na [expr {[measure::mean $time $input [expr {$stop - 200e-6}] $stop] * 1e9}]
}
