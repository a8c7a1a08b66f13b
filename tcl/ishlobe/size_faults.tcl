# Planted faults for Cell T

package require Tcl 8.6
package require ishlobe::sim
package require ishlobe::size::batch
package require ishlobe::size::choice
package provide ishlobe::size::faults 0.1

# List the fault cases of a candidate as {name device width row skip}
#
# A fault that leaves its device at the candidate's own width is not
# simulated, and skip gives the reason.
proc ishlobe::size::cases {block candidate} {
    set widths [dict get $candidate widths]
    set result {}
    foreach fault [dict get $block faults] {
        lassign $fault name device expression row
        set parameter ""
        foreach entry [dict get $block widths] {
            if {$device in [lindex $entry 2]} {
                set parameter [lindex $entry 0]
            }
        }
        if {$parameter eq ""} {
            fail SIZE_BLOCK "fault $name names $device, which no width of [dict get $block name] sets"
        }
        if {[catch {apply [list widths [list dict with widths [list expr $expression]]] $widths} width]
                || ![string is double -strict $width]} {
            fail SIZE_BLOCK "fault $name gives no width from '$expression': $width"
        }
        set width [format %.3f $width]
        set skip ""
        if {abs($width - [dict get $widths $parameter]) < 1e-9} {
            set skip "not simulated: $device is at $width um already"
            if {$width <= 0.42 + 1e-9} {
                append skip ", and nothing narrower is modelled"
            }
        }
        lappend result [list $name $device $width $row $skip]
    }
    return $result
}

# Simulate every fault case of candidates at corners, each in a deck of its own
#
# A case whose run fails is recorded as an error, which is no catch, and the
# other cases go on.
proc ishlobe::size::plant {candidates corners} {
    variable run
    set block [dict get $run block]
    set rows [dict get $run table rows]
    set tasks {}
    foreach candidate $candidates {
        set id [dict get $candidate id]
        foreach case [cases $block $candidate] {
            lassign $case name device width row skip
            foreach corner $corners {
                if {[dict exists $run faults $id $name $corner]} {
                    continue
                }
                if {$skip ne ""} {
                    dict set run faults $id $name $corner [list none $skip]
                    continue
                }
                set settings [dict get $run settings $corner]
                set recipe [bench_of $block [dict get $rows $row]]
                set figure [measure [dict get $rows $row]]
                lappend tasks [dict create corner $corner fault $name figure $figure wanted [list $figure] \
                    candidates [list $candidate] name faults/$name/$corner/c$id \
                    deck [single $recipe $settings $candidate [dict get $block step confirm] \
                        [ishlobe::sim::header $settings] [list $device $width]]]
            }
        }
    }
    pool $tasks [dict get $run jobs] ishlobe::size::planted
}

# Store one finished fault case
proc ishlobe::size::planted {task} {
    variable run
    set candidate [lindex [dict get $task candidates] 0]
    set id [dict get $candidate id]
    set corner [dict get $task corner]
    set figure [dict get $task figure]
    set vdd [dict get $run settings $corner vdd]
    set entry [outcome [dict get $run block] $task $figure $vdd]
    dict set run faults $id [dict get $task fault] $corner $entry
    dict incr run cases
    lassign $entry kind value
    set shown [expr {$kind eq "value" ? [format "%.1f mV" $value] : $value}]
    puts "size: fault [dict get $task fault] $corner [describe $candidate]: $shown"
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
