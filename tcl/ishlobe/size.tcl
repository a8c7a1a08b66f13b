# Cell sizing study

package require Tcl 8.6
package require ishlobe::sim
package require ishlobe::size::grid
package require ishlobe::size::batch
package require ishlobe::size::choice
package require ishlobe::size::mismatch
package require ishlobe::size::crossings
package require ishlobe::size::faults
package require ishlobe::size::tables
package require ishlobe::size::report
package provide ishlobe::size 0.1

namespace eval ishlobe::size {
    # Most candidates in one deck
    variable most 8
}

# Printed figures of a block: the rows' figures that no post step gives
proc ishlobe::size::printed {block rows given} {
    set result {}
    dict for {name row} $rows {
        lassign [split [dict get $row figure] .] bench figure
        if {[dict exists $block recipes $bench] && $figure ni $given} {
            lappend result $figure
        }
    }
    return $result
}

# Keep only the rows whose figures a recipe gives
proc ishlobe::size::rows_of {rows bench} {
    return [dict filter $rows script {name row} {
        expr {[owner $row] eq $bench}
    }]
}

# Test whether a recipe's judged rows are taken over mismatch samples
#
# A recipe is either sampled for all its rows or for none, because its
# figures are read from one kind of deck.
proc ishlobe::size::sampled_bench {rows bench} {
    set kinds [lsort -unique [lmap row [dict values [rows_of $rows $bench]] {sampled_row $row}]]
    if {[llength $kinds] > 1} {
        fail SIZE_BLOCK "recipe $bench gives rows over samples and nominal rows"
    }
    return [expr {$kinds eq "1"}]
}

# Store a finished batch's figures under its group's widths, and print the progress line
proc ishlobe::size::finish {task} {
    variable run
    set corner [dict get $task corner]
    set vdd [dict get $run settings $corner vdd]
    set block [dict get $run block]
    set rows [dict get $run table rows]
    set bench [dict get $task recipe]

    # Read the figures of this recipe alone, and run the post step only where they need it
    set recipe [dict replace $block recipes [dict create $bench [dict get $block recipes $bench]]]
    set printed [printed $recipe $rows [dict get $block derived]]
    dict set task post 0
    dict for {name row} $rows {
        lassign [split [dict get $row figure] .] owner figure
        if {$owner eq $bench && $figure in [dict get $block derived]} {
            dict set task post 1
        }
    }
    set found [harvest $block $task $printed $vdd]
    foreach key [dict get $task keys] figures $found {
        set known [expr {[dict exists $run found $key $corner] ? [dict get $run found $key $corner] : {}}]
        dict set run found $key $corner [dict merge $known $figures]
        dict set run steps $key $corner $bench [dict get $task step]
    }
    dict incr run batches
    if {![dict get $task first]} {
        return
    }
    set count [llength [dict get $task keys]]
    dict incr run simulated $count

    # Report progress
    set key "[dict get $task stage] $corner [dict get $task group]"
    set done $count
    if {[dict exists $run done $key]} {
        incr done [dict get $run done $key]
    }
    dict set run done $key $done
    set left [expr {[dict get $task total] - $done}]
    puts [format "size: %s %s%s batch %d/%d: %d done, %d left" [dict get $task stage] $corner \
        [expr {[llength [groups_of $block]] > 1 ? " [join [dict get $task group] /]" : ""}] \
        [dict get $task batch] [dict get $task batches] $done $left]
    flush stdout
}

# Keep seeds 1 to count of a corner's samples
#
# The Cell M walk adds seeds to those that the table took, so a row over
# fewer samples reads the first ones.
proc ishlobe::size::first_seeds {samples count} {
    set result [dict create]
    for {set seed 1} {$seed <= $count} {incr seed} {
        if {[dict exists $samples $seed]} {
            dict set result $seed [dict get $samples $seed]
        }
    }
    return $result
}

