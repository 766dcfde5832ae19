# Test helpers

set project_root [file normalize [file join [file dirname [info script]] ..]]

# Report one case from a condition
proc check {name condition {detail ""}} {
    if {[uplevel 1 [list expr $condition]]} {
        puts "PASS $name"
    } else {
        puts "FAIL $name: $detail"
    }
}

# Report one case that passes when the script raises an error
proc expect_error {name script} {
    if {[catch {uplevel 1 $script} message]} {
        puts "PASS $name"
    } else {
        puts "FAIL $name: no error, returned '$message'"
    }
}

# Compare a number with its known answer within a relative tolerance
proc tcl::mathfunc::near {value expected tolerance} {
    if {$expected == 0} {
        return [expr {abs($value) <= $tolerance}]
    }
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Write a wrdata-like table to a file under the build folder
proc write_table {path names rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $names " "]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc scratch_dir {name} {
    set dir [file join $::project_root build tests $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Run a post script on one record, return {exit-code figures output}
proc run_post {post path} {
    set code [catch {exec tclsh $post $path 2>@1} output]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $code $figures $output]
}

# Run the post script in ::post on a record folder, as signoff would
proc run_record {folder} {
    set ::env(SIGNOFF_DIR) $folder
    return [run_post $::post $folder]
}

proc expect_figures {name folder expected} {
    lassign [run_record $folder] code figures output
    if {$code != 0} {
        puts "FAIL $name: post failed: [string map {\n { }} $output]"
        return
    }
    dict for {figure value} $expected {
        if {![dict exists $figures $figure] || !near([dict get $figures $figure], $value, 1e-3)} {
            set got [expr {[dict exists $figures $figure] ? [dict get $figures $figure] : "missing"}]
            puts "FAIL $name: $figure = $got, expected $value"
            return
        }
    }
    puts "PASS $name"
}

