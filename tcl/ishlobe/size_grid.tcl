# Sizing grid and table

package require Tcl 8.6
package require ishlobe::sim
package provide ishlobe::size::grid 0.1

namespace eval ishlobe::size {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Keys that a block description must set
    variable keys {name cell schematic limits rows area post derived widths recipes step template mismatch faults}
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

# Name a candidate by its widths and area
proc ishlobe::size::describe {candidate} {
    set words {}
    dict for {parameter width} [dict get $candidate widths] {
        lappend words "$parameter $width"
    }
    return "[join $words {, }] ([format %.4f [dict get $candidate area]] um2)"
}
