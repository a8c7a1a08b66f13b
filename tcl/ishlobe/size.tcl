# Cell sizing study

package require Tcl 8.6
package require ishlobe::sim
package require ishlobe::size::grid
package require ishlobe::size::batch
package require ishlobe::size::choice
package require ishlobe::size::mismatch
package require ishlobe::size::crossings
package require ishlobe::size::faults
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

# Store a finished batch's figures, and print the progress line
proc ishlobe::size::finish {task} {
    variable run
    set candidates [dict get $task candidates]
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
    foreach candidate $candidates figures $found {
        set id [dict get $candidate id]
        set known [expr {[dict exists $run found $id $corner] ? [dict get $run found $id $corner] : {}}]
        dict set run found $id $corner [dict merge $known $figures]
        dict set run steps $id $corner [dict get $task step]
    }
    dict incr run batches
    if {![dict get $task first]} {
        return
    }
    dict incr run simulated [llength $candidates]

    # Report progress
    set key "[dict get $task stage] $corner"
    set done [llength $candidates]
    if {[dict exists $run done $key]} {
        incr done [dict get $run done $key]
    }
    dict set run done $key $done
    set left [expr {[dict get $task total] - $done}]
    puts [format "size: %s %s batch %d/%d: %d done, %d left" \
        [dict get $task stage] $corner [dict get $task batch] [dict get $task batches] $done $left]
    flush stdout
}

# Candidates with every figure, sample and fault case found so far
proc ishlobe::size::gathered {} {
    variable run
    set result {}
    foreach candidate [dict get $run candidates] {
        set id [dict get $candidate id]
        foreach {key store} {figures found steps steps mismatch mismatch faults faults} {
            if {[dict exists $run $store $id]} {
                dict set candidate $key [dict get $run $store $id]
            } else {
                dict set candidate $key {}
            }
        }
        lappend result $candidate
    }
    return $result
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

# Simulate candidates at corners, in batches
proc ishlobe::size::stage {label candidates corners step} {
    variable run
    variable most
    if {![llength $candidates]} {
        return
    }
    set jobs [dict get $run jobs]
    set count [llength $candidates]
    set share [expr {max(1, int(ceil(2.0 * $jobs / [llength $corners])))}]
    set size [expr {min($most, max(1, int(ceil(double($count) / $share))))}]
    set batches [expr {int(ceil(double($count) / $size))}]

    # Give each recipe a deck of its own, so that a sweep solves only its own cells
    set block [dict get $run block]
    set tasks {}
    foreach corner $corners {
        set settings [dict get $run settings $corner]
        for {set batch 0} {$batch < $batches} {incr batch} {
            set members [lrange $candidates [expr {$batch * $size}] [expr {($batch + 1) * $size - 1}]]
            set first 1
            foreach {bench path} [dict get $block recipes] {
                set recipe [dict replace $block recipes [dict create $bench $path]]
                lappend tasks [dict create stage $label corner $corner step $step candidates $members \
                    batch [expr {$batch + 1}] batches $batches total $count recipe $bench first $first \
                    name $label/${corner}_b[expr {$batch + 1}]_$bench \
                    deck [deck $recipe $settings $members $step]]
                set first 0
            }
        }
    }
    pool $tasks [dict get $run jobs] ishlobe::size::finish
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

# Load the block and table, and set up an empty study
proc ishlobe::size::begin {options} {
    variable run
    set block [block [dict get $options block]]
    set limits [dict get $block limits]
    if {[dict exists $options limits]} {
        set limits [dict get $options limits]
    }
    set table [table $limits [dict get $block rows]]
    set rows [dict get $table rows]
    if {[catch {ishlobe::sim::crossings [dict get $table corners]} crossings]} {
        fail SIZE_LIMITS $crossings
    }
    foreach fault [dict get $block faults] {
        if {[llength $fault] != 4 || ![dict exists $rows [lindex $fault 3]]} {
            fail SIZE_BLOCK "fault '$fault' is not {name device width row} with a judged row"
        }
    }
    set condition [dict get $block mismatch]
    foreach key {row min samples} {
        if {![dict exists $condition $key]} {
            fail SIZE_BLOCK "the mismatch condition gives no $key"
        }
    }
    if {![dict exists $rows [dict get $condition row]]} {
        fail SIZE_BLOCK "the mismatch condition's row [dict get $condition row] is not judged"
    }

    # Filter the grid by area
    set most_area Inf
    dict for {name row} $rows {
        if {[area_row $row] && [dict exists $row max]} {
            set most_area [dict get $row max]
        }
    }
    set drawn [drawn $block]
    lassign [grid $block [dict get $options quick] $most_area $drawn] combinations candidates
    set run [dict create block $block table $table candidates $candidates \
        settings [dict merge [dict get $table corners] $crossings] crossings [dict keys $crossings] \
        found {} steps {} mismatch {} faults {} done {} times {} cells {} \
        simulated 0 batches 0 samples 0 cases 0 jobs [dict get $options jobs] \
        printed [printed $block $rows [dict get $block derived]] dropped {} screens {} walked {} \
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
    stage reference [list $first] $corners [dict get $step confirm]
    set screens [screens $rows $corners [lindex [gathered] 0]]
    dict set run screens $screens

    # Screen the rest at the worst corners
    stage screen [lrange $candidates 1 end] $screens [dict get $step screen]
    set screened [lmap candidate [gathered] {
        if {[dict get $candidate id] == [dict get $first id]} continue
        set candidate
    }]
    lassign [screened $rows $screens $screened [allowance]] finalists dropped
    dict set run dropped $dropped

    # Confirm the finalists everywhere
    stage confirm $finalists $corners [dict get $step confirm]
}

# Allow one coarse step, in mV, on the swept figures
proc ishlobe::size::allowance {} {
    variable run
    set result [dict create]
    foreach figure [dict get $run printed] {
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
    set condition [dict get $run block mismatch]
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
        dict set run cells M [smallest $rows $corners [gathered] [list ishlobe::size::robust $condition $corners $scope]]
        timed crossings cross
        set crossed [list ishlobe::size::crossed $rows [dict get $run crossings]]
        dict set run cells X [smallest $rows $corners [gathered] $crossed]
        lassign [to_draw $rows $corners [dict get $run crossings] [gathered] $condition $scope] draw rule
        dict set run cells draw $draw
        dict set run rule $rule
        timed faults {walk_faults [list $cell_a $draw]}
        dict set run cells T [smallest $rows $corners [gathered] \
            [list ishlobe::size::testable $rows [dict get $run block faults]]]
    }

    set spent [cpu]
    dict set run seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set run cpu [expr {$used eq "" || $spent eq "" ? "" : $spent - $used}]
    report [dict get $options out]
    set result [dict create rule [expr {[dict exists $run rule] ? [dict get $run rule] : ""}]]
    foreach name {A M X T draw} {
        dict set result $name [expr {[dict exists $run cells $name] ? [dict get $run cells $name] : ""}]
    }
    return $result
}
