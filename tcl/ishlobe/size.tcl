# Cell sizing sweep

package require Tcl 8.6
package require csv
package require ishlobe::sim
package provide ishlobe::size 0.1

namespace eval ishlobe::size {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Lines of a measure that finds no trip, which the write recipe prints for a cell that never flips
    variable expected {{^\s*Error: measure\s} {^\s*meas\s.*\sfailed!\s*$}}

    # Most candidates in one deck
    variable most 8

    # Bumped when a batch ends
    variable wake 0

    # Keys that a block description must set
    variable keys {name cell schematic limits rows area post derived widths recipes step template}
}

# Raise a sizing error whose message starts with its name
proc ishlobe::size::fail {name detail} {
    return -code error -errorcode [list SIZE $name] "$name: $detail"
}

# Name the figure of a row without its bench (hold_snm of snm.hold_snm)
proc ishlobe::size::measure {row} {
    return [lindex [split [dict get $row figure] .] end]
}

# Test whether a row's figure is the cell area, which the area model gives
proc ishlobe::size::area_row {row} {
    return [string match *.area_um2 [dict get $row figure]]
}

# Name where a worst figure lies, a corner or the area model
proc ishlobe::size::place {entry} {
    return [expr {[dict get $entry corner] eq "" ? "area model" : [dict get $entry corner]}]
}

# Load a block description by name, or from a path ending in .tcl
proc ishlobe::size::block {name} {
    variable root
    variable keys
    if {[file extension $name] eq ".tcl"} {
        set path $name
    } else {
        set path [file join $root tcl ishlobe blocks $name.tcl]
    }
    if {![file isfile $path]} {
        fail SIZE_BLOCK "no block description $path"
    }
    set space ::ishlobe::blocks::[file rootname [file tail $path]]
    uplevel #0 [list source $path]
    if {![info exists ${space}::block]} {
        fail SIZE_BLOCK "$path sets no ${space}::block"
    }
    set block [set ${space}::block]
    foreach key $keys {
        if {![dict exists $block $key]} {
            fail SIZE_BLOCK "$path gives no $key"
        }
    }
    foreach entry [dict get $block widths] {
        if {[llength $entry] != 7} {
            fail SIZE_BLOCK "width '$entry' of $path is not {parameter name devices least most step quick}"
        }
    }
    return $block
}

# Read corners and rows from a limits file
#
# Rows are taken by name, because read_snm and read_snm_mc share one figure.
# A row that the block does not judge is listed with the reason.
proc ishlobe::size::table {path judged} {
    if {[catch {ishlobe::sim::toml $path} table]} {
        fail SIZE_LIMITS $table
    }
    if {[catch {ishlobe::sim::corners $path} corners]} {
        fail SIZE_LIMITS $corners
    }
    if {![dict exists $table spec]} {
        fail SIZE_LIMITS "$path has no rows"
    }

    set rows [dict create]
    set others {}
    foreach entry [dict get $table spec] {
        if {![dict exists $entry name] || ![dict exists $entry figure]} {
            fail SIZE_LIMITS "a row of $path has no name or no figure"
        }
        set name [dict get $entry name]
        set stretch [expr {[dict exists $entry stretch] && [dict get $entry stretch]}]
        if {$name ni $judged} {
            if {$stretch} {
                lappend others $name "stretch row over mismatch samples, judged by signoff alone"
            } else {
                lappend others $name "no sizing recipe gives [dict get $entry figure], so signoff judges it alone"
            }
            continue
        }
        if {$stretch} {
            fail SIZE_LIMITS "row $name of $path is a stretch row, not a binding one"
        }
        set row [dict create figure [dict get $entry figure] unit ""]
        if {[dict exists $entry unit]} {
            dict set row unit [dict get $entry unit]
        }
        set bounds 0
        foreach key {min max} {
            if {[dict exists $entry $key]} {
                set value [dict get $entry $key]
                if {![string is double -strict $value]} {
                    fail SIZE_LIMITS "row $name of $path has $key '$value', not a number"
                }
                dict set row $key $value
                incr bounds
            }
        }
        if {$bounds != 1} {
            fail SIZE_LIMITS "row $name of $path needs exactly one of min and max"
        }
        dict set rows $name $row
    }
    foreach name $judged {
        if {![dict exists $rows $name]} {
            fail SIZE_LIMITS "$path has no row $name"
        }
    }
    return [dict create corners $corners rows $rows others $others]
}

