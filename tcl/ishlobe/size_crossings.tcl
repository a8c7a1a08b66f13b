# Corner crossings for Cell X

package require Tcl 8.6
package require ishlobe::size::choice
package provide ishlobe::size::crossings 0.1

# Simulate the candidates that meet the table at every crossing
#
# All are screened with the coarse write step. Those within one step of every
# row, Cell A and Cell M are run again at the fine step. Rows over mismatch
# samples take no step, so their samples are not run again.
proc ishlobe::size::cross {} {
    variable run
    set rows [dict get $run table rows]
    set crossings [dict get $run crossings]
    set step [dict get $run block step]
    set finalists [finalists]
    stage crossings $finalists [everywhere $crossings] [dict get $step screen]

    set passed [lindex [screened $rows $crossings [finalists] [allowance]] 0]
    set confirm {}
    set seen {}
    foreach candidate [list {*}$passed [dict get $run cells A] [dict get $run cells M]] {
        if {$candidate ne "" && [dict get $candidate id] ni $seen} {
            lappend seen [dict get $candidate id]
            lappend confirm $candidate
        }
    }
    stage crossings_confirm $confirm [everywhere $crossings] [dict get $step confirm]
}
