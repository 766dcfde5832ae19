#!/usr/bin/env tclsh
# Spike counter through the stock OpenROAD flow

namespace eval flow {
    variable corners {slow fast}
    variable liberty {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
        typ sg13g2_stdcell_typ_1p20V_25C.lib
    }
}

# Read a whole file, failing on a missing one
proc flow::slurp {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Pick the worst slack of an OpenSTA path report
proc flow::worst_slack {text} {
    set worst ""
    foreach line [split $text "\n"] {
        if {![regexp {slack\s*\((MET|VIOLATED)\)} $line]} {
            continue
        }
        if {![regexp {^\s*(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)\s+slack\s*\((MET|VIOLATED)\)\s*$} $line -> slack state]} {
            error "unreadable slack line '[string trim $line]'"
        }
        if {($state eq "MET") != ($slack >= 0)} {
            error "slack $slack marked $state"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        error "no slack in the report"
    }
    return $worst
}

# Count the violations of a detailed-routing DRC report
proc flow::drc_violations {text} {
    set count 0
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        } elseif {[regexp {^\s*violation type:\s*\S} $line]} {
            incr count
        } elseif {![regexp {^\s*(srcs:|bbox\s*=|comment:)} $line]} {
            error "unexpected line in the DRC report '[string trim $line]'"
        }
    }
    return $count
}

# Read one "key value" figure written by the netlist session
proc flow::keyed_count {text key} {
    set found [regexp -all -inline -line "^$key\\s+(\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "expected one '$key' line"
    }
    set value [lindex $found 1]
    if {![string is digit -strict $value]} {
        error "'$key' is not a count: $value"
    }
    return $value
}

# Read the derate back from an SDC written by the timing session
proc flow::derate_pct {text} {
    set early {}
    set late {}
    foreach line [split $text "\n"] {
        if {![regexp {^\s*set_timing_derate\s} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set factor [lindex $words end]
        if {![string is double -strict $factor] || $factor <= 0} {
            error "unreadable derate '[string trim $line]'"
        }
        if {"-early" in $words} {
            lappend early [expr {(1.0 - $factor) * 100.0}]
        } elseif {"-late" in $words} {
            lappend late [expr {($factor - 1.0) * 100.0}]
        } else {
            error "derate with neither -early nor -late '[string trim $line]'"
        }
    }
    if {[llength $early] == 0 || [llength $late] == 0} {
        error "no early and late derate in the SDC"
    }
    return [tcl::mathfunc::min {*}$early {*}$late]
}

# Read each cell's leakage from Liberty, in nW
proc flow::liberty_leakage {text} {
    if {![regexp {leakage_power_unit\s*:\s*"?\s*([0-9.]+)\s*([pnumPNUM]?)[wW]\s*"?\s*;} $text -> scale prefix]} {
        error "no leakage_power_unit in the Liberty file"
    }
    set unit [dict get {p 1e-3 n 1.0 u 1e3 m 1e6 "" 1e9} [string tolower $prefix]]
    set leakage {}
    set name ""
    foreach line [split $text "\n"] {
        if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> name]} {
            continue
        }
        if {$name ne "" && [regexp {^\s*cell_leakage_power\s*:\s*(\S+?)\s*;} $line -> value]} {
            if {![string is double -strict $value]} {
                error "unreadable leakage of $name: $value"
            }
            dict set leakage $name [expr {$value * $scale * $unit}]
            set name ""
        }
    }
    if {[dict size $leakage] == 0} {
        error "no cell leakage in the Liberty file"
    }
    return $leakage
}

# Read the census written by the netlist session: instance, master, pins
proc flow::read_census {text} {
    set census {}
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} size] || $size != 3 || [llength [lindex $line 2]] % 2} {
            error "unreadable census line '$line'"
        }
        lappend census $line
    }
    if {[llength $census] == 0} {
        error "empty census"
    }
    return $census
}