# List the values of one width
proc ishlobe::size::values {entry quick} {
    lassign $entry parameter name devices least most step short
    if {$quick} {
        return $short
    }
    set count [expr {round(($most - $least) / $step)}]
    set result {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend result [format %.3f [expr {$least + $index * $step}]]
    }
    return $result
}

# Build the candidates inside the area limit, smallest first
proc ishlobe::size::grid {block quick most_area {extra {}}} {
    set combinations {{}}
    foreach entry [dict get $block widths] {
        set next {}
        foreach combination $combinations {
            foreach value [values $entry $quick] {
                lappend next [list {*}$combination [lindex $entry 0] [format %.3f $value]]
            }
        }
        set combinations $next
    }
    if {[llength $extra] && $extra ni $combinations} {
        lappend combinations $extra
    }

    set kept {}
    foreach widths $combinations {
        set area [dict get [{*}[dict get $block area] {*}[dict values $widths]] area]
        if {$area <= $most_area + 1e-9} {
            lappend kept [list $area [dict values $widths] $widths]
        }
    }
    set result {}
    set index 0
    foreach item [lsort -real -index 0 [lsort -dictionary -index 1 $kept]] {
        lassign $item area order widths
        lappend result [dict create id [incr index] widths $widths area $area]
    }
    return [list [llength $combinations] $result]
}

# Read the drawn widths from the schematic
proc ishlobe::size::drawn {block} {
    set path [dict get $block schematic]
    if {![file isfile $path]} {
        fail SIZE_SCHEMATIC "no schematic $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach {line device width} [regexp -all -inline -line {^\s*(X\w+)\s.*\sw=(\S+)} $text] {
        dict set found [string toupper $device] $width
    }

    set widths [dict create]
    foreach entry [dict get $block widths] {
        lassign $entry parameter name devices
        set seen {}
        foreach device $devices {
            if {![dict exists $found $device]} {
                fail SIZE_SCHEMATIC "$path has no width for $device"
            }
            lappend seen [format %.3f [dict get $found $device]]
        }
        if {[llength [lsort -unique $seen]] != 1} {
            fail SIZE_SCHEMATIC "$path draws the $name devices ($devices) at unequal widths $seen"
        }
        dict set widths $parameter [lindex $seen 0]
    }
    return $widths
}

# Split a recipe deck into netlist lines and control lines
proc ishlobe::size::recipe {path} {
    if {![file isfile $path]} {
        fail SIZE_RECIPE "no recipe deck $path"
    }
    set channel [open $path]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set netlist {}
    set control {}
    set inside 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.control\s*$} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\s*\.endc\s*$} $line]} {
            set inside 0
        } elseif {[regexp -nocase {^\s*\.end\s*$} $line]} {
            break
        } elseif {$inside} {
            lappend control $line
        } else {
            lappend netlist $line
        }
    }
    return [list $netlist $control]
}

# Merge the netlists of the recipes into one, and gather their control lines
#
# A line repeated word for word is kept once. An element or parameter that two
# recipes define differently is an error, because one would silently win.
proc ishlobe::size::merge {recipes} {
    set seen [dict create]
    set merged {}
    set controls {}
    foreach {bench path} $recipes {
        lassign [recipe $path] netlist control
        lappend controls {*}$control
        foreach line $netlist {
            set text [string trim $line]
            if {$text eq "" || [string index $text 0] eq "*"} {
                lappend merged $line
                continue
            }
            set words [regexp -all -inline {\S+} $text]
            set first [string tolower [lindex $words 0]]
            if {$first in {.param .csparam}} {
                set key "$first [lindex [split [lindex $words 1] =] 0]"
            } elseif {[string index $first 0] eq "."} {
                set key $text
            } else {
                set key $first
            }
            if {[dict exists $seen $key]} {
                lassign [dict get $seen $key] other previous
                if {$previous ne $text} {
                    fail SIZE_RECIPE "recipes $other and $bench both define $key, differently"
                }
                continue
            }
            dict set seen $key [list $bench $text]
            lappend merged $line
        }
    }
    return [list $merged $controls]
}

