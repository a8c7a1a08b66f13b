# Mismatch walk for Cell M

package require Tcl 8.6
package require ishlobe::sim
package require ishlobe::size::batch
package require ishlobe::size::choice
package provide ishlobe::size::mismatch 0.1

# Keep only the recipe of the bench that gives a row's figure
proc ishlobe::size::bench_of {block row} {
    set bench [lindex [split [dict get $row figure] .] 0]
    if {![dict exists $block recipes $bench]} {
        fail SIZE_BLOCK "no recipe of [dict get $block name] gives [dict get $row figure]"
    }
    dict set block recipes [dict create $bench [dict get $block recipes $bench]]
    return $block
}

# Run seeds 1 to count of candidates, given as {candidate corner} pairs
#
# Each seed of each candidate is a deck of its own, because a deck that holds
# .option seed=N draws the same numbers again on every reset.
proc ishlobe::size::samples {pairs count} {
    variable run
    set condition [dict get $run block mismatch]
    set row [dict get $run table rows [dict get $condition row]]
    set block [bench_of [dict get $run block] $row]
    set step [dict get $run block step confirm]
    set tasks {}
    foreach pair $pairs {
        lassign $pair candidate corner
        set settings [dict get $run settings $corner]
        for {set seed 1} {$seed <= $count} {incr seed} {
            set header [ishlobe::sim::header $settings $seed 1]
            lappend tasks [dict create corner $corner seed $seed candidates [list $candidate] wanted [list [measure $row]] \
                name mismatch/$corner/c[dict get $candidate id]_s$seed \
                deck [single $block $settings $candidate $step $header]]
        }
    }
    pool $tasks [dict get $run jobs] [list ishlobe::size::sampled $block [measure $row] $count]
}

# Store one finished sample, and print a line when a candidate's corner is complete
#
# A run that fails, or a butterfly with an error code, is recorded as an error
# of that sample, so the candidate misses the condition.
proc ishlobe::size::sampled {block figure count task} {
    variable run
    set candidate [lindex [dict get $task candidates] 0]
    set id [dict get $candidate id]
    set corner [dict get $task corner]
    set vdd [dict get $run settings $corner vdd]
    set entry [outcome $block $task $figure $vdd]
    if {[string match "run failed:*" [lindex $entry 1]]} {
        puts "size: mismatch $corner candidate $id seed [dict get $task seed]: [lindex $entry 1]"
    }
    dict set run mismatch $id $corner [dict get $task seed] $entry
    dict incr run samples

    # Drop the curves, which a walk of 200 seeds would pile up
    foreach path [glob -nocomplain -directory [file join [dict get $task folder] c0] *.dat] {
        file delete $path
    }

    if {[dict size [dict get $run mismatch $id $corner]] == $count} {
        set spread [spread [dict get $run mismatch $id $corner] $count]
        if {[dict get $spread kind] eq "error"} {
            set shown [dict get $spread figure]
        } else {
            set shown [format "mean %.1f mV, sigma %.1f mV, mean minus 3 sigma %.1f mV" \
                [dict get $spread mean] [dict get $spread sigma] [dict get $spread low]]
        }
        puts "size: mismatch $corner [describe $candidate]: $shown over $count seeds"
        flush stdout
    }
}

# Walk the candidates that meet the table, smallest first, for Cell M
#
# Each group of equal area is sampled at each member's worst corner of the
# row. Where one passes, it is sampled at every other corner too, and the walk
# stops once a member passes everywhere. The quick grid stops at the first
# pass at the worst corner.
proc ishlobe::size::walk_mismatch {scope} {
    variable run
    set condition [dict get $run block mismatch]
    set rows [dict get $run table rows]
    set corners [dict keys [dict get $run table corners]]
    set count [dict get $condition samples]
    foreach group [groups [finalists]] {
        set pairs {}
        foreach candidate $group {
            set corner [dict get [summary $rows $corners $candidate] rows [dict get $condition row] corner]
            lappend pairs [list $candidate $corner]
            dict set run walked [dict get $candidate id] $corner
        }
        samples $pairs $count

        # Keep the members that pass where they were sampled
        set ids [lmap candidate $group {dict get $candidate id}]
        set passed {}
        foreach candidate [gathered] {
            if {[dict get $candidate id] in $ids && [robust $condition $corners sampled $candidate]} {
                lappend passed $candidate
            }
        }
        if {![llength $passed]} {
            continue
        }
        if {$scope ne "all"} {
            return
        }

        # Confirm them at the other corners
        set pairs {}
        foreach candidate $passed {
            foreach corner $corners {
                if {![dict exists $candidate mismatch $corner]} {
                    lappend pairs [list $candidate $corner]
                }
            }
        }
        samples $pairs $count
        foreach candidate [gathered] {
            if {[dict get $candidate id] in $ids && [robust $condition $corners all $candidate]} {
                return
            }
        }
    }
}
