# Mismatch spread

package require Tcl 8.6
package require ishlobe::sim
package provide ishlobe::spread 0.1

namespace eval ishlobe::spread {}

# Read one figure of every mismatch sample of a corner, in sample order
#
# The folder is a signoff sim output folder, whose sample runs are
# spec/BENCH/CORNER_sample_N with N counting up without a gap.
proc ishlobe::spread::samples {folder bench corner figure} {
    set runs [dict create]
    foreach path [glob -nocomplain -type d -directory [file join $folder spec $bench] ${corner}_sample_*] {
        if {![regexp {_sample_0*([1-9][0-9]*)$} [file tail $path] -> number]} {
            error "sample folder $path has no sample number"
        }
        dict set runs $number $path
    }
    if {![dict size $runs]} {
        error "no samples of $corner in [file join $folder spec $bench]"
    }

    set numbers [lsort -integer [dict keys $runs]]
    set expected [lindex $numbers 0]
    set values {}
    foreach number $numbers {
        if {$number != $expected} {
            error "sample $expected of $corner is missing (samples [lindex $numbers 0] to [lindex $numbers end])"
        }
        incr expected

        # read the figure that the post step printed
        set log [file join [dict get $runs $number] post.log]
        if {![file isfile $log]} {
            error "sample $number has no post.log"
        }
        set channel [open $log]
        set text [read $channel]
        close $channel
        if {[catch {ishlobe::sim::figures $text} figures]} {
            error "sample $number: $figures"
        }
        if {![dict exists $figures $figure]} {
            error "sample $number gives no $figure"
        }
        lappend values [dict get $figures $figure]
    }
    return [list [lindex $numbers 0] $values]
}

# Count, mean, sample sigma, mean minus and plus 3 sigma, least and greatest of a list of values
proc ishlobe::spread::statistics {values} {
    if {[llength $values] < 2} {
        error "[llength $values] values, at least 2 are needed for a sigma"
    }
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e30}} finite] || !$finite} {
            error "value '$value' is not a number"
        }
    }
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create count $count mean $mean sigma $sigma low [expr {$mean - 3.0 * $sigma}] \
        high [expr {$mean + 3.0 * $sigma}] least [tcl::mathfunc::min {*}$values] \
        greatest [tcl::mathfunc::max {*}$values]]
}

# Statistics of each disjoint set of size values, in order, then of all values
proc ishlobe::spread::sets {values size} {
    if {![string is integer -strict $size] || $size < 2} {
        error "set size '$size' is not a whole number of at least 2"
    }
    if {![llength $values] || [llength $values] % $size} {
        error "[llength $values] values do not split into sets of $size"
    }
    set result {}
    for {set start 0} {$start < [llength $values]} {incr start $size} {
        lappend result [statistics [lrange $values $start [expr {$start + $size - 1}]]]
    }
    lappend result [statistics $values]
    return $result
}