# Write the deck of one batch at one corner
#
# One ngspice process loops over the batch with alterparam and reset, writes
# each candidate's curves to its own folder, and destroys the plots, so that
# memory stays flat over the batch.
proc ishlobe::size::deck {block corner candidates step {header ""}} {
    set recipes [dict get $block recipes]
    set parameters [lmap entry [dict get $block widths] {lindex $entry 0}]

    set text "* [dict get $block name] sizing batch of [llength $candidates] at [dict get $corner name],\
        [dict get $corner vdd] V, [dict get $corner temp] C\n"
    if {$header eq ""} {
        set header [ishlobe::sim::header $corner]
    }
    append text $header
    set first [dict get [lindex $candidates 0] widths]
    append text ".param [join [lmap parameter $parameters {format %s=%s $parameter [dict get $first $parameter]}]]\n"
    append text [string trim [dict get $block template]]\n
    lassign [merge $recipes] netlist controls
    append text [join $netlist \n]\n
    append text ".param vdd=[dict get $corner vdd]\n"
    append text ".param [dict get $block step parameter]=$step\n"

    # Loop over the candidates
    append text ".control\n"

    # Pad a batch of one, because ngspice cannot index a vector of one value
    foreach parameter $parameters {
        set widths [lmap candidate $candidates {dict get $candidate widths $parameter}]
        if {[llength $widths] == 1} {
            lappend widths [lindex $widths 0]
        }
        append text "compose ${parameter}_values values [join $widths]\n"
    }
    append text "let candidate = 0\n"
    append text "while candidate < [llength $candidates]\n"
    foreach parameter $parameters {
        append text "let width = ${parameter}_values\[candidate\]\n"
        append text "alterparam $parameter = \$&width\n"
    }
    append text "reset\n"
    append text "echo \"sizing candidate \$&candidate\"\n"
    foreach line $controls {
        append text [regsub {^(\s*wrdata\s+)(\S+)} $line {\1c{$\&candidate}/\2}]\n
    }
    append text "destroy all\n"
    append text "let candidate = candidate + 1\n"
    append text "end\n"
    append text "echo \"sizing batch end\"\n"
    append text ".endc\n.end\n"
    return $text
}

# Split a batch's log into the printed figures of each candidate
#
# Each entry is a dict of figure to {value X} or {error CODE}. A write sweep
# that never trips prints a failed measure and no margin, which is the code
# WRITE_NO_TRIP. Any other figure left out is an error.
proc ishlobe::size::parse {output count printed} {
    variable expected
    set segments {}
    set index -1
    set ended 0
    foreach line [split $output \n] {
        if {[regexp {^\s*sizing candidate (\S+)\s*$} $line -> number]} {
            if {![string is integer -strict $number] || $number != $index + 1} {
                fail SIZE_BATCH "candidate '$number' follows candidate $index in the log"
            }
            incr index
            lappend segments {}
        } elseif {[regexp {^\s*sizing batch end\s*$} $line]} {
            set ended 1
        } elseif {$index >= 0 && !$ended} {
            lset segments $index [list {*}[lindex $segments $index] $line]
        }
    }
    if {[llength $segments] != $count || !$ended} {
        set how [expr {$ended ? "" : ", and no end of batch"}]
        fail SIZE_BATCH "the batch returned figures of [llength $segments] candidates out of $count$how"
    }

    set result {}
    set index 0
    foreach lines $segments {
        set figures [dict create]
        set missed 0
        foreach line $lines {
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
                if {![string is double -strict $value]} {
                    fail SIZE_BATCH "candidate $index printed $name '$value', not a number"
                }
                dict set figures $name [list value $value]
            }
            foreach pattern $expected {
                if {[regexp $pattern $line]} {
                    set missed 1
                }
            }
        }
        foreach name $printed {
            if {[dict exists $figures $name]} {
                continue
            }
            if {!$missed} {
                fail SIZE_FIGURE "candidate $index printed no $name and no failed measure"
            }
            dict set figures $name {error WRITE_NO_TRIP}
        }
        lappend result $figures
        incr index
    }
    return $result
}

