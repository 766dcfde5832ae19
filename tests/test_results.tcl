# README results table on a written run

source [file join [file dirname [info script]] testlib.tcl]
set script [file join $project_root doc results.tcl]
set cases [file join $project_root tests cases results]
set dir [scratch_dir results]

# Copy the written run and README into a case folder, then let a script of the case spoil them
proc make_case {name {spoil {}}} {
    set folder [file join $::dir $name]
    file mkdir $folder
    file copy [file join $::cases run] [file join $folder run]
    file copy [file join $::cases README.md] [file join $folder README.md]
    if {$spoil ne {}} {
        apply [list {folder} $spoil] $folder
    }
    return $folder
}

proc run_results {folder} {
    set code [catch {exec tclsh $::script [file join $folder run] "the written run" \
        -config [file join $::cases config.toml] -readme [file join $folder README.md] 2>@1} output]
    return [list $code $output]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc replace_in {path from to} {
    write_text $path [string map [list $from $to] [read_text $path]]
}

# Find a row's cells in the written table
proc table_row {text name} {
    foreach line [split $text "\n"] {
        if {[string match "| $name |*" $line]} {
            return [lrange [lmap cell [split $line |] {string trim $cell}] 1 end-1]
        }
    }
    return {}
}

proc expect_row {name text row expected} {
    set got [table_row $text $row]
    check $name {$got eq $expected} "got {$got}, expected {$expected}"
}

# Expect the script to stop with a message and leave the README as it was
proc expect_refused {name folder pattern} {
    set before [read_text [file join $folder README.md]]
    lassign [run_results $folder] code output
    set after [read_text [file join $folder README.md]]
    check $name {$code != 0 && [string match -nocase $pattern $output] && $before eq $after} \
        "exit $code, output: [string map {\n { }} $output]"
}

puts "results table on the written run"
set good [make_case good]
lassign [run_results $good] code output
puts $output
check good_run_exits_zero {$code == 0} $output
set text [read_text [file join $good README.md]]

# Check each row against its known answer
puts "checking the rows"
expect_row plain_row $text rate {rate {at least 1 kHz} 56 12.5 80.25 schematic}
expect_row figure_not_printed $text energy {energy {at most 40 fJ} 9.401 {no value} 38.47 schematic}
expect_row voided_run $text burst {burst {at least 50 %} 1.015 void 23.06 schematic}
expect_row voided_by_other_row $text vp_level {vp_level {at most 300 mV} 251.2 void 262.5 schematic}
expect_row sampled_row $text weight_sigma \
    {weight_sigma {at most 0.04} {0.02 (sigma/mean of 3 samples)} {0.4983 (code4_na)} {0.5475 (code4_na)} schematic}
expect_row nominal_not_samples $text leakage_fast {leakage_fast {at most 2 % (stretch)} 1.263 0.1084 33.31 schematic}
expect_row command_bench $text logic_checks {logic_checks {at least 1} 285 {not run} {not run} configured}
check header_has_corners {[string first "| Row | Limit | tt | slow | fast | Netlist |" $text] >= 0} "no header with the three corners"
check text_outside_kept {[string match "*Text above the table stays as written.*Figures from the written run.*Text below the table stays as written.*" $text]} \
    "the text around the markers changed"
check old_table_gone {[string first "old table" $text] < 0} "the old table is still there"

# Missing inputs
puts "checking missing inputs"
expect_refused missing_run [make_case missing_run {file delete -force [file join $folder run spec]}] "*no spec folder*"
expect_refused missing_report [make_case missing_report {file delete [file join $folder run report.json]}] "*no report*"
expect_refused missing_values [make_case missing_values {file delete [file join $folder run spec values.csv]}] "*no values file*"
expect_refused missing_markers [make_case missing_markers {
    replace_in [file join $folder README.md] "<!-- end of results -->" ""
}] "*no results markers*"
expect_refused missing_statistic [make_case missing_statistic {
    replace_in [file join $folder run spec values.csv] "weight_sigma,\"tt, sigma/mean of 3 samples\",0.02,,schematic\n" ""
}] "*weight_sigma has samples but the run gave no statistic*"

# Garbled inputs
puts "checking garbled inputs"
expect_refused garbled_report [make_case garbled_report {
    set path [file join $folder run report.json]
    write_text $path [string range [read_text $path] 0 60]
}] "*cannot read*report.json*"
expect_refused report_without_spec [make_case report_without_spec {
    replace_in [file join $folder run report.json] "\"spec\": \{" "\"lint\": \{"
}] "*holds no spec check*"
expect_refused values_header [make_case values_header {
    replace_in [file join $folder run spec values.csv] "row,where,value" "row,place,value"
}] "*unexpected header*"
expect_refused values_not_number [make_case values_not_number {
    replace_in [file join $folder run spec values.csv] "rate,slow,12.5" "rate,slow,twelve"
}] "*not a finite number*"
expect_refused log_disagrees [make_case log_disagrees {
    replace_in [file join $folder run spec spikes tt post.log] "rate_khz = 56" "rate_khz = 55"
}] "*rate at tt: the log prints 55*"
expect_refused unplaced_fault [make_case unplaced_fault {
    replace_in [file join $folder run report.json] "1 of 3 runs gave no value: at slow, the measure" "2 of 3 runs gave no value: at slow, the measure"
}] "*burst: signoff counts 2 runs without a value, but*place only 1*"
