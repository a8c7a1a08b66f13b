# Sizing grid and table

package require Tcl 8.6
package require ishlobe::sim
package provide ishlobe::size::grid 0.1

namespace eval ishlobe::size {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Keys that a block description must set
    variable keys {name cell schematic layout limits report rows area post derived widths recipes devices step template mismatch faults}
}

# Raise a sizing error whose message starts with its name
proc ishlobe::size::fail {name detail} {
    return -code error -errorcode [list SIZE $name] "$name: $detail"
}

# Name the figure of a row without its bench (hold_snm of snm.hold_snm)
proc ishlobe::size::measure {row} {
    return [lindex [split [dict get $row figure] .] end]
}

# Name the bench that gives a row's figure (snm of snm.hold_snm)
proc ishlobe::size::owner {row} {
    return [lindex [split [dict get $row figure] .] 0]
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

    # Check that every device named lies in the template
    set template [dict get $block template]
    set named {}
    foreach entry [dict get $block widths] {
        foreach device [lindex $entry 2] {
            lappend named $device "width [lindex $entry 0]"
        }
    }
    foreach bench [dict keys [dict get $block recipes]] {
        if {![dict exists $block devices $bench] || ![llength [dict get $block devices $bench]]} {
            fail SIZE_BLOCK "$path names no devices for recipe $bench"
        }
        foreach device [dict get $block devices $bench] {
            lappend named $device "recipe $bench"
        }
        if {![llength [group $block $bench]]} {
            fail SIZE_BLOCK "recipe $bench of $path names no device that a width sets"
        }
    }
    foreach {device user} $named {
        if {![regexp -line -nocase "^\\s*[regsub -all {\W} $device {\\&}]\\s" $template]} {
            fail SIZE_BLOCK "$user of $path names $device, which the template lacks"
        }
    }
    return $block
}

# List the width parameters that set the devices of a recipe, in the block's order
proc ishlobe::size::group {block bench} {
    set devices [dict get $block devices $bench]
    set result {}
    foreach entry [dict get $block widths] {
        lassign $entry parameter name members
        foreach device $members {
            if {$device in $devices} {
                lappend result $parameter
                break
            }
        }
    }
    return $result
}

# List the groups of a block, each as {parameters benches}, in recipe order
#
# Recipes over the same widths form one group, so they are simulated over the
# same candidates.
proc ishlobe::size::groups_of {block} {
    set result [dict create]
    foreach {bench path} [dict get $block recipes] {
        dict lappend result [group $block $bench] $bench
    }
    return [lmap {parameters benches} $result {list $parameters $benches}]
}

# Give a candidate's widths over some parameters, which key a group's figures
proc ishlobe::size::projection {candidate parameters} {
    set widths [dict get $candidate widths]
    return [concat {*}[lmap parameter $parameters {list $parameter [dict get $widths $parameter]}]]
}

# Make the candidate that a group simulates for a projection
#
# Widths outside the group sit at their least value, so that a recipe draws
# the same deck for every candidate that shares the group's widths.
proc ishlobe::size::representative {block projection id} {
    set widths [dict create]
    foreach entry [dict get $block widths] {
        set parameter [lindex $entry 0]
        if {[dict exists $projection $parameter]} {
            dict set widths $parameter [dict get $projection $parameter]
        } else {
            dict set widths $parameter [format %.3f [lindex $entry 3]]
        }
    }
    return [dict create id $id widths $widths]
}

# Find the group that holds a bench
proc ishlobe::size::group_of_bench {block bench} {
    foreach item [groups_of $block] {
        if {$bench in [lindex $item 1]} {
            return [lindex $item 0]
        }
    }
    fail SIZE_BLOCK "no recipe $bench in [dict get $block name]"
}

# Read corners and rows from a limits file
#
# Rows are taken by name, because read_snm and read_snm_mc share one figure.
# A row that the block does not judge is listed with the reason. A row over
# mismatch samples keeps its count and statistic. Bars tighten a row's bound
# on the schematic, as {row {factor F reason WHY}}, and the row keeps the
# specification's bound beside it.
proc ishlobe::size::table {path judged {bars {}}} {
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
                dict set row spec $key $value
                incr bounds
            }
        }
        if {$bounds != 1} {
            fail SIZE_LIMITS "row $name of $path needs exactly one of min and max"
        }
        if {[dict exists $entry samples]} {
            set count [dict get $entry samples]
            if {![string is integer -strict $count] || $count < 2} {
                fail SIZE_LIMITS "row $name of $path has samples '$count', not a count of at least 2"
            }
            set statistic [expr {[dict exists $entry statistic] ? [dict get $entry statistic] : "every"}]
            if {$statistic ni {3sigma every}} {
                fail SIZE_LIMITS "row $name of $path takes the statistic $statistic, which the sizing does not"
            }
            dict set row samples $count
            dict set row statistic $statistic
        }
        dict set rows $name $row
    }
    foreach name $judged {
        if {![dict exists $rows $name]} {
            fail SIZE_LIMITS "$path has no row $name"
        }
    }

    # Tighten the bars
    dict for {name bar} $bars {
        if {![dict exists $rows $name]} {
            fail SIZE_BLOCK "the bar of $name names no judged row"
        }
        if {![dict exists $bar factor] || ![string is double -strict [dict get $bar factor]]
                || [dict get $bar factor] < 1 || ![dict exists $bar reason]} {
            fail SIZE_BLOCK "the bar of $name is not {factor F reason WHY} with F of at least 1"
        }
        set factor [dict get $bar factor]
        if {[dict exists $rows $name min]} {
            dict set rows $name min [expr {[dict get $rows $name min] * $factor}]
        } else {
            dict set rows $name max [expr {[dict get $rows $name max] / $factor}]
        }
        dict set rows $name bar $bar
    }
    return [dict create corners $corners rows $rows others $others]
}

# Give a row with the specification's bound in place of a sizing bar
proc ishlobe::size::unbarred {row} {
    if {![dict exists $row spec]} {
        return $row
    }
    return [dict merge [dict remove $row min max] [dict get $row spec]]
}

# Test whether a row's figure is a statistic over mismatch samples
proc ishlobe::size::sampled_row {row} {
    return [dict exists $row samples]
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

# Name a candidate by its widths and area
proc ishlobe::size::describe {candidate} {
    set words {}
    dict for {parameter width} [dict get $candidate widths] {
        lappend words "$parameter $width"
    }
    return "[join $words {, }] ([format %.4f [dict get $candidate area]] um2)"
}