# Pick the worst corner of a row from a dict of corner to {value X} or {error CODE}
#
# An error is worse than any figure, and the first error in corner order is kept.
proc ishlobe::size::worst {row values} {
    set worst {}
    dict for {corner entry} $values {
        lassign $entry kind figure
        if {$kind eq "error"} {
            if {$worst eq "" || [lindex $worst 1] ne "error"} {
                set worst [list $corner error $figure]
            }
            continue
        }
        if {$worst ne "" && [lindex $worst 1] eq "error"} {
            continue
        }
        if {$worst eq ""} {
            set worst [list $corner value $figure]
        } elseif {[dict exists $row min] && $figure < [lindex $worst 2]} {
            set worst [list $corner value $figure]
        } elseif {[dict exists $row max] && $figure > [lindex $worst 2]} {
            set worst [list $corner value $figure]
        }
    }
    if {$worst eq ""} {
        fail SIZE_FIGURE "no corner gives a figure"
    }
    return $worst
}

# Judge a figure against a row, as {met margin}, the margin counted in the row's unit
proc ishlobe::size::judge {row kind figure} {
    if {$kind eq "error"} {
        return {0 {}}
    }
    if {[dict exists $row min]} {
        set margin [expr {$figure - [dict get $row min]}]
    } else {
        set margin [expr {[dict get $row max] - $figure}]
    }
    return [list [expr {$margin >= 0}] $margin]
}

# Sum up one candidate against the rows
#
# The result holds, for each row, its worst corner, kind, figure, met and
# margin, and whether every corner has been simulated and every row met.
proc ishlobe::size::summary {rows corners candidate} {
    set result [dict create complete 1 met 1 rows {}]
    dict for {name row} $rows {
        set figure [measure $row]
        if {[area_row $row]} {
            set worst [list "" value [dict get $candidate area]]
        } else {
            set values [dict create]
            foreach corner $corners {
                if {[dict exists $candidate figures $corner $figure]} {
                    dict set values $corner [dict get $candidate figures $corner $figure]
                } else {
                    dict set result complete 0
                }
            }
            if {![dict size $values]} {
                dict set result complete 0
                dict set result met 0
                continue
            }
            set worst [worst $row $values]
        }
        lassign $worst corner kind value
        lassign [judge $row $kind $value] met margin
        if {!$met} {
            dict set result met 0
        }
        dict set result rows $name [dict create corner $corner kind $kind figure $value met $met margin $margin]
    }
    if {![dict get $result complete]} {
        dict set result met 0
    }
    return $result
}

# Choose Cell A, the smallest candidate that meets every row at every corner
#
# Areas within 1e-6 um2 tie, and a tie goes to the largest worst-case margin
# over the rows counted in mV. Returns the candidate, or an empty string.
proc ishlobe::size::choose {rows corners candidates} {
    set best {}
    foreach candidate $candidates {
        set summary [summary $rows $corners $candidate]
        if {![dict get $summary met]} {
            continue
        }
        set margin Inf
        dict for {name entry} [dict get $summary rows] {
            if {[dict get $rows $name unit] eq "mV" && [dict get $entry margin] < $margin} {
                set margin [dict get $entry margin]
            }
        }
        set area [dict get $candidate area]
        if {$best eq ""} {
            set better 1
        } elseif {$area < [lindex $best 0] - 1e-6} {
            set better 1
        } elseif {$area <= [lindex $best 0] + 1e-6 && $margin > [lindex $best 1]} {
            set better 1
        } else {
            set better 0
        }
        if {$better} {
            set best [list $area $margin $candidate]
        }
    }
    return [lindex $best 2]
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

# Start one batch in the background
proc ishlobe::size::start {task} {
    variable state
    set folder [ishlobe::sim::prepare [dict get $task name] [dict get $task deck]]
    for {set index 0} {$index < [llength [dict get $task candidates]]} {incr index} {
        file mkdir [file join $folder c$index]
    }
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list {*}[ishlobe::sim::command $folder] 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0 -translation auto
    dict set task folder $folder
    dict set task output ""
    dict set state running $channel $task
    fileevent $channel readable [list ishlobe::size::collect $channel]
}

# Gather a batch's output, and close it at the end
proc ishlobe::size::collect {channel} {
    variable state
    set task [dict get $state running $channel]
    dict append task output [read $channel]
    if {![eof $channel]} {
        dict set state running $channel $task
        return
    }
    fconfigure $channel -blocking 1
    set log [open [file join [dict get $task folder] run.log] w]
    puts -nonewline $log [dict get $task output]
    close $log
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } on error {message} {
        set status 1
    }
    dict set task status $status
    dict unset state running $channel
    dict lappend state finished $task
    variable wake
    incr wake
}

