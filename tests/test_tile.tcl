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
proc tile_tests::netlist {rows columns {name ""}} {
    if {$name eq ""} {
        set name sram6t_array_${rows}x${columns}
    }
    set path build/tests/tile/$name.spice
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
    set made [read_text [tile_tests::netlist 8 8 sram6t_array]]
    if {$made ne [read_text cells/sram6t_array.spice]} {
        error "cells/sram6t_array.spice differs from a fresh run of cells/array_netlist.tcl 8 8"
    }
    if {![regexp -line {^\.subckt sram6t_array BL0 BLB0 } $made]} {
        error "the array's subcircuit is not named sram6t_array"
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
    foreach arguments {{} {2} {2 x} {0 2} {2 -1} {2 2 a b} {2 2 build/tests/tile/bad-name.spice}} {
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
    foreach arguments {{} {2} {2 x} {0 2} {2 2 bad-name} {2 2 a b}} {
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

# Read a .mag as a dict: bbox (FIXED_BBOX), labels ({name layer x1 y1 x2 y2}
# in file order) and uses (instance name to its transform)
proc tile_tests::mag {path} {
    set result [dict create bbox {} labels {} uses {}]
    set instance ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^string FIXED_BBOX (.*)$} $line -> box]} {
            dict set result bbox $box
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            dict lappend result labels [list $name $layer $x1 $y1 $x2 $y2]
        } elseif {[regexp {^use \S+\s+(\S+)} $line -> instance]} {
        } elseif {[regexp {^transform (.*)$} $line -> transform]} {
            dict set result uses $instance $transform
        }
    }
    return $result
}

# Apply a Magic transform to a rectangle
proc tile_tests::transform {transform x1 y1 x2 y2} {
    lassign $transform a b c d e f
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Run the tile script in a scratch folder on a given leaf file
proc tile_tests::scratch {name leaf rows columns} {
    set scratch [file normalize build/tests/tile/$name]
    file delete -force $scratch
    file mkdir $scratch/layout
    file copy $leaf $scratch/layout/sram6t_cell.mag
    set here [pwd]
    cd $scratch
    try {
        set result [run_array $rows $columns]
    } finally {
        cd $here
    }
    return [list $scratch {*}$result]
}

# The stretched leaf is 0.07 um wider on each n strip and 0.05 um taller, so
# a script with the drawn pitch would overlap its neighbours.
case tile stretched_leaf_tiles_on_its_own_box {
    set leaf tests/cases/sram6t_cell_stretched.mag
    set cell [tile_tests::mag $leaf]
    lassign [dict get $cell bbox] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    if {$width != 826 || $height != 214} {
        error "the stretched leaf's box is $width by $height, not 826 by 214"
    }
    lassign [tile_tests::scratch stretched $leaf 2 3] scratch status output
    set path $scratch/build/layout/sram6t_array_2x3.mag
    if {$status != 0 || ![file exists $path]} {
        error "array.tcl failed on the stretched leaf: [first_line $output]"
    }
    set tile [tile_tests::mag $path]
    if {[dict get $tile bbox] ne [list 0 0 [expr {3 * $width}] [expr {2 * $height}]]} {
        error "the tile's box is '[dict get $tile bbox]'"
    }

    # each leaf's box fills its slot, mirrored on odd rows and columns
    dict for {instance transform} [dict get $tile uses] {
        regexp {^bit_r(\d+)_c(\d+)$} $instance -> row column
        set slot [list [expr {$column * $width}] [expr {$row * $height}] \
            [expr {($column + 1) * $width}] [expr {($row + 1) * $height}]]
        if {[tile_tests::transform $transform $x1 $y1 $x2 $y2] ne $slot} {
            error "$instance covers [tile_tests::transform $transform $x1 $y1 $x2 $y2], not $slot"
        }
        if {[lindex $transform 0] != ($column % 2 ? -1 : 1) || [lindex $transform 4] != ($row % 2 ? -1 : 1)} {
            error "$instance has the transform $transform"
        }
    }
    if {[dict size [dict get $tile uses]] != 6} {
        error "[dict size [dict get $tile uses]] leaves in a 2 by 3 tile"
    }

    # each port lies on the leaf's own label in the edge leaf
    set leaf_labels [dict create]
    foreach label [dict get $cell labels] {
        dict set leaf_labels [lindex $label 0] [lrange $label 1 end]
    }
    foreach label [dict get $tile labels] {
        lassign $label name layer
        regexp {^([A-Z]+?)(\d*)$} $name -> port index
        set instance [expr {$port eq "WL" ? "bit_r${index}_c0" : "bit_r0_c[expr {$index eq "" ? 0 : $index}]"}]
        lassign [dict get $leaf_labels $port] leaf_layer lx1 ly1 lx2 ly2
        set expected [tile_tests::transform [dict get $tile uses $instance] $lx1 $ly1 $lx2 $ly2]
        if {$layer ne $leaf_layer || [lrange $label 2 end] ne $expected} {
            error "$name is on $layer at [lrange $label 2 end], not on $leaf_layer at $expected"
        }
    }
    note "pitch $width by $height units, [llength [dict get $tile labels]] ports"
}

# Write a copy of the drawn leaf with one part taken out
proc tile_tests::cut_leaf {name pattern} {
    set text [read_text layout/sram6t_cell.mag]
    set cut [regsub $pattern $text {}]
    if {$cut eq $text} {
        error "the pattern of $name matches nothing in the drawn leaf"
    }
    set leaf build/tests/tile/$name.mag
    file mkdir [file dirname $leaf]
    set channel [open $leaf w]
    puts -nonewline $channel $cut
    close $channel
    return $leaf
}

case tile leaf_without_box_fails {
    set leaf [tile_tests::cut_leaf no_box {<< properties >>\nstring FIXED_BBOX [^\n]*\n}]
    lassign [tile_tests::scratch no_box $leaf 2 2] scratch status output
    if {$status != 1 || ![string match "*has no FIXED_BBOX*" $output]} {
        error "a leaf without FIXED_BBOX gave status $status: [first_line $output]"
    }
}

case tile leaf_without_word_line_label_fails {
    set leaf [tile_tests::cut_leaf no_wordline {rlabel metal1 [^\n]* WL\nport 3 [^\n]*\n}]
    lassign [tile_tests::scratch no_wordline $leaf 2 2] scratch status output
    if {$status != 1 || ![string match "*has no port WL*" $output]} {
        error "a leaf without a WL label gave status $status: [first_line $output]"
    }
}