# Candidates with every figure, sample and fault case found so far
#
# A candidate's figures are those of each group's widths. A row over
# mismatch samples takes its statistic from the samples of its group.
proc ishlobe::size::gathered {} {
    variable run
    set block [dict get $run block]
    set rows [dict get $run table rows]
    set groups [groups_of $block]
    set result {}
    foreach candidate [dict get $run candidates] {
        set figures [dict create]
        foreach item $groups {
            set key [projection $candidate [lindex $item 0]]
            if {![dict exists $run found $key]} {
                continue
            }
            dict for {corner values} [dict get $run found $key] {
                set known [expr {[dict exists $figures $corner] ? [dict get $figures $corner] : {}}]
                dict set figures $corner [dict merge $known $values]
            }
        }
        dict for {name row} $rows {
            if {![sampled_row $row]} {
                continue
            }
            set figure [measure $row]
            set key [projection $candidate [group_of_bench $block [owner $row]]]
            if {![dict exists $run draws $figure $key]} {
                continue
            }
            dict for {corner samples} [dict get $run draws $figure $key] {
                dict set figures $corner $figure [sampled_figure $row $samples]
            }
        }
        dict set candidate figures $figures

        # Mismatch samples of each Cell M row, and fault cases of each fault's widths
        set mismatch [dict create]
        foreach condition [dict get $block mismatch] {
            set row [dict get $rows [dict get $condition row]]
            set figure [measure $row]
            set key [projection $candidate [group_of_bench $block [owner $row]]]
            if {[dict exists $run draws $figure $key]} {
                dict set mismatch [dict get $condition row] [dict get $run draws $figure $key]
            }
        }
        dict set candidate mismatch $mismatch
        set faults [dict create]
        foreach fault [dict get $block faults] {
            set name [lindex $fault 0]
            set key [fault_key $block $rows $fault $candidate]
            if {[dict exists $run faults $key $name]} {
                dict set faults $name [dict get $run faults $key $name]
            }
        }
        dict set candidate faults $faults
        lappend result $candidate
    }
    return $result
}

# Key a fault case by the widths of the group whose recipe gives its row
proc ishlobe::size::fault_key {block rows fault candidate} {
    set row [dict get $rows [lindex $fault 3]]
    return [projection $candidate [group_of_bench $block [owner $row]]]
}

# Candidates that meet every row at every corner, smallest first
proc ishlobe::size::finalists {} {
    variable run
    set rows [dict get $run table rows]
    set corners [dict keys [dict get $run table corners]]
    set result {}
    foreach candidate [gathered] {
        if {[dict get [summary $rows $corners $candidate] met]} {
            lappend result $candidate
        }
    }
    return $result
}

# Split candidates, smallest first, into groups of equal area
proc ishlobe::size::groups {candidates} {
    set result {}
    set group {}
    set area ""
    foreach candidate $candidates {
        if {$area ne "" && abs([dict get $candidate area] - $area) > 1e-6} {
            lappend result $group
            set group {}
        }
        set area [dict get $candidate area]
        lappend group $candidate
    }
    if {[llength $group]} {
        lappend result $group
    }
    return $result
}

# Plan a stage over every group of the block at the same corners
proc ishlobe::size::everywhere {corners} {
    variable run
    return [lmap item [groups_of [dict get $run block]] {list [lindex $item 0] $corners}]
}

# List the projections of candidates over a group's widths, in the candidates' order, as key to id
proc ishlobe::size::projections {candidates parameters} {
    set result [dict create]
    foreach candidate $candidates {
        set key [projection $candidate $parameters]
        if {![dict exists $result $key]} {
            dict set result $key [dict get $candidate id]
        }
    }
    return $result
}