# Count decap instances
proc flow::decap_cells {census} {
    set count 0
    foreach entry $census {
        if {[string match sg13g2_decap_* [lindex $entry 1]]} {
            incr count
        }
    }
    return $count
}

# Sum the Liberty leakage of every instance
proc flow::leakage_nw {census leakage} {
    set total 0.0
    foreach entry $census {
        set master [lindex $entry 1]
        if {![dict exists $leakage $master]} {
            error "no Liberty leakage for $master"
        }
        set total [expr {$total + [dict get $leakage $master]}]
    }
    return $total
}

# Read each subcircuit's ports and whether it holds any element
proc flow::spice_cells {text} {
    regsub -all {\n\+} $text " " text
    set cells {}
    set name ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            dict set cells $name ports [regexp -all -inline {\S+} $ports]
            dict set cells $name devices 0
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set name ""
        } elseif {$name ne "" && $line ne "" && ![string match {\**} $line] && ![string match .* $line]} {
            dict set cells $name devices [expr {[dict get $cells $name devices] + 1}]
        }
    }
    return $cells
}

# Make a net or instance name safe for SPICE
proc flow::spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# Write the census as a subcircuit, dropping cells that hold no device
proc flow::write_spice {census cells ports path} {
    set lines {}
    set names {}
    set dropped 0
    set open 0
    foreach entry $census {
        lassign $entry instance master pins
        if {![dict exists $cells $master]} {
            error "no SPICE subcircuit for $master"
        }
        if {[dict get $cells $master devices] == 0} {
            incr dropped
            continue
        }
        set nodes {}
        foreach port [dict get $cells $master ports] {
            if {$port in {VDD VSS}} {
                lappend nodes $port
                continue
            }
            if {![dict exists $pins $port] || [dict get $pins $port] eq ""} {
                lappend nodes "open_[incr open]"
                continue
            }
            set net [dict get $pins $port]
            set node [spice_name $net]
            if {[dict exists $names $node] && [dict get $names $node] ne $net} {
                error "nets $net and [dict get $names $node] share the SPICE name $node"
            }
            dict set names $node $net
            lappend nodes $node
        }
        lappend lines "x[spice_name $instance] [join $nodes] $master"
    }
    foreach port $ports {
        if {![dict exists $names $port]} {
            error "port $port drives no cell"
        }
    }
    set channel [open $path w]
    puts $channel "* spike_counter, routed by the stock OpenROAD flow, on sg13g2_stdcell"
    puts $channel "* [llength $lines] cells, $dropped fill cells without devices left out"
    puts $channel ".subckt spike_counter [join $ports] VDD VSS"
    puts $channel [join $lines "\n"]
    puts $channel ".ends spike_counter"
    close $channel
    return [llength $lines]
}

# Run a command with its output in a log, failing with the log's tail
proc flow::run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set tail [lrange [split [slurp $log] "\n"] end-20 end]
        error "[lindex $args 0] failed, see $log\n[join $tail \n]"
    }
}

# Time the routed design with one corner's Liberty
proc flow::sta_script {corner lib odb spef sdc out} {
    return [string map [list @LIB@ $lib @ODB@ $odb @SPEF@ $spef @SDC@ $sdc @OUT@ $out @CORNER@ $corner] {
read_db @ODB@
read_liberty @LIB@
read_spef @SPEF@
read_sdc @SDC@
set_propagated_clock [all_clocks]
sta::redirect_file_begin @OUT@/setup_@CORNER@.rpt
report_checks -path_delay max -group_path_count 1000 -digits 4
sta::redirect_file_end
sta::redirect_file_begin @OUT@/hold_@CORNER@.rpt
report_checks -path_delay min -group_path_count 1000 -digits 4
sta::redirect_file_end
write_sdc @OUT@/timing_@CORNER@.sdc
}]
}

