#!/usr/bin/env tclsh
# Known-answer tests of the flow figures

set here [file dirname [file normalize [info script]]]
source [file join $here testlib.tcl]
source [file join $here .. flow run.tcl]
set cases [file join $here cases]

proc case_text {name} {
    return [flow::slurp [file join $::cases $name]]
}

proc expect_value {name script expected {tolerance 1e-9}} {
    if {[catch {uplevel 1 $script} value]} {
        puts "FAIL $name: error '$value'"
    } elseif {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        puts "FAIL $name: got $value, expected $expected"
    } else {
        puts "PASS $name"
    }
}

# Worst slack over unequal paths, both orders
expect_value slack_worst_last {flow::worst_slack [case_text flow_slack_worst_last.rpt]} -0.25
expect_value slack_worst_first {flow::worst_slack [case_text flow_slack_worst_first.rpt]} -0.25
expect_error slack_garbled {flow::worst_slack [case_text flow_slack_garbled.rpt]}
expect_error slack_sign {flow::worst_slack [case_text flow_slack_sign.rpt]}
expect_error slack_no_paths {flow::worst_slack [case_text flow_slack_none.rpt]}
expect_error slack_missing {flow::worst_slack [case_text flow_slack_absent.rpt]}

# Routing violations and unrouted nets
expect_value drc_three {flow::drc_violations [case_text flow_drc_three.rpt]} 3
expect_value drc_clean {flow::drc_violations [case_text flow_drc_clean.rpt]} 0
expect_error drc_garbled {flow::drc_violations [case_text flow_drc_garbled.rpt]}
expect_error drc_missing {flow::drc_violations [case_text flow_drc_absent.rpt]}
expect_value unrouted_two {flow::keyed_count [case_text flow_route_check.txt] unrouted_nets} 2
expect_error unrouted_garbled {flow::keyed_count [case_text flow_route_check_garbled.txt] unrouted_nets}
expect_error unrouted_absent_key {flow::keyed_count [case_text flow_drc_three.rpt] unrouted_nets}

# Derate read back, least of early and late in both orders
expect_value derate_five {flow::derate_pct [case_text flow_derate.sdc]} 5.0 1e-6
expect_value derate_early_small {flow::derate_pct [case_text flow_derate_early_small.sdc]} 3.0 1e-6
expect_value derate_late_small {flow::derate_pct [case_text flow_derate_late_small.sdc]} 2.0 1e-6
expect_error derate_late_only {flow::derate_pct [case_text flow_derate_late_only.sdc]}
expect_error derate_none {flow::derate_pct [case_text flow_drc_three.rpt]}

# Leakage sum and decap count from a census
set census [flow::read_census [case_text flow_census.txt]]
expect_value leakage_pw_unit {flow::leakage_nw $census [flow::liberty_leakage [case_text flow_cells.lib]]} 1.06559 1e-9
expect_value leakage_nw_unit {flow::leakage_nw $census [flow::liberty_leakage [case_text flow_cells_nw.lib]]} 1065.59 1e-6
expect_value decap_one {flow::decap_cells $census} 1
expect_error leakage_unknown_cell {
    flow::leakage_nw [list {x1 sg13g2_nand2_1 {}}] [flow::liberty_leakage [case_text flow_cells.lib]]
}
expect_error leakage_no_unit {flow::liberty_leakage [string map {leakage_power_unit unit} [case_text flow_cells.lib]]}
expect_error census_garbled {flow::read_census [case_text flow_census_garbled.txt]}
expect_error census_empty {flow::read_census [case_text flow_drc_clean.rpt]}

# Routed netlist in the SPICE pin order, fill left out
set cells [flow::spice_cells [case_text flow_cells.spice]]
set scratch [file join $here .. build tests flow]
file mkdir $scratch
set spice [file join $scratch routed.spice]
if {[catch {flow::write_spice $census $cells {spike rst_n sdo} $spice} count]} {
    puts "FAIL spice_write: error '$count'"
} else {
    set text [flow::slurp $spice]
    set ok [expr {$count == 4
        && [string first "x_117_ sdo _000_ VDD VSS sg13g2_inv_1" $text] >= 0
        && [string first "xtoggle__DFF_PN0_ toggle spike _000_ rst_n VDD VSS sg13g2_dfrbpq_1" $text] >= 0
        && [string first "xDECAP_1 VDD VSS sg13g2_decap_4" $text] >= 0
        && [string first "FILLER" $text] < 0
        && [string first ".subckt spike_counter spike rst_n sdo VDD VSS" $text] >= 0}]
    if {$ok} {
        puts "PASS spice_write"
    } else {
        puts "FAIL spice_write: $count cells\n$text"
    }
}
expect_error spice_unconnected_port {flow::write_spice $census $cells {spike win} $spice}
expect_error spice_unknown_cell {flow::write_spice [list {x1 sg13g2_nand2_1 {}}] $cells {} $spice}
