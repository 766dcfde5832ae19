# Power bench figures

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] spikes.tcl]

measure::run {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) power.data]]
    set phases [measure::read_phases [file join $env(SIGNOFF_DIR) power.phases] {settle_spikes periods open close}]
    set time [measure::column $table time]
    set vddn [lindex [measure::column $table v(vddn)] end]
    set vddl [lindex [measure::column $table v(vddl)] end]

    # Average both supplies over the whole periods that the deck counted after its settle
    set rises [measure::crossings $time [measure::column $table v(xdut.spike)] [expr {$vddn / 2}] 1]
    set edges [spikes::window_edges $rises $phases]
    set neuron [lmap value [measure::column $table i(vvddn)] {expr {-$value}}]
    set logic [lmap value [measure::column $table i(vvddl)] {expr {-$value}}]
    set power_n [expr {$vddn * [measure::mean_over_edges $time $neuron $edges] * 1e9}]
    set power_l [expr {$vddl * [measure::mean_over_edges $time $logic $edges] * 1e9}]

    # Void the run when VDDN still drifts between the halves of the window
    set drift [measure::halves_pct $time $neuron $edges]
    measure::figure settle_pct $drift
    if {abs($drift) > 2} {
        error "VDDN has not settled: its halves differ by [format %.2f $drift]%"
    }

    measure::figure vddn_nw $power_n
    measure::figure vddl_nw $power_l
    measure::figure total_nw [expr {$power_n + $power_l}]
    measure::figure rate_khz [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0]) / 1e3}]
}