# Simulate candidates at corners, each group over its own widths
#
# The plan gives each group's corners as {parameters corners}. A group whose
# rows are taken over mismatch samples runs a deck for each seed; the others
# run in batches, one deck for each recipe.
proc ishlobe::size::stage {label candidates plan step} {
    variable run
    variable most
    if {![llength $candidates]} {
        return
    }
    set block [dict get $run block]
    set rows [dict get $run table rows]
    set jobs [dict get $run jobs]
    set tasks {}
    foreach item [groups_of $block] {
        lassign $item parameters benches
        set corners {}
        foreach entry $plan {
            if {[lindex $entry 0] eq $parameters} {
                set corners [lindex $entry 1]
            }
        }
        if {![llength $corners]} {
            continue
        }
        set keys [projections $candidates $parameters]

        # Sample each projection at each corner, once
        set sampled [lmap bench $benches {
            if {![sampled_bench $rows $bench]} continue
            set bench
        }]
        foreach bench $sampled {
            set count 0
            set figures {}
            foreach row [dict values [rows_of $rows $bench]] {
                set count [expr {max($count, [dict get $row samples])}]
                lappend figures [measure $row]
            }
            set requests {}
            dict for {key id} $keys {
                foreach corner $corners {
                    lappend requests [list [representative $block $key $id] $bench $corner $count $figures]
                }
            }
            lappend tasks {*}[draw_tasks $label $requests strict]
        }

        # Split the rest into batches
        set nominal [lmap bench $benches {
            if {$bench in $sampled} continue
            set bench
        }]
        if {![llength $nominal]} {
            continue
        }
        set share [expr {max(1, int(ceil(2.0 * $jobs / [llength $corners])))}]
        foreach corner $corners {
            set settings [dict get $run settings $corner]

            # Leave out widths that a stage has run here at this step or the fine one
            set members {}
            dict for {key id} $keys {
                set done 1
                foreach bench $nominal {
                    if {![dict exists $run steps $key $corner $bench]
                            || [dict get $run steps $key $corner $bench] ni [list $step [dict get $block step confirm]]} {
                        set done 0
                    }
                }
                if {!$done} {
                    lappend members [representative $block $key $id]
                }
            }
            set count [llength $members]
            if {!$count} {
                continue
            }
            set size [expr {min($most, max(1, int(ceil(double($count) / $share))))}]
            set batches [expr {int(ceil(double($count) / $size))}]
            for {set batch 0} {$batch < $batches} {incr batch} {
                set chosen [lrange $members [expr {$batch * $size}] [expr {($batch + 1) * $size - 1}]]
                set first 1
                foreach bench $nominal {
                    set recipe [dict replace $block recipes [dict create $bench [dict get $block recipes $bench]]]
                    lappend tasks [dict create stage $label corner $corner step $step candidates $chosen \
                        keys [lmap candidate $chosen {projection $candidate $parameters}] group $parameters \
                        batch [expr {$batch + 1}] batches $batches total $count recipe $bench first $first \
                        name $label/${corner}_b[expr {$batch + 1}]_$bench \
                        deck [deck $recipe $settings $chosen $step] finish ishlobe::size::finish]
                    set first 0
                }
            }
        }
    }
    pool $tasks $jobs ishlobe::size::dispatch
}

# Hand a finished task to the command that it names
proc ishlobe::size::dispatch {task} {
    {*}[dict get $task finish] $task
}

# Read the CPU seconds of this process and of its children that have ended
proc ishlobe::size::cpu {} {
    variable ticks
    if {![info exists ticks]} {
        if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks]} {
            set ticks 100
        }
    }
    if {[catch {
        set channel [open /proc/self/stat]
        set text [read $channel]
        close $channel
    }]} {
        return ""
    }

    # Count from the state field, which follows the command name
    set fields [regexp -all -inline {\S+} [string range $text [string last ")" $text]+1 end]]
    lassign [lrange $fields 11 14] user system children children_system
    return [expr {($user + $system + $children + $children_system) / double($ticks)}]
}

