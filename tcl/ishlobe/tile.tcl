# Tile of a bit cell block

package require Tcl 8.6
package provide ishlobe::tile 0.1

namespace eval ishlobe::tile {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Ports that every leaf shares, labelled once in the corner leaf
    variable supplies {VDD VSS}
}

# Raise a tile error whose code tells a bad name from a broken description
proc ishlobe::tile::fail {code detail} {
    return -code error -errorcode [list TILE $code] $detail
}

# Load a block description by name and check its tile key
#
# The description is sourced in an interpreter of its own, because Magic's
# interpreter replaces Tcl commands such as flush with its own.
proc ishlobe::tile::block {name} {
    variable root
    variable supplies
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        fail TILE_NAME "'$name' is not a block name"
    }
    set path [file join $root tcl ishlobe blocks $name.tcl]
    if {![file isfile $path]} {
        fail TILE_NAME "no block $name: there is no description $path"
    }

    set child [interp create]
    try {
        $child eval [list lappend ::auto_path [file join $root tcl]]
        $child eval [list source $path]
        if {![$child eval [list info exists ::ishlobe::blocks::${name}::block]]} {
            fail TILE_BLOCK "$path sets no ::ishlobe::blocks::${name}::block"
        }
        set block [$child eval [list set ::ishlobe::blocks::${name}::block]]
    } trap {TILE} {message options} {
        return -options $options $message
    } on error {message} {
        fail TILE_BLOCK "$path does not load: $message"
    } finally {
        interp delete $child
    }

    # Check the keys that a tile reads
    foreach key {cell schematic layout tile} {
        if {![dict exists $block $key]} {
            fail TILE_BLOCK "$path gives no $key"
        }
    }
    set tile [dict get $block tile]
    if {[catch {dict size $tile}] || [lsort [dict keys $tile]] ne {columns rows}} {
        fail TILE_BLOCK "the tile of $path is '$tile', not {columns {...} rows {...}}"
    }
    set seen $supplies
    foreach kind {columns rows} {
        foreach port [dict get $tile $kind] {
            if {![regexp {^[A-Za-z_]+$} $port] || $port in $seen} {
                fail TILE_BLOCK "the tile of $path repeats the port '$port' or gives it characters other than letters, so its numbered names could clash"
            }
            lappend seen $port
        }
    }
    if {![llength [dict get $tile columns]] || ![llength [dict get $tile rows]]} {
        fail TILE_BLOCK "the tile of $path needs at least one column port and one row port"
    }
    dict set block name $name
    return $block
}

# Read the ports of the leaf's subcircuit from the block's schematic
proc ishlobe::tile::leaf_ports {block} {
    variable supplies
    set path [dict get $block schematic]
    set cell [dict get $block cell]
    if {![file isfile $path]} {
        fail TILE_BLOCK "the schematic $path of [dict get $block name] is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # join continuation lines before looking for the .subckt line
    regsub -all {\n\+} $text { } text
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set found [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
            break
        }
    }
    if {![llength $found]} {
        fail TILE_BLOCK "$path has no .subckt $cell"
    }

    # check that the leaf and the tile have the same ports
    set tile [dict get $block tile]
    set known [concat [dict get $tile columns] [dict get $tile rows] $supplies]
    foreach port $found {
        if {$port ni $known} {
            fail TILE_BLOCK "port $port of $cell in $path is none of the tile's ports ($known)"
        }
    }
    foreach port $known {
        if {$port ni $found} {
            fail TILE_BLOCK "$cell in $path has no port $port"
        }
    }
    return $found
}

# List the tile's ports: each column's ports, each row's ports, then the supplies
proc ishlobe::tile::ports {block rows columns} {
    variable supplies
    set tile [dict get $block tile]
    set result {}
    for {set column 0} {$column < $columns} {incr column} {
        foreach port [dict get $tile columns] {
            lappend result $port$column
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        foreach port [dict get $tile rows] {
            lappend result $port$row
        }
    }
    return [concat $result $supplies]
}

# Name the tile nets of one leaf in the order of its own ports
proc ishlobe::tile::nets {block leaf_ports row column} {
    set tile [dict get $block tile]
    return [lmap port $leaf_ports {
        if {$port in [dict get $tile columns]} {
            string cat $port $column
        } elseif {$port in [dict get $tile rows]} {
            string cat $port $row
        } else {
            set port
        }
    }]
}
