# Level shifter bench figures

source [file join [file dirname [info script]] measure.tcl]

# Find the first crossing of level after start, or fail with what was sought
proc first_after {times values level direction start what} {
    foreach t [measure::crossings $times $values $level $direction] {
        if {$t > $start} {
            return $t
        }
    }
    error "no $what after [format %.4g $start] s"
}

# Find the last crossing of level before stop
proc last_before {times values level direction stop what} {
    set found {}
    foreach t [measure::crossings $times $values $level $direction] {
        if {$t < $stop} {
            set found $t
        }
    }
    if {$found eq {}} {
        error "no $what before [format %.4g $stop] s"
    }
    return $found
}

proc largest {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc smallest {values} {
    return [tcl::mathfunc::min {*}$values]
}

measure::run {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) level_shifter.data]]
    set time [measure::column $table time]
    set spike [measure::column $table v(spike)]
    set spike_b [measure::column $table v(spike_b)]
    set line [measure::column $table v(spike_l)]
    set supply [lmap value [measure::column $table i(vvddl)] {expr {-$value}}]
    set vddn [lindex [measure::column $table v(vddn)] end]
    set vddl [lindex [measure::column $table v(vddl)] end]
    set stop [lindex $time end]

    # Take power-up as the moment both supplies reach 90%
    set logic_up [first_after $time [measure::column $table v(vddl)] [expr {0.9 * $vddl}] 1 0 "rise of VDDL to 90%"]
    set neuron_up [first_after $time [measure::column $table v(vddn)] [expr {0.9 * $vddn}] 1 0 "rise of VDDN to 90%"]
    set powered [expr {max($logic_up, $neuron_up)}]

    # A spike begins to act once spike_b starts to fall or spike starts to rise, whichever is first
    set rises [measure::between [measure::crossings $time $spike [expr {$vddn / 2}] 1] $powered $stop]
    set falls_in [measure::crossings $time $spike [expr {$vddn / 2}] -1]
    set begins {}
    foreach rise $rises {
        set early_b [last_before $time $spike_b [expr {0.9 * $vddn}] -1 $rise "fall of spike_b"]
        set early [last_before $time $spike [expr {0.1 * $vddn}] 1 $rise "start of the input spike"]
        lappend begins [expr {min($early_b, $early)}]
    }

    # Judge each spike up to twice its span past its fall, or up to the next spike
    # A last spike whose span runs past the record is left out, because its reset is not in it.
    set spikes {}
    set starts {}
    set untils {}
    foreach rise $rises begin $begins next [concat [lrange $begins 1 end] $stop] {
        set later [measure::between $falls_in $rise $stop]
        if {[llength $later] == 0} {
            break
        }
        set fall [lindex $later 0]
        set until [expr {min($fall + 2.0 * ($fall - $begin), $next)}]
        if {$until > $stop - 1e-12} {
            break
        }
        lappend spikes [list $rise $fall]
        lappend starts $begin
        lappend untils $until
    }
    if {[llength $spikes] < 2} {
        error "[llength $spikes] whole input spikes after power-up, two are needed"
    }

    # Delay, output edges and input width of every spike
    set delays {}
    set edges {}
    set falls {}
    set widths {}
    foreach pair $spikes start $starts {
        lassign $pair rise fall
        set out_rise [first_after $time $line [expr {$vddl / 2}] 1 $start "rise of spike_l"]
        if {$out_rise > $fall} {
            error "spike_l rose only after the input spike at [format %.4g $rise] s had ended"
        }
        set out_fall [first_after $time $line [expr {$vddl / 2}] -1 $out_rise "fall of spike_l"]
        set r10 [last_before $time $line [expr {0.1 * $vddl}] 1 $out_rise "10% rise of spike_l"]
        set r90 [first_after $time $line [expr {0.9 * $vddl}] 1 $out_rise "90% rise of spike_l"]
        set f90 [last_before $time $line [expr {0.9 * $vddl}] -1 $out_fall "90% fall of spike_l"]
        set f10 [first_after $time $line [expr {0.1 * $vddl}] -1 $out_fall "10% fall of spike_l"]
        lappend delays [expr {$out_rise - $rise}]
        lappend edges [expr {$r90 - $r10}]
        lappend falls [expr {$f10 - $f90}]
        lappend widths [expr {$fall - $rise}]
    }

    # Rest current over the last quarter of the quiet time before the first spike
    set first_start [lindex $starts 0]
    if {$first_start <= $powered} {
        error "the first spike starts before both supplies are up"
    }
    set rest_from [expr {$first_start - 0.25 * ($first_start - $powered)}]
    set rest [measure::mean $time $supply $rest_from $first_start]

    # Energy above rest over each spike's span
    set energies {}
    foreach pair $spikes start $starts until $untils {
        lassign $pair rise fall
        if {$until <= $fall} {
            error "no quiet time after the spike at [format %.4g $rise] s"
        }
        set charge [expr {[measure::integral $time $supply $start $until] - $rest * ($until - $start)}]
        lappend energies [expr {$charge * $vddl}]
    }

    # Highest level of the spike line while VDDL ramps, and then up to the first spike
    set ramp_peak -1e300
    set rest_peak -1e300
    foreach t $time v $line {
        if {$t <= $logic_up} {
            set ramp_peak [expr {max($ramp_peak, $v)}]
        } elseif {$t < $first_start} {
            set rest_peak [expr {max($rest_peak, $v)}]
        }
    }

    set delay [largest $delays]
    set width [smallest $widths]
    measure::figure edge_ns [expr {[largest $edges] * 1e9}]
    measure::figure fall_ns [expr {[largest $falls] * 1e9}]
    measure::figure delay_us [expr {$delay * 1e6}]
    measure::figure width_us [expr {$width * 1e6}]
    measure::figure delay_ratio [expr {$delay / $width}]
    measure::figure energy_fj [expr {[largest $energies] * 1e15}]
    measure::figure static_pa [expr {$rest * 1e12}]
    measure::figure startup_pct [expr {100.0 * $rest_peak / $vddl}]
    measure::figure startup_ramp_pct [expr {100.0 * $ramp_peak / $vddl}]
    measure::figure spikes [llength $spikes]
    measure::figure iin_na [expr {[measure::mean $time [measure::column $table i(vmeter_in)] $first_start $stop] * 1e9}]
}
