# mirror post-processing

# Read the code currents and the test_i meter written by the deck.
proc mirror_read {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set data [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} continue
        set key [lindex $line 0]
        set values [lrange $line 1 end]
        foreach value $values {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
                error "value '$value' of $key is not a finite number"
            }
        }
        dict set data $key $values
    }
    foreach key {code_a test_i_meter} count {8 1} {
        if {![dict exists $data $key]} {
            error "$key is missing from $path"
        }
        if {[llength [dict get $data $key]] != $count} {
            error "$key holds [llength [dict get $data $key]] values, not $count"
        }
    }
    return $data
}

# Largest magnitude of a list, keeping its sign.
proc mirror_worst {values} {
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Compute the figures from eight code currents in amperes.
# The LSB comes from the end points, so a run whose code 7 is not above code 0 cannot be judged.
proc mirror_figures {currents} {
    if {[llength $currents] != 8} {
        error "need 8 code currents, got [llength $currents]"
    }
    set first [lindex $currents 0]
    set last [lindex $currents 7]
    set lsb [expr {($last - $first) / 7.0}]
    if {$lsb <= 0} {
        error "code 7 current is not above code 0, LSB $lsb"
    }
    set code1 [lindex $currents 1]
    if {$code1 <= 0} {
        error "code 1 current is not positive"
    }

    set inl {}
    for {set code 0} {$code < 8} {incr code} {
        set ideal [expr {$first + $code * $lsb}]
        lappend inl [expr {([lindex $currents $code] - $ideal) / $lsb}]
    }
    set dnl {}
    for {set code 1} {$code < 8} {incr code} {
        set step [expr {[lindex $currents $code] - [lindex $currents [expr {$code - 1}]]}]
        lappend dnl [expr {$step / $lsb - 1.0}]
    }

    return [dict create \
        code4_na [expr {[lindex $currents 4] * 1e9}] \
        inl_lsb [expr {abs([mirror_worst $inl])}] \
        dnl_lsb [expr {abs([mirror_worst $dnl])}] \
        leak_pct [expr {100.0 * $first / $code1}] \
        lsb_pa [expr {$lsb * 1e12}]]
}

# Convert the test_i meter to the current sunk from the pin.
# The meter reads positive when current leaves test_i toward the tester's sink.
# A source in place of the sink lifts vp to vddn and reads as no weight at all, so it fails here.
proc mirror_test_i {meter} {
    set sunk [expr {$meter * 1e9}]
    if {$sunk <= 0} {
        error "test_i sources [expr {-$sunk}] nA into vp, the tester must sink"
    }
    return $sunk
}

proc mirror_main {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "mirror_post: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {
        set data [mirror_read [file join $env(SIGNOFF_DIR) mirror_codes.txt]]
        set figures [mirror_figures [dict get $data code_a]]
        set test_i [mirror_test_i [lindex [dict get $data test_i_meter] 0]]
    } message]} {
        puts stderr "mirror_post: $message"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    puts [format "test_i_na = %.6g" $test_i]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    mirror_main
}
