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

# Spike edges of the counted window: the edge that ended the settle and the following periods
# The deck halts at the first time point past each edge, so each edge lies just before its halt.
# The deck's echo writes a halt to six significant digits, so a halt may read up to half a unit
# of its sixth digit, 5e-6 of its value, below its edge.
proc spikes::window_edges {rises phases {slack 2e-6}} {
    set first [expr {int([dict get $phases settle_spikes]) - 1}]
    set periods [expr {int([dict get $phases periods])}]
    if {$first < 0 || $periods < 2} {
        error "a window needs a settle of at least one spike and two periods"
    }
    set edges [lrange $rises $first [expr {$first + $periods}]]
    if {[llength $edges] != $periods + 1} {
        error "the record holds [llength $rises] spikes, fewer than the [expr {$first + $periods + 1}] the deck counted"
    }
    foreach edge [list [lindex $edges 0] [lindex $edges end]] halt [list [dict get $phases open] [dict get $phases close]] {
        if {$edge > $halt * (1 + 1e-5) || $halt - $edge > $slack} {
            error "spike edge at $edge s does not match the deck's halt at $halt s"
        }
    }
    return $edges
}
