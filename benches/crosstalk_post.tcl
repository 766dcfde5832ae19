# Crosstalk bench figures

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] crosstalk.tcl]

measure::run {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) crosstalk.data]]
    set time [measure::column $table time]
    set vddn [lindex [measure::column $table v(vddn)] end]
    set vddl [lindex [measure::column $table v(vddl)] end]

    # Find the code step of B and C
    set step [lindex [measure::crossings $time [measure::column $table v(wb0)] [expr {$vddl / 2}] 1] 0]
    if {$step eq {}} {
        error "the code step of B and C is missing"
    }

    set rises [measure::crossings $time [measure::column $table v(xdut.spike)] [expr {$vddn / 2}] 1]
    set dendrite [measure::column $table i(vmeter_a)]
    set load [measure::crossings $time [measure::column $table v(next_a)] [expr {$vddn / 2}] 1]
    set figures [crosstalk::figures $time $dendrite $rises $step [lindex $time end] $load]
    dict for {name value} $figures {
        measure::figure $name $value
    }
}