# Run batches, up to jobs at once, and hand each finished one to a command
proc ishlobe::size::pool {tasks jobs finish} {
    variable state
    set state [dict create running {} finished {}]
    set queue $tasks
    set failure ""
    while {[llength $queue] || [dict size [dict get $state running]]} {
        while {$failure eq "" && [llength $queue] && [dict size [dict get $state running]] < $jobs} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        if {![dict size [dict get $state running]]} {
            break
        }
        vwait ishlobe::size::wake
        foreach task [dict get $state finished] {
            if {$failure eq "" && [catch {{*}$finish $task} message options]} {
                set failure [list $message $options]
            }
        }
        dict set state finished {}
    }
    if {$failure ne ""} {
        return -options [lindex $failure 1] [lindex $failure 0]
    }
}

# Read the figures of every candidate of a finished batch
proc ishlobe::size::harvest {block task printed vdd} {
    variable expected
    if {[catch {ishlobe::sim::check [dict get $task name] [dict get $task output] [dict get $task status] $expected} output]} {
        fail SIZE_RUN "batch [dict get $task name]: $output"
    }
    set candidates [dict get $task candidates]
    set result {}
    set index 0
    foreach candidate $candidates figures [parse $output [llength $candidates] $printed] {
        set folder [file join [dict get $task folder] c$index]
        incr index
        if {[catch {{*}[dict get $block post] $folder $vdd} given]} {
            fail SIZE_FIGURE "candidate [dict get $candidate id] of batch [dict get $task name]: $given"
        }
        lappend result [dict merge $figures $given]
    }
    return $result
}

# Store a finished batch's figures, and print the progress line
proc ishlobe::size::finish {task} {
    variable run
    set candidates [dict get $task candidates]
    set corner [dict get $task corner]
    set vdd [dict get $run table corners $corner vdd]
    set found [harvest [dict get $run block] $task [dict get $run printed] $vdd]
    foreach candidate $candidates figures $found {
        set id [dict get $candidate id]
        dict set run found $id $corner $figures
        dict set run steps $id $corner [dict get $task step]
    }
    dict incr run simulated [llength $candidates]
    dict incr run batches

    # Report progress
    set key "[dict get $task stage] $corner"
    set done [llength $candidates]
    if {[dict exists $run done $key]} {
        incr done [dict get $run done $key]
    }
    dict set run done $key $done
    set left [expr {[dict get $task total] - $done}]
    set best [choose [dict get $run table rows] [dict keys [dict get $run table corners]] [gathered]]
    set shown [expr {$best eq "" ? "none yet" : [describe $best]}]
    puts [format "size: %s %s batch %d/%d: %d done, %d left, best so far %s" \
        [dict get $task stage] $corner [dict get $task batch] [dict get $task batches] $done $left $shown]
    flush stdout
}

# Name a candidate by its widths and area
proc ishlobe::size::describe {candidate} {
    set words {}
    dict for {parameter width} [dict get $candidate widths] {
        lappend words "$parameter $width"
    }
    return "[join $words {, }] ([format %.4f [dict get $candidate area]] um2)"
}