# Run one stage of the study, and record its wall and CPU time
proc ishlobe::size::timed {label script} {
    variable run
    set wall [clock milliseconds]
    set used [cpu]
    puts "size: $label stage starts"
    flush stdout
    uplevel 1 $script
    set seconds [expr {([clock milliseconds] - $wall) / 1000.0}]
    set spent [cpu]
    set cpu [expr {$used eq "" || $spent eq "" ? "" : $spent - $used}]
    dict set run times $label [dict create wall $seconds cpu $cpu]
    puts [format "size: %s stage took %.1f s wall%s" $label $seconds \
        [expr {$cpu eq "" ? "" : [format ", %.1f s CPU" $cpu]}]]
    flush stdout
}

# Read the Cell M conditions of a block, each as {row R samples N min M}
#
# A condition without min holds its row's own bound, the sizing bar where the
# row has one.
proc ishlobe::size::conditions {block rows} {
    set result {}
    foreach condition [dict get $block mismatch] {
        if {[catch {dict size $condition}] || ![dict exists $condition row] || ![dict exists $condition samples]} {
            fail SIZE_BLOCK "the mismatch condition '$condition' gives no row or no samples"
        }
        set name [dict get $condition row]
        if {![dict exists $rows $name]} {
            fail SIZE_BLOCK "the mismatch condition's row $name is not judged"
        }
        if {![dict exists $condition min]} {
            if {![dict exists $rows $name min]} {
                fail SIZE_BLOCK "the mismatch condition's row $name has no lower bound"
            }
            dict set condition min [dict get $rows $name min]
        }
        dict set condition unit [dict get $rows $name unit]
        foreach key {min samples} {
            if {![string is double -strict [dict get $condition $key]]} {
                fail SIZE_BLOCK "the mismatch condition of $name has $key '[dict get $condition $key]', not a number"
            }
        }
        lappend result $condition
    }
    if {![llength $result]} {
        fail SIZE_BLOCK "the block gives no mismatch condition"
    }
    return $result
}

# Load the block and table, and set up an empty study
proc ishlobe::size::begin {options} {
    variable run
    set block [block [dict get $options block]]
    set limits [dict get $block limits]
    if {[dict exists $options limits]} {
        set limits [dict get $options limits]
    }
    set bars [expr {[dict exists $block bars] ? [dict get $block bars] : {}}]
    set table [table $limits [dict get $block rows] $bars]
    set rows [dict get $table rows]
    if {[catch {ishlobe::sim::crossings [dict get $table corners]} crossings]} {
        fail SIZE_LIMITS $crossings
    }
    foreach bench [dict keys [dict get $block recipes]] {
        sampled_bench $rows $bench
    }
    foreach fault [dict get $block faults] {
        if {[llength $fault] != 4 || ![dict exists $rows [lindex $fault 3]]} {
            fail SIZE_BLOCK "fault '$fault' is not {name devices width row} with a judged row"
        }
    }
    dict set block mismatch [conditions $block $rows]

    # Filter the grid by area
    set most_area Inf
    dict for {name row} $rows {
        if {[area_row $row] && [dict exists $row max]} {
            set most_area [dict get $row max]
        }
    }
    set drawn [drawn $block]
    lassign [grid $block [dict get $options quick] $most_area $drawn] combinations candidates
    if {![dict exists $options out]} {
        dict set options out [dict get $block report]
    }
    set run [dict create block $block table $table candidates $candidates \
        settings [dict merge [dict get $table corners] $crossings] crossings [dict keys $crossings] \
        found {} steps {} draws {} faults {} planted {} done {} times {} cells {} \
        simulated 0 batches 0 samples 0 cases 0 jobs [dict get $options jobs] \
        dropped {} screens {} walked {} \
        most_area $most_area combinations $combinations drawn $drawn options $options limits $limits]
    set folder [dict get $options out]
    set ishlobe::sim::runs [file join $folder runs]
    file delete -force $ishlobe::sim::runs
    return $run
}