# List each instance with its pins, and count unrouted signal nets
proc flow::netlist_script {odb out} {
    return [string map [list @ODB@ $odb @OUT@ $out] {
read_db @ODB@
set block [ord::get_db_block]

set channel [open @OUT@/census.txt w]
foreach inst [$block getInsts] {
    set pins {}
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        lappend pins [[$iterm getMTerm] getName] [expr {$net eq "NULL" ? "" : [$net getName]}]
    }
    puts $channel [list [$inst getName] [[$inst getMaster] getName] $pins]
}
close $channel

set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        incr unrouted
    }
}
set channel [open @OUT@/route_check.txt w]
puts $channel "unrouted_nets $unrouted"
close $channel
}]
}

# Write a generated script
proc flow::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run the flow and print the figures
proc flow::main {} {
    variable corners
    variable liberty

    set root [file normalize [file join [file dirname [info script]] ..]]
    cd $root
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set ::env(TMPDIR) /tmp
    set lib_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
    set out $root/build/flow
    if {$::argc > 0} {
        set out [file normalize [lindex $::argv 0]]
    }
    set work $out/work
    set results $work/results/ihp-sg13g2/spike_counter/base
    set reports $work/reports/ihp-sg13g2/spike_counter/base

    # Run the flow afresh, leaving no report of an earlier run to be read
    file delete -force $work $out/census.txt $out/route_check.txt $out/spike_counter_routed.spice
    foreach corner $corners {
        file delete $out/setup_$corner.rpt $out/hold_$corner.rpt $out/timing_$corner.sdc
    }
    file mkdir $work
    set start [clock milliseconds]
    puts "flow: running ORFS on rtl/spike_counter.sv, log in $out/make.log"
    run_logged $out/make.log make -C $::env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work
    puts "flow: ORFS done in [expr {([clock milliseconds] - $start) / 1000}] s"

    # Time the routed design one corner at a time
    foreach corner $corners {
        set script $out/sta_$corner.tcl
        write_text $script [sta_script $corner $lib_dir/[dict get $liberty $corner] \
            $results/6_final.odb $results/6_final.spef $root/flow/constraint.sdc $out]
        puts "flow: timing at $corner"
        run_logged $out/sta_$corner.log openroad -exit -no_init -no_splash -threads 1 $script
    }

    # List the routed cells and unrouted nets
    set script $out/netlist.tcl
    write_text $script [netlist_script $results/6_final.odb $out]
    puts "flow: reading the routed netlist"
    run_logged $out/netlist.log openroad -exit -no_init -no_splash -threads 1 $script

    # Collect the figures
    set figures {}
    dict set figures route_violations [expr {[drc_violations [slurp $reports/5_route_drc.rpt]] \
        + [keyed_count [slurp $out/route_check.txt] unrouted_nets]}]
    set derates {}
    foreach corner $corners {
        lappend derates [derate_pct [slurp $out/timing_$corner.sdc]]
    }
    dict set figures derate_pct [format %.2f [tcl::mathfunc::min {*}$derates]]
    foreach corner $corners {
        dict set figures setup_${corner}_ns [format %.4f [worst_slack [slurp $out/setup_$corner.rpt]]]
        dict set figures hold_${corner}_ns [format %.4f [worst_slack [slurp $out/hold_$corner.rpt]]]
    }
    set census [read_census [slurp $out/census.txt]]
    dict set figures decap_cells [decap_cells $census]
    set leakage [liberty_leakage [slurp $lib_dir/[dict get $liberty typ]]]
    dict set figures leakage_nw [format %.3f [leakage_nw $census $leakage]]

    # Write the routed netlist for the power bench
    set cells [spice_cells [slurp $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]]
    set count [write_spice $census $cells {clk rst_n spike win shift sdo} $out/spike_counter_routed.spice]
    puts "flow: wrote $out/spike_counter_routed.spice with $count cells"

    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow: error: $message"
        exit 1
    }
}