# Candidates with every figure found so far
proc ishlobe::size::gathered {} {
    variable run
    set result {}
    foreach candidate [dict get $run candidates] {
        set id [dict get $candidate id]
        if {[dict exists $run found $id]} {
            dict set candidate figures [dict get $run found $id]
            dict set candidate steps [dict get $run steps $id]
        } else {
            dict set candidate figures {}
            dict set candidate steps {}
        }
        lappend result $candidate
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

    set tasks {}
    foreach corner $corners {
        set settings [dict get $run table corners $corner]
        for {set batch 0} {$batch < $batches} {incr batch} {
            set members [lrange $candidates [expr {$batch * $size}] [expr {($batch + 1) * $size - 1}]]
            lappend tasks [dict create stage $label corner $corner step $step candidates $members \
                batch [expr {$batch + 1}] batches $batches total $count \
                name $label/${corner}_b[expr {$batch + 1}] \
                deck [deck [dict get $run block] $settings $members $step]]
        }
    }
    pool $tasks [dict get $run jobs] ishlobe::size::finish
}

# Run one batch at one corner and return each candidate's figures
#
# A caller may hand in its own deck text for the batch.
proc ishlobe::size::batch {block corner candidates step name printed {text ""}} {
    variable batch_result
    if {$text eq ""} {
        set text [deck $block $corner $candidates $step]
    }
    set task [dict create name $name corner [dict get $corner name] step $step candidates $candidates deck $text]
    set batch_result {}
    pool [list $task] 1 [list apply {{block printed vdd task} {
        set ishlobe::size::batch_result [ishlobe::size::harvest $block $task $printed $vdd]
    }} $block $printed [dict get $corner vdd]]
    return $batch_result
}

# Worst corners of the rows in mV on one candidate
proc ishlobe::size::screens {rows corners candidate} {
    set result {}
    dict for {name entry} [dict get [summary $rows $corners $candidate] rows] {
        if {[dict get $rows $name unit] eq "mV" && [dict get $entry corner] ni $result} {
            lappend result [dict get $entry corner]
        }
    }
    return $result
}

# Keep the candidates that screening does not rule out
#
# A printed figure swept at the coarse step may read low by up to one step,
# so it passes screening within one step of its limit.
proc ishlobe::size::screened {rows corners candidates allowance} {
    set kept {}
    set dropped [dict create]
    foreach candidate $candidates {
        set missed {}
        dict for {name entry} [dict get [summary $rows $corners $candidate] rows] {
            if {[dict get $entry met]} {
                continue
            }
            set row [dict get $rows $name]
            set figure [measure $row]
            if {[dict get $entry kind] eq "value" && [dict exists $allowance $figure]
                    && [dict get $entry margin] >= -[dict get $allowance $figure]} {
                continue
            }
            lappend missed "$name at [place $entry]"
        }
        if {[llength $missed]} {
            dict set dropped [dict get $candidate id] [join $missed {, }]
        } else {
            lappend kept $candidate
        }
    }
    return [list $kept $dropped]
}

# Run the whole sizing of a block, write the report, and return Cell A
proc ishlobe::size::size {options} {
    variable run
    set started [clock milliseconds]
    set block [block [dict get $options block]]
    set limits [dict get $block limits]
    if {[dict exists $options limits]} {
        set limits [dict get $options limits]
    }
    set table [table $limits [dict get $block rows]]
    set corners [dict keys [dict get $table corners]]
    set rows [dict get $table rows]
    set drawn [drawn $block]

    # Filter the grid by area
    set most_area Inf
    dict for {name row} $rows {
        if {[area_row $row] && [dict exists $row max]} {
            set most_area [dict get $row max]
        }
    }
    lassign [grid $block [dict get $options quick] $most_area $drawn] combinations candidates
    set run [dict create block $block table $table candidates $candidates found {} steps {} done {} \
        simulated 0 batches 0 jobs [dict get $options jobs] \
        printed [printed $block $rows [dict get $block derived]] dropped {} screens {}]
    set folder [dict get $options out]
    set ishlobe::sim::runs [file join $folder runs]
    file delete -force $ishlobe::sim::runs
    puts "size: [llength $candidates] of $combinations candidates fit in $most_area um2, [llength $corners] corners, [dict get $options jobs] jobs"
    flush stdout

    set step [dict get $block step]
    if {[llength $candidates]} {
        # Simulate the smallest candidate everywhere
        set first [lindex $candidates 0]
        stage reference [list $first] $corners [dict get $step confirm]
        set screens [screens $rows $corners [lindex [gathered] 0]]
        dict set run screens $screens

        # Screen the rest at the worst corners
        set rest [lrange $candidates 1 end]
        stage screen $rest $screens [dict get $step screen]
        set screened [lmap candidate [gathered] {
            if {[dict get $candidate id] == [dict get $first id]} continue
            set candidate
        }]
        # Allow one coarse step, in mV, on the swept figures
        set allowance [dict create]
        foreach figure [dict get $run printed] {
            dict set allowance $figure [expr {1000.0 * [dict get $step screen]}]
        }
        lassign [screened $rows $screens $screened $allowance] finalists dropped
        dict set run dropped $dropped

        # Confirm the finalists everywhere
        stage confirm $finalists $corners [dict get $step confirm]
    }
    set chosen [choose $rows $corners [gathered]]
    dict set run seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set run combinations $combinations
    dict set run drawn $drawn
    dict set run options $options
    dict set run limits $limits
    report $folder $chosen
    return $chosen
}

# Format one figure of a summary
proc ishlobe::size::shown {entry} {
    if {[dict get $entry kind] eq "error"} {
        return [dict get $entry figure]
    }
    return [format %.1f [dict get $entry figure]]
}

# Read the figures of one netlist from a values.csv that signoff left
proc ishlobe::size::extracted {path {netlist layout}} {
    set result [dict create]
    if {![file isfile $path]} {
        return $result
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value unit kind
        if {$kind eq $netlist && [string is double -strict $value]} {
            dict set result $row $where $value
        }
    }
    return $result
}

# Write report.md and candidates.csv
proc ishlobe::size::report {folder chosen} {
    variable run
    set block [dict get $run block]
    set table [dict get $run table]
    set rows [dict get $table rows]
    set corners [dict keys [dict get $table corners]]
    set candidates [gathered]
    set options [dict get $run options]
    set limits [dict get $run limits]
    set parameters [lmap entry [dict get $block widths] {lindex $entry 0}]
    file mkdir $folder

    # Candidates, one line each
    set header [list id {*}$parameters area_um2 verdict]
    set figures {}
    dict for {name row} $rows {
        if {![area_row $row]} {
            lappend figures $name [measure $row]
        }
    }
    foreach {name figure} $figures {
        foreach corner $corners {
            lappend header $name:$corner
        }
        lappend header $name:worst $name:corner
    }
    set lines [list [join $header ,]]
    set verdicts [dict create]
    foreach candidate $candidates {
        set id [dict get $candidate id]
        set summary [summary $rows $corners $candidate]
        if {[dict get $summary met]} {
            set verdict "meets every row"
        } elseif {[dict exists $run dropped $id]} {
            set verdict "screened out: [dict get $run dropped $id]"
        } elseif {[dict get $summary complete]} {
            set missed {}
            dict for {name entry} [dict get $summary rows] {
                if {![dict get $entry met]} {
                    lappend missed "$name at [place $entry]"
                }
            }
            set verdict "misses [join $missed {, }]"
        } else {
            set verdict "not simulated at every corner"
        }
        dict set verdicts $id $verdict
        set fields [list $id {*}[dict values [dict get $candidate widths]] [format %.4f [dict get $candidate area]] $verdict]
        foreach {name figure} $figures {
            foreach corner $corners {
                if {[dict exists $candidate figures $corner $figure]} {
                    lassign [dict get $candidate figures $corner $figure] kind value
                    lappend fields [expr {$kind eq "error" ? $value : [format %.3f $value]}]
                } else {
                    lappend fields ""
                }
            }
            if {[dict exists $summary rows $name]} {
                set entry [dict get $summary rows $name]
                lappend fields [shown $entry] [dict get $entry corner]
            } else {
                lappend fields "" ""
            }
        }
        lappend lines [csv::join $fields]
    }
    set channel [open [file join $folder candidates.csv] w]
    puts $channel [join $lines \n]
    close $channel

    # Settings of the run
    set title [dict get $block name]
    set step [dict get $block step]
    set text "# Sizing of $title\n\n"
    set command "bin/ishlobe size[expr {[dict get $options quick] ? " --quick" : ""}] -j [dict get $options jobs]"
    append text "This report was written by `$command` with the limits of `$limits`.\n"
    append text "It took [format %.1f [dict get $run seconds]] s and simulated [dict get $run simulated] candidate-corners in [dict get $run batches] batches.\n\n"
    append text "| Width | Values (um) |\n|---|---|\n"
    foreach entry [dict get $block widths] {
        set values [values $entry [dict get $options quick]]
        append text "| [lindex $entry 1] ([lindex $entry 0]) | [lindex $values 0] to [lindex $values end], [llength $values] values |\n"
    }
    append text "\nOf [dict get $run combinations] combinations, [llength $candidates] fit the area limit by the area model.\n"
    if {[llength [dict get $run screens]]} {
        append text "Every candidate was screened at [join [dict get $run screens] { and }], the worst corners of the smallest one,\
            with the write sweep in [format %g [expr {1000 * [dict get $step screen]}]] mV steps.\
            The candidates that passed were confirmed at every corner in [format %g [expr {1000 * [dict get $step confirm]}]] mV steps.\n"
    }

    # Rows
    append text "\n## Rows\n\n| Row | Limit | Judged |\n|---|---|---|\n"
    dict for {name row} $rows {
        set bound [expr {[dict exists $row min] ? "at least [dict get $row min]" : "at most [dict get $row max]"}]
        set where [expr {[area_row $row] ? "here, by the area model" : "here, at every corner"}]
        append text "| $name | $bound [dict get $row unit] | $where |\n"
    }
    foreach {name reason} [dict get $table others] {
        append text "| $name | | $reason |\n"
    }

    # Cell A
    append text "\n## Cell A\n\n"
    if {$chosen eq ""} {
        append text "No candidate meets every row at every corner, so there is no Cell A.\n"
    } else {
        set summary [summary $rows $corners $chosen]
        append text "Cell A is candidate [dict get $chosen id]: [describe $chosen].\n\n"
        append text "| Row | Worst corner | Figure | Margin |\n|---|---|---|---|\n"
        dict for {row entry} [dict get $summary rows] {
            set unit [dict get $rows $row unit]
            append text "| $row | [place $entry] | [format %.4g [dict get $entry figure]] $unit | [format %.4g [dict get $entry margin]] $unit |\n"
        }
    }

    # Drawn cell
    append text "\n## Drawn cell\n\n"
    set drawn [dict get $run drawn]
    set match ""
    foreach candidate $candidates {
        if {[dict get $candidate widths] eq $drawn} {
            set match $candidate
        }
    }
    set words [lmap parameter $parameters {format "%s %s" $parameter [dict get $drawn $parameter]}]
    append text "The drawn cell (`[dict get $block schematic]`) has [join $words {, }].\n"
    if {$chosen ne ""} {
        if {[dict get $chosen widths] eq $drawn} {
            append text "It is Cell A.\n"
        } else {
            append text "It is not Cell A, so the leaf must be redrawn.\n"
        }
    }
    set values [file join build signoff $title spec values.csv]
    set extracted [extracted $values]
    if {$match ne ""} {
        set candidate $match
        append text "\nIts schematic figures from this sweep are set beside the extracted ones"
        if {[dict size $extracted]} {
            append text " of the last signoff run (`$values`).\n\n"
        } else {
            append text ". No signoff run was found (`$values`), so the extracted column is empty.\n\n"
        }
        append text "| Row | Corner | Schematic (mV) | Extracted (mV) | Extraction costs (mV) |\n|---|---|---|---|---|\n"
        foreach {row figure} $figures {
            foreach corner $corners {
                set schematic ""
                set kind ""
                if {[dict exists $candidate figures $corner $figure]} {
                    lassign [dict get $candidate figures $corner $figure] kind value
                    set schematic [expr {$kind eq "error" ? $value : [format %.1f $value]}]
                }
                set layout ""
                set cost ""
                if {[dict exists $extracted $row $corner]} {
                    set measured [dict get $extracted $row $corner]
                    set layout [format %.1f $measured]
                    if {$kind eq "value"} {
                        set cost [format %.1f [expr {$value - $measured}]]
                    }
                }
                append text "| $row | $corner | $schematic | $layout | $cost |\n"
            }
        }
    }

    # Later studies
    append text "\n## Cell T and Cell X\n\nThis run does not study Cell T (both planted faults caught) or Cell X (three crossings at every corner crossing).\n"

    # Every candidate
    append text "\n## Candidates\n\nWorst corners are over the corners simulated. Every figure at every corner is in `candidates.csv`.\n\n"
    append text "| # | [join $parameters { | }] | Area (um2) |"
    foreach {name figure} $figures {
        append text " $name |"
    }
    append text " Verdict |\n|[string repeat ---| [expr {[llength $parameters] + 3 + [llength $figures] / 2}]]\n"
    foreach candidate $candidates {
        set summary [summary $rows $corners $candidate]
        append text "| [dict get $candidate id] | [join [dict values [dict get $candidate widths]] { | }] | [format %.4f [dict get $candidate area]] |"
        foreach {name figure} $figures {
            if {[dict exists $summary rows $name]} {
                set entry [dict get $summary rows $name]
                append text " [shown $entry] ([dict get $entry corner]) |"
            } else {
                append text " |"
            }
        }
        append text " [dict get $verdicts [dict get $candidate id]] |\n"
    }
    set channel [open [file join $folder report.md] w]
    puts -nonewline $channel $text
    close $channel
}
