# Mismatch samples and the walk for Cell M

package require Tcl 8.6
package require ishlobe::sim
package require ishlobe::size::batch
package require ishlobe::size::choice
package provide ishlobe::size::mismatch 0.1

# Keep only one recipe of a block
proc ishlobe::size::bench_block {block bench} {
    if {![dict exists $block recipes $bench]} {
        fail SIZE_BLOCK "no recipe $bench in [dict get $block name]"
    }
    dict set block recipes [dict create $bench [dict get $block recipes $bench]]
    return $block
}

# Keep only the recipe of the bench that gives a row's figure
proc ishlobe::size::bench_of {block row} {
    set bench [owner $row]
    if {![dict exists $block recipes $bench]} {
        fail SIZE_BLOCK "no recipe of [dict get $block name] gives [dict get $row figure]"
    }
    return [bench_block $block $bench]
}

# Name what a sample deck simulates: the whole candidate, or its group's widths
proc ishlobe::size::subject {block candidate parameters} {
    variable run
    if {[llength [groups_of $block]] == 1} {
        foreach entry [dict get $run candidates] {
            if {[dict get $entry id] == [dict get $candidate id]} {
                return [describe $entry]
            }
        }
    }
    return [join [lmap {parameter width} [projection $candidate $parameters] {format "%s %s" $parameter $width}] {, }]
}

# Write the decks of seeds 1 to count, given as {candidate bench corner count figures} requests
#
# Each seed is a deck of its own with the widths written out, because a deck
# that holds .option seed=N draws the same numbers again on every reset.
# Requests for one recipe over the same group widths share each seed's deck,
# which gives all their figures, and a seed whose figures are all known is
# not run again. With mode strict a failed run stops the study; with mode
# lenient it is an error of that sample.
proc ishlobe::size::draw_tasks {label requests mode} {
    variable run
    set block [dict get $run block]
    set step [dict get $block step confirm]

    # Gather the figures that each seed of each recipe and group widths must give
    set wanted [dict create]
    foreach request $requests {
        lassign $request candidate bench corner count figures
        if {![llength $figures]} {
            fail SIZE_BLOCK "a request for samples of $bench names no figure"
        }
        set parameters [group_of_bench $block $bench]
        set key [projection $candidate $parameters]
        for {set seed 1} {$seed <= $count} {incr seed} {
            set missing [lmap figure $figures {
                if {[dict exists $run draws $figure $key $corner $seed]} continue
                set figure
            }]
            if {![llength $missing]} {
                continue
            }
            set slot [list $key $bench $corner $seed]
            if {![dict exists $wanted $slot]} {
                dict set wanted $slot [dict create candidate $candidate count $count figures {} \
                    parameters $parameters]
            }
            set known [dict get $wanted $slot figures]
            foreach figure $missing {
                if {$figure ni $known} {
                    lappend known $figure
                }
            }
            dict set wanted $slot figures $known
            dict set wanted $slot count [expr {max($count, [dict get $wanted $slot count])}]
        }
    }

    # Write one deck for each seed
    set tasks {}
    dict for {slot entry} $wanted {
        lassign $slot key bench corner seed
        set figures [dict get $entry figures]
        set count [dict get $entry count]
        set candidate [representative $block $key [dict get $entry candidate id]]
        set shown [dict create]
        foreach figure $figures {
            dict for {name row} [dict get $run table rows] {
                if {[measure $row] eq $figure} {
                    set statistic [shown_as $row]
                    if {![sampled_row $row] || [dict get $row samples] != $count} {
                        lset statistic 0 [expr {[dict exists $row min] ? "low" : "high"}]
                    }
                    dict set shown $figure $statistic
                }
            }
        }
        set post [expr {[llength [lmap figure $figures {
            if {$figure ni [dict get $block derived]} continue
            set figure
        }]] > 0}]
        set settings [dict get $run settings $corner]
        set header [ishlobe::sim::header $settings $seed 1]
        lappend tasks [dict create stage $label corner $corner seed $seed count $count key $key \
            bench $bench mode $mode wanted $figures shown $shown post $post candidates [list $candidate] \
            subject [subject $block $candidate [dict get $entry parameters]] finish ishlobe::size::sampled \
            name $label/$corner/c[dict get $candidate id]_${bench}_s$seed \
            deck [single [bench_block $block $bench] $settings $candidate $step $header]]
    }
    return $tasks
}

# Run seeds of candidates, given as requests for draw_tasks
proc ishlobe::size::samples {label requests mode} {
    variable run
    pool [draw_tasks $label $requests $mode] [dict get $run jobs] ishlobe::size::dispatch
}

