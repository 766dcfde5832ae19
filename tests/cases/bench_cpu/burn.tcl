# Busy loop for a given CPU time

proc own_ticks {} {
    set channel [open /proc/self/stat]
    set text [read $channel]
    close $channel
    set fields [split [string range $text [string last ")" $text]+2 end] " "]
    return [expr {[lindex $fields 11] + [lindex $fields 12]}]
}

lassign $argv seconds ticks
set target [expr {round($seconds * $ticks)}]
set count 0
while {[own_ticks] < $target} {
    for {set k 0} {$k < 20000} {incr k} {
        incr count
    }
}
puts [format %.2f [expr {double([own_ticks]) / $ticks}]]
