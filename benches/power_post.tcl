# Power bench figures

source [file join [file dirname [info script]] measure.tcl]

# The bench runs at tt alone. There the mirror time constant is under 0.1 ms, and
# VDDN comes within 1% of its final value about 0.55 ms after the input starts.
set settle 0.7e-3

measure::run {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) power.data]]
    set time [measure::column $table time]
    set vddn [lindex [measure::column $table v(vddn)] end]
    set vddl [lindex [measure::column $table v(vddl)] end]

    # Average both supplies over whole periods after the settle
    set rises [measure::crossings $time [measure::column $table v(xdut.spike)] [expr {$vddn / 2}] 1]
    set edges [measure::between $rises $settle [lindex $time end]]
    if {[llength $edges] < 4} {
        error "fewer than three whole periods after the settle"
    }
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
