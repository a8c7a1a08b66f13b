# Tile tests

namespace eval tile_tests {
    variable magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    variable script [file normalize layout/array.tcl]
}

# Read the labels of a .mag in file order as {name layer}
proc tile_tests::labels {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^rlabel (\S+) -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)$} $line -> layer name]} {
            lappend found [list $name $layer]
        }
    }
    return $found
}

# Read the ports of the first .subckt line of a netlist
proc tile_tests::subckt_ports {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt\s+\S+\s+(.*)$} $text -> ports]} {
        error "no .subckt line in $path"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Type out a tile netlist into the test folder
proc tile_tests::netlist {rows columns} {
    set path build/tests/tile/sram6t_array_${rows}x${columns}.spice
    file mkdir [file dirname $path]
    lassign [run_command tclsh cells/array_netlist.tcl $rows $columns $path] status output
    if {$status != 0} {
        error "array_netlist.tcl $rows $columns failed: [first_line $output]"
    }
    return $path
}

# Run the tile script with Magic
proc tile_tests::run_array {args} {
    variable magicrc
    variable script
    return [run_command magic -dnull -noconsole -rcfile $magicrc $script {*}$args < /dev/null]
}

# Build a tile with the tile script, in the project's build folder
proc tile_tests::build {rows columns} {
    set path build/layout/sram6t_array_${rows}x${columns}.mag
    file delete $path
    lassign [run_array $rows $columns] status output
    if {$status != 0 || ![file exists $path]} {
        error "array.tcl $rows $columns failed: [first_line $output]"
    }
    return $path
}

case tile committed_netlist_is_current {
    set channel [open [tile_tests::netlist 2 2]]
    set made [read $channel]
    close $channel
    set channel [open cells/sram6t_array_2x2.spice]
    set committed [read $channel]
    close $channel
    if {$made ne $committed} {
        error "cells/sram6t_array_2x2.spice differs from a fresh run of cells/array_netlist.tcl 2 2"
    }
}

case tile netlist_has_one_leaf_a_bit {
    set channel [open [tile_tests::netlist 3 2]]
    set lines [split [read $channel] \n]
    close $channel
    set leaves [lsearch -all -inline -regexp $lines {^X.* sram6t_cell$}]
    if {[llength $leaves] != 6} {
        error "[llength $leaves] leaf instances for 3 rows and 2 columns"
    }
    if {[lsearch -regexp $lines {(?i)\sm\s*=}] >= 0} {
        error "an instance carries m="
    }
    if {[lsearch -exact $lines "Xbit_r2_c1 BL1 BLB1 WL2 VDD VSS sram6t_cell"] < 0} {
        error "the leaf of row 2 and column 1 is not on its lines"
    }
}

case tile netlist_rejects_bad_arguments {
    foreach arguments {{} {2} {2 x} {0 2} {2 -1} {2 2 a b}} {
        lassign [run_command tclsh cells/array_netlist.tcl {*}$arguments] status output
        if {$status != 2 || ![string match "usage:*" $output]} {
            error "arguments '$arguments' gave status $status: [first_line $output]"
        }
    }
}

case tile layout_ports_match_netlist {
    set path [tile_tests::build 2 3]
    set names [lmap label [tile_tests::labels $path] {lindex $label 0}]
    set ports [tile_tests::subckt_ports [tile_tests::netlist 2 3]]
    if {$names ne $ports} {
        error "layout labels '$names' differ from netlist ports '$ports'"
    }
    foreach label [tile_tests::labels $path] {
        lassign $label name layer
        if {![string match metal* $layer]} {
            error "$name is labelled on $layer, not on metal"
        }
    }
    set channel [open $path]
    set uses [regexp -all -line {^use sram6t_cell } [read $channel]]
    close $channel
    if {$uses != 6} {
        error "$uses leaf instances in a 2 by 3 tile"
    }
}

case tile layout_rejects_bad_arguments {
    foreach arguments {{} {2} {2 x} {0 2}} {
        lassign [tile_tests::run_array {*}$arguments] status output
        if {$status != 2 || ![string match "*give the numbers of rows and columns*" $output]} {
            error "arguments '$arguments' gave status $status"
        }
    }
}

case tile layout_without_leaf_fails {
    set scratch [file normalize build/tests/tile/no_leaf]
    file delete -force $scratch
    file mkdir $scratch
    set here [pwd]
    cd $scratch
    try {
        lassign [tile_tests::run_array 2 2] status output
    } finally {
        cd $here
    }
    if {$status != 1 || ![string match "*sram6t_cell.mag is missing*" $output]} {
        error "a missing leaf gave status $status: [first_line $output]"
    }
    if {[file exists $scratch/build/layout/sram6t_array_2x2.mag]} {
        error "a tile was written without its leaf"
    }
}
