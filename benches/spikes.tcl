# Energy a spike

namespace eval spikes {}

# Energy of whole periods from the supply current, split into static and dynamic parts
proc spikes::energy {times supply edges volts} {
    if {[llength $edges] < 3} {
        error "fewer than two whole periods"
    }
    set periods [expr {[llength $edges] - 1}]
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / $periods}]
    set charge [measure::integral $times $supply [lindex $edges 0] [lindex $edges end]]
    set energy [expr {$volts * $charge / $periods}]

    # Take the static current from the quietest fifth of each period, an upper bound
    set quiet {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        set fifth [expr {($stop - $start) / 5.0}]
        set means {}
        for {set k 0} {$k < 5} {incr k} {
            lappend means [measure::mean $times $supply [expr {$start + $k * $fifth}] [expr {$start + ($k + 1) * $fifth}]]
        }
        lappend quiet [tcl::mathfunc::min {*}$means]
    }
    set static [expr {[tcl::mathop::+ {*}$quiet] / [llength $quiet]}]
    set static_energy [expr {$volts * $static * $period}]
    return [dict create \
        energy_fj [expr {$energy * 1e15}] \
        static_pa [expr {$static * 1e12}] \
        energy_static_fj [expr {$static_energy * 1e15}] \
        energy_dynamic_fj [expr {($energy - $static_energy) * 1e15}]]
}