# Simulate every candidate against the table, and choose Cell A
proc ishlobe::size::sweep {} {
    variable run
    set rows [dict get $run table rows]
    set corners [dict keys [dict get $run table corners]]
    set candidates [dict get $run candidates]
    set step [dict get $run block step]
    if {![llength $candidates]} {
        return
    }

    # Simulate the smallest candidate everywhere
    set first [lindex $candidates 0]
    stage reference [list $first] [everywhere $corners] [dict get $step confirm]

    # Screen the rest at the worst corners of each group's rows
    set smallest [lindex [gathered] 0]
    set plan {}
    set union {}
    foreach item [groups_of [dict get $run block]] {
        lassign $item parameters benches
        set own [dict filter $rows script {name row} {
            expr {[owner $row] in $benches}
        }]
        set screens [screens $own $corners $smallest]
        lappend plan [list $parameters $screens]
        foreach corner $screens {
            if {$corner ni $union} {
                lappend union $corner
            }
        }
    }
    dict set run screens $plan
    stage screen [lrange $candidates 1 end] $plan [dict get $step screen]
    set screened [lmap candidate [gathered] {
        if {[dict get $candidate id] == [dict get $first id]} continue
        set candidate
    }]
    lassign [screened $rows $union $screened [allowance]] finalists dropped
    dict set run dropped $dropped

    # Confirm the finalists everywhere
    stage confirm $finalists [everywhere $corners] [dict get $step confirm]
}

# Allow one coarse step, in mV, on the figures that the step sweeps
proc ishlobe::size::allowance {} {
    variable run
    set result [dict create]
    foreach figure [dict get $run block step figures] {
        dict set result $figure [expr {1000.0 * [dict get $run block step screen]}]
    }
    return $result
}

# Run the whole sizing study of a block, write the report, and return the cells
#
# The result is a dict of A, M, X, T and draw to a candidate or an empty
# string, with the rule by which the cell to draw was chosen.
proc ishlobe::size::size {options} {
    variable run
    set started [clock milliseconds]
    set used [cpu]
    begin $options
    set rows [dict get $run table rows]
    set corners [dict keys [dict get $run table corners]]
    set conditions [dict get $run block mismatch]
    set scope [expr {[dict get $options quick] ? "sampled" : "all"}]
    puts "size: [llength [dict get $run candidates]] of [dict get $run combinations] candidates fit in\
        [dict get $run most_area] um2, [llength $corners] corners, [llength [dict get $run crossings]] crossings,\
        [dict get $options jobs] jobs"
    flush stdout

    timed table sweep
    set cell_a [choose $rows $corners [gathered]]
    dict set run cells A $cell_a

    if {$cell_a ne ""} {
        timed mismatch {walk_mismatch $scope}
        dict set run cells M [smallest $rows $corners [gathered] [list ishlobe::size::robust $conditions $corners $scope]]
        timed crossings cross
        set crossed [list ishlobe::size::crossed $rows [dict get $run crossings]]
        dict set run cells X [smallest $rows $corners [gathered] $crossed]
        lassign [to_draw $rows $corners [dict get $run crossings] [gathered] $conditions $scope] draw rule
        dict set run cells draw $draw
        dict set run rule $rule
        timed faults {walk_faults [list $cell_a $draw]}
        dict set run cells T [smallest $rows $corners [gathered] \
            [list ishlobe::size::testable $rows [dict get $run block faults]]]
    }

    set spent [cpu]
    dict set run seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set run cpu [expr {$used eq "" || $spent eq "" ? "" : $spent - $used}]
    set folder [dict get $run options out]
    report $folder
    set result [dict create out $folder rule [expr {[dict exists $run rule] ? [dict get $run rule] : ""}]]
    foreach name {A M X T draw} {
        dict set result $name [expr {[dict exists $run cells $name] ? [dict get $run cells $name] : ""}]
    }
    dict set result samples [sample_lines [dict get $result draw]]
    return $result
}
