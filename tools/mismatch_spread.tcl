# Mismatch spread by seed set

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ishlobe::spread

if {[llength $argv] < 2 || [llength $argv] > 4} {
    puts stderr "usage: tclsh tools/mismatch_spread.tcl FOLDER CORNER \[FIGURE\] \[SIZE\]"
    exit 2
}
lassign $argv folder corner figure size
if {$figure eq ""} {
    set figure read_snm
}
if {$size eq ""} {
    set size 40
}

# read the samples and split them into sets
if {[catch {
    lassign [ishlobe::spread::samples $folder snm $corner $figure] first values
    set results [ishlobe::spread::sets $values $size]
} message]} {
    puts stderr "mismatch_spread: $message"
    exit 1
}

# print one line a set, then all samples
puts "$figure at $corner, [llength $values] samples from seed $first, sets of $size"
set last [expr {[llength $results] - 1}]
for {set index 0} {$index <= $last} {incr index} {
    set result [lindex $results $index]
    if {$index == $last} {
        set label all
        set start $first
        set count [llength $values]
    } else {
        set label "set [expr {$index + 1}]"
        set start [expr {$first + $index * $size}]
        set count $size
    }
    puts [format "%-7s seeds %-12s mean %7.2f mV  sigma %6.2f mV  mean - 3 sigma %7.2f mV  least %7.2f mV" \
        $label "$start to [expr {$start + $count - 1}]" \
        [dict get $result mean] [dict get $result sigma] [dict get $result low] [dict get $result least]]
}
