# Crosstalk bench figures

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] crosstalk.tcl]

measure::run {
    set phases [crosstalk::read_phases [file join $env(SIGNOFF_DIR) crosstalk_phases.txt]]
    set table [measure::read_table [file join $env(SIGNOFF_DIR) crosstalk.data]]
    set time [measure::column $table time]
    set half [expr {[dict get $phases supply] / 2}]

    # Take the step from the code line and check it against the deck's halt
    set code_edges [measure::crossings $time [measure::column $table v(wb0)] [expr {[dict get $phases logic] / 2}] 1]
    dict set phases step [crosstalk::step_edge $code_edges [dict get $phases step]]

    set rises [measure::crossings $time [measure::column $table v(spike)] $half 1]
    set loads [measure::crossings $time [measure::column $table v(next_a)] $half 1]
    set figures [crosstalk::figures $time [measure::column $table i(vmeter_a)] $rises $phases $loads]
    foreach name {settle_spikes step_settle_spikes} {
        measure::figure $name [dict get $phases $name]
    }
    dict for {name value} $figures {
        measure::figure $name $value
    }
}