# Store one finished sample, and print a line when a group's corner is complete
proc ishlobe::size::sampled {task} {
    variable run
    set block [dict get $run block]
    set recipe [bench_block $block [dict get $task bench]]
    set corner [dict get $task corner]
    set seed [dict get $task seed]
    set key [dict get $task key]
    set vdd [dict get $run settings $corner vdd]
    set wanted [dict get $task wanted]

    # Read the wanted figures, all of them or the study stops in strict mode
    set entries [dict create]
    if {[dict get $task mode] eq "strict"} {
        set printed [lmap figure $wanted {
            if {$figure in [dict get $block derived]} continue
            set figure
        }]
        set figures [lindex [harvest $recipe $task $printed $vdd] 0]
        foreach figure $wanted {
            if {![dict exists $figures $figure]} {
                fail SIZE_FIGURE "sample $seed of [dict get $task subject] at $corner gives no $figure"
            }
            dict set entries $figure [dict get $figures $figure]
        }
    } else {
        foreach figure $wanted {
            set entry [outcome $recipe $task $figure $vdd]
            if {[string match "run failed:*" [lindex $entry 1]]} {
                puts "size: [dict get $task stage] $corner [dict get $task subject] seed $seed: [lindex $entry 1]"
            }
            dict set entries $figure $entry
        }
    }
    dict for {figure entry} $entries {
        dict set run draws $figure $key $corner $seed $entry
    }
    dict incr run samples

    # Drop the curves, which a walk of 200 seeds would pile up
    foreach path [glob -nocomplain -directory [file join [dict get $task folder] c0] *.dat] {
        file delete $path
    }

    # Report the corner once every seed is in
    set count [dict get $task count]
    set words {}
    foreach figure $wanted {
        set samples [first_seeds [dict get $run draws $figure $key $corner] $count]
        if {[dict size $samples] < $count} {
            return
        }
        lappend words [spread_words $figure [spread $samples $count] [dict get $task shown $figure]]
    }
    puts "size: [dict get $task stage] $corner [dict get $task subject]: [join $words {; }] over $count seeds"
    flush stdout
}

# Say what a spread of samples gives, with the statistic that its row takes
#
# The statistic is low, high, least or greatest, and the unit that of the row.
proc ishlobe::size::spread_words {figure spread shown} {
    variable run
    lassign $shown statistic unit
    if {[dict get $spread kind] eq "error"} {
        return "$figure [dict get $spread figure]"
    }
    set places [digits $unit]
    set words [statistic_words $statistic]
    set text [format "mean %.${places}f %s, sigma %.${places}f %s, %s %.${places}f %s" \
        [dict get $spread mean] $unit [dict get $spread sigma] $unit $words [dict get $spread $statistic] $unit]
    if {[llength [dict get $run block mismatch]] > 1 || [llength [groups_of [dict get $run block]]] > 1} {
        set text "$figure $text"
    }
    return $text
}

# Say a statistic of samples in words
proc ishlobe::size::statistic_words {statistic} {
    return [dict get {low "mean minus 3 sigma" high "mean plus 3 sigma" least "least sample"
        greatest "greatest sample"} $statistic]
}

# Name the statistic and unit in which a row's samples are shown
proc ishlobe::size::shown_as {row} {
    set lower [dict exists $row min]
    if {![sampled_row $row] || [dict get $row statistic] eq "3sigma"} {
        set statistic [expr {$lower ? "low" : "high"}]
    } else {
        set statistic [expr {$lower ? "least" : "greatest"}]
    }
    return [list $statistic [dict get $row unit]]
}

# Ask for samples of the Cell M conditions of candidates at corners, given as {candidate corner} pairs
proc ishlobe::size::condition_requests {pairs} {
    variable run
    set block [dict get $run block]
    set rows [dict get $run table rows]
    set requests {}
    foreach condition [dict get $block mismatch] {
        set row [dict get $rows [dict get $condition row]]
        set bench [owner $row]
        foreach pair $pairs {
            lassign $pair candidate corner name
            if {$name ne "" && $name ne [dict get $condition row]} {
                continue
            }
            lappend requests [list $candidate $bench $corner [dict get $condition samples] [list [measure $row]]]
        }
    }
    return $requests
}

# Walk the candidates that meet the table, smallest first, for Cell M
#
# Each group of equal area is sampled, for each condition, at each member's
# worst corner of the condition's row. Where one passes, it is sampled at
# every other corner too, and the walk stops once a member passes everywhere.
# The quick grid stops at the first pass at the worst corners.
proc ishlobe::size::walk_mismatch {scope} {
    variable run
    set conditions [dict get $run block mismatch]
    set rows [dict get $run table rows]
    set corners [dict keys [dict get $run table corners]]
    foreach group [groups [finalists]] {
        set pairs {}
        foreach candidate $group {
            set summary [summary $rows $corners $candidate]
            foreach condition $conditions {
                set name [dict get $condition row]
                set corner [dict get $summary rows $name corner]
                lappend pairs [list $candidate $corner $name]
                dict set run walked [dict get $candidate id] $name $corner
            }
        }
        samples mismatch [condition_requests $pairs] lenient

        # Keep the members that pass where they were sampled
        set ids [lmap candidate $group {dict get $candidate id}]
        set passed {}
        foreach candidate [gathered] {
            if {[dict get $candidate id] in $ids && [robust $conditions $corners sampled $candidate]} {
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
                lappend pairs [list $candidate $corner ""]
            }
        }
        samples mismatch [condition_requests $pairs] lenient
        foreach candidate [gathered] {
            if {[dict get $candidate id] in $ids && [robust $conditions $corners all $candidate]} {
                return
            }
        }
    }
}
