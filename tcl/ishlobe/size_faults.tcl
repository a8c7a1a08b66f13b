# Planted faults for Cell T

package require Tcl 8.6
package require ishlobe::sim
package require ishlobe::size::batch
package require ishlobe::size::choice
package provide ishlobe::size::faults 0.1

# List the fault cases of a candidate as {name devices width row skip}
#
# Every device of a fault must be set by one width. A fault that leaves its
# devices at the candidate's own width is not simulated, and skip gives the
# reason.
proc ishlobe::size::cases {block candidate} {
    set widths [dict get $candidate widths]
    set result {}
    foreach fault [dict get $block faults] {
        lassign $fault name devices expression row
        set parameters {}
        foreach device $devices {
            set parameter ""
            foreach entry [dict get $block widths] {
                if {$device in [lindex $entry 2]} {
                    set parameter [lindex $entry 0]
                }
            }
            if {$parameter eq ""} {
                fail SIZE_BLOCK "fault $name names $device, which no width of [dict get $block name] sets"
            }
            lappend parameters $parameter
        }
        set parameters [lsort -unique $parameters]
        if {[llength $parameters] != 1} {
            fail SIZE_BLOCK "fault $name names devices of more than one width ([join $parameters {, }])"
        }
        set parameter [lindex $parameters 0]
        if {[catch {apply [list widths [list dict with widths [list expr $expression]]] $widths} width]
                || ![string is double -strict $width]} {
            fail SIZE_BLOCK "fault $name gives no width from '$expression': $width"
        }
        set width [format %.3f $width]
        set skip ""
        if {abs($width - [dict get $widths $parameter]) < 1e-9} {
            set skip "not simulated: [join $devices { and }] [expr {[llength $devices] > 1 ? "are" : "is"}]\
                at $width um already"
            if {$width <= 0.42 + 1e-9} {
                append skip ", and nothing narrower is modelled"
            }
        }
        lappend result [list $name $devices $width $row $skip]
    }
    return $result
}

# Simulate every fault case of candidates at corners, each in a deck of its own
#
# A case is keyed by the widths of the group whose recipe gives its row, so
# candidates that share them share the case. A row over mismatch samples
# takes a deck for each seed. A case whose run fails is recorded as an error,
# which is no catch, and the other cases go on.
proc ishlobe::size::plant {candidates corners} {
    variable run
    set block [dict get $run block]
    set rows [dict get $run table rows]
    set tasks {}
    set seen [dict create]
    foreach candidate $candidates {
        dict set run planted [dict get $candidate id] 1
        foreach case [cases $block $candidate] fault [dict get $block faults] {
            lassign $case name devices width row skip
            set key [fault_key $block $rows $fault $candidate]
            set parameters [group_of_bench $block [owner [dict get $rows $row]]]
            set subject [representative $block $key [dict get $candidate id]]
            set recipe [bench_of $block [dict get $rows $row]]
            set figure [measure [dict get $rows $row]]
            set overrides [lmap device $devices {list $device $width}]
            foreach corner $corners {
                if {[dict exists $run faults $key $name $corner] || [dict exists $seen [list $key $name $corner]]} {
                    continue
                }
                dict set seen [list $key $name $corner] 1
                if {$skip ne ""} {
                    dict set run faults $key $name $corner [list none $skip]
                    continue
                }
                set settings [dict get $run settings $corner]
                set common [dict create corner $corner fault $name row $row figure $figure wanted [list $figure] \
                    key $key candidates [list $subject] subject [subject $block $candidate $parameters] \
                    post [expr {$figure in [dict get $block derived]}]]
                if {![sampled_row [dict get $rows $row]]} {
                    lappend tasks [dict merge $common [dict create name faults/$name/$corner/c[dict get $candidate id] \
                        deck [single $recipe $settings $subject [dict get $block step confirm] \
                            [ishlobe::sim::header $settings] $overrides]]]
                    continue
                }
                set count [dict get $rows $row samples]
                for {set seed 1} {$seed <= $count} {incr seed} {
                    lappend tasks [dict merge $common [dict create seed $seed count $count \
                        name faults/$name/$corner/c[dict get $candidate id]_s$seed \
                        deck [single $recipe $settings $subject [dict get $block step confirm] \
                            [ishlobe::sim::header $settings $seed 1] $overrides]]]
                }
            }
        }
    }
    pool $tasks [dict get $run jobs] ishlobe::size::planted
}

# Store one finished fault case, or one sample of it
proc ishlobe::size::planted {task} {
    variable run
    set rows [dict get $run table rows]
    set key [dict get $task key]
    set name [dict get $task fault]
    set corner [dict get $task corner]
    set figure [dict get $task figure]
    set vdd [dict get $run settings $corner vdd]
    set entry [outcome [dict get $run block] $task $figure $vdd]
    set row [dict get $rows [dict get $task row]]

    # Gather the samples of a case over mismatch until every seed is in
    if {[dict exists $task seed]} {
        dict incr run samples
        dict set run fault_draws $key $name $corner [dict get $task seed] $entry
        set samples [dict get $run fault_draws $key $name $corner]
        if {[dict size $samples] < [dict get $task count]} {
            return
        }
        set entry [sampled_figure $row $samples]
    }
    dict set run faults $key $name $corner $entry
    dict incr run cases
    lassign $entry kind value
    set shown [expr {$kind eq "value" ? [format "%.1f %s" $value [dict get $row unit]] : $value}]
    if {[dict exists $task seed]} {
        append shown " over [dict get $task count] seeds"
    }
    puts "size: fault $name $corner [dict get $task subject]: $shown"
    flush stdout
}

# Walk the candidates that meet the table, smallest first, until Cell T
#
# Each group of equal area is planted at every corner. The cells in extra
# (Cell A and the cell to draw) are planted at every corner too.
proc ishlobe::size::walk_faults {extra} {
    variable run
    set rows [dict get $run table rows]
    set corners [dict keys [dict get $run table corners]]
    set faults [dict get $run block faults]
    foreach group [groups [finalists]] {
        plant $group $corners
        if {[smallest $rows $corners [gathered] [list ishlobe::size::testable $rows $faults]] ne ""} {
            break
        }
    }
    plant [lsearch -all -inline -not -exact $extra ""] $corners
}
