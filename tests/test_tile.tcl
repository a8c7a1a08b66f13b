# Tile tests

package require ishlobe::tile
package require json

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
proc tile_tests::netlist {block rows columns {name ""}} {
    if {$name eq ""} {
        set name ${block}_array_${rows}x${columns}
    }
    set path build/tests/tile/$name.spice
    file mkdir [file dirname $path]
    lassign [run_command tclsh cells/array_netlist.tcl $block $rows $columns $path] status output
    if {$status != 0} {
        error "array_netlist.tcl $block $rows $columns failed: [first_line $output]"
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
proc tile_tests::build {block rows columns} {
    set path build/layout/${block}_array_${rows}x${columns}.mag
    file delete $path
    lassign [run_array $block $rows $columns] status output
    if {$status != 0 || ![file exists $path]} {
        set lines [lsearch -all -inline -glob [split $output \n] array.tcl:*]
        error "array.tcl $block $rows $columns failed: [first_line [expr {[llength $lines] ? [lindex $lines end] : $output}]]"
    }
    return $path
}

# Stop where a block's leaf is not drawn, since its tile cases need it
proc tile_tests::require_leaf {name} {
    set leaf [dict get [ishlobe::tile::block $name] layout]
    if {$leaf eq "" || ![file isfile $leaf]} {
        error "the leaf of $name ([expr {$leaf eq "" ? "no layout" : $leaf}]) is missing, so its tile cannot be built"
    }
    return $leaf
}

# Build a tile and its netlist and check that the labels are the netlist's ports, on metal
proc tile_tests::labels_match {block rows columns} {
    set path [build $block $rows $columns]
    set names [lmap label [labels $path] {lindex $label 0}]
    set ports [subckt_ports [netlist $block $rows $columns]]
    if {$names ne $ports} {
        error "layout labels '$names' differ from netlist ports '$ports'"
    }
    foreach label [labels $path] {
        lassign $label name layer
        if {![string match metal* $layer]} {
            error "$name is labelled on $layer, not on metal"
        }
    }
    set cell [dict get [ishlobe::tile::block $block] cell]
    set uses [regexp -all -line "^use $cell " [read_text $path]]
    if {$uses != $rows * $columns} {
        error "$uses leaf instances in a $rows by $columns tile"
    }
    return $path
}

case tile committed_netlist_is_current {
    set made [read_text [tile_tests::netlist sram6t 8 8 sram6t_array]]
    if {$made ne [read_text cells/sram6t_array.spice]} {
        error "cells/sram6t_array.spice differs from a fresh run of cells/array_netlist.tcl sram6t 8 8"
    }
    if {![regexp -line {^\.subckt sram6t_array BL0 BLB0 } $made]} {
        error "the array's subcircuit is not named sram6t_array"
    }
}

case tile netlist_has_one_leaf_a_bit {
    set channel [open [tile_tests::netlist sram6t 3 2]]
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

# The leaf's own port order interleaves column and row ports
case tile sram8t_netlist_order {
    set leaf [lsearch -inline -regexp [split [read_text cells/sram8t_cell.spice] \n] {^\.subckt sram8t_cell }]
    if {$leaf ne ".subckt sram8t_cell BL BLB WWL RBL RWL VDD VSS"} {
        error "the 8T leaf's subcircuit line is '$leaf'"
    }
    set path [tile_tests::netlist sram8t 2 2]
    set ports [tile_tests::subckt_ports $path]
    if {$ports ne {BL0 BLB0 RBL0 BL1 BLB1 RBL1 WWL0 RWL0 WWL1 RWL1 VDD VSS}} {
        error "the 2 by 2 tile's ports are '$ports'"
    }
    set lines [split [string trim [read_text $path]] \n]
    set expected [list \
        "Xbit_r0_c0 BL0 BLB0 WWL0 RBL0 RWL0 VDD VSS sram8t_cell" \
        "Xbit_r0_c1 BL1 BLB1 WWL0 RBL1 RWL0 VDD VSS sram8t_cell" \
        "Xbit_r1_c0 BL0 BLB0 WWL1 RBL0 RWL1 VDD VSS sram8t_cell" \
        "Xbit_r1_c1 BL1 BLB1 WWL1 RBL1 RWL1 VDD VSS sram8t_cell"]
    set instances [lsearch -all -inline -glob $lines X*]
    if {$instances ne $expected} {
        error "the instances are '[join $instances {; }]'"
    }
    if {[lsearch -regexp $lines {(?i)\sm\s*=}] >= 0} {
        error "an instance carries m="
    }
    if {![string match "* Generated by cells/array_netlist.tcl sram8t 2 2 *" [lindex $lines 0]]} {
        error "the first line does not say the netlist is generated: [lindex $lines 0]"
    }
    note "[llength $ports] ports, [llength $instances] leaves"
}

case tile netlist_rejects_bad_arguments {
    foreach arguments {{} {sram6t} {sram6t 2} {2 2} {sram6t 2 x} {sram6t 0 2} {sram6t 2 -1} {sram6t 2 2 a b}
            {sram6t 2 2 build/tests/tile/bad-name.spice}} {
        lassign [run_command tclsh cells/array_netlist.tcl {*}$arguments] status output
        if {$status != 2 || ![string match "usage:*" $output]} {
            error "arguments '$arguments' gave status $status: [first_line $output]"
        }
    }
}

# Both scripts stop on a block with no description and write nothing
case tile unknown_block_fails {
    set path build/tests/tile/nokit_block_array_2x2.spice
    file delete $path
    lassign [run_command tclsh cells/array_netlist.tcl nokit_block 2 2 $path] status output
    if {$status != 2 || ![string match "*no block nokit_block*" $output]} {
        error "array_netlist.tcl gave status $status: [first_line $output]"
    }
    if {[file exists $path]} {
        error "array_netlist.tcl wrote $path for an unknown block"
    }

    set path build/layout/nokit_block_array_2x2.mag
    file delete $path
    lassign [tile_tests::run_array nokit_block 2 2] status output
    if {$status != 2 || ![string match "*array.tcl: no block nokit_block*" $output]} {
        error "array.tcl gave status $status: [first_line $output]"
    }
    if {[file exists $path]} {
        error "array.tcl wrote $path for an unknown block"
    }
}

case tile layout_ports_match_netlist {
    tile_tests::labels_match sram6t 2 3
}

case tile layout_rejects_bad_arguments {
    foreach arguments {{} {sram6t} {sram6t 2} {2 2} {sram6t 2 x} {sram6t 0 2} {sram6t 2 2 bad-name}
            {sram6t 2 2 a b} {bad-block 2 2}} {
        lassign [tile_tests::run_array {*}$arguments] status output
        if {$status != 2 || ![string match "*give a block, the numbers of rows and columns*" $output]} {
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
        lassign [tile_tests::run_array sram6t 2 2] status output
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
# in file order, plain and font labels) and uses (instance name to its transform)
proc tile_tests::mag {path} {
    set result [dict create bbox {} labels {} uses {}]
    set instance ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^string FIXED_BBOX (.*)$} $line -> box]} {
            dict set result bbox $box
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 name]
                || [regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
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
        set result [run_array sram6t $rows $columns]
    } finally {
        cd $here
    }
    return [list $scratch {*}$result]
}

# Check that every leaf fills its slot, mirrored on odd rows and columns, and
# that every port lies on the leaf's own label in its edge leaf
proc tile_tests::placed {block leaf path rows columns} {
    set cell [mag $leaf]
    lassign [dict get $cell bbox] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set tile [mag $path]
    if {[dict get $tile bbox] ne [list 0 0 [expr {$columns * $width}] [expr {$rows * $height}]]} {
        error "the tile's box is '[dict get $tile bbox]'"
    }

    # check each leaf's slot and mirror
    dict for {instance transform} [dict get $tile uses] {
        regexp {^bit_r(\d+)_c(\d+)$} $instance -> row column
        set slot [list [expr {$column * $width}] [expr {$row * $height}] \
            [expr {($column + 1) * $width}] [expr {($row + 1) * $height}]]
        if {[transform $transform $x1 $y1 $x2 $y2] ne $slot} {
            error "$instance covers [transform $transform $x1 $y1 $x2 $y2], not $slot"
        }
        if {[lindex $transform 0] != ($column % 2 ? -1 : 1) || [lindex $transform 4] != ($row % 2 ? -1 : 1)} {
            error "$instance has the transform $transform"
        }
    }
    if {[dict size [dict get $tile uses]] != $rows * $columns} {
        error "[dict size [dict get $tile uses]] leaves in a $rows by $columns tile"
    }

    # check each port against the leaf's first label of its name
    set description [dict get [ishlobe::tile::block $block] tile]
    set leaf_labels [dict create]
    foreach label [dict get $cell labels] {
        if {![dict exists $leaf_labels [lindex $label 0]]} {
            dict set leaf_labels [lindex $label 0] [lrange $label 1 end]
        }
    }
    foreach label [dict get $tile labels] {
        lassign $label name layer
        regexp {^([A-Za-z_]+)(\d*)$} $name -> port index
        if {$port in [dict get $description rows]} {
            set instance bit_r${index}_c0
        } elseif {$port in [dict get $description columns]} {
            set instance bit_r0_c$index
        } else {
            set instance bit_r0_c0
        }
        lassign [dict get $leaf_labels $port] leaf_layer lx1 ly1 lx2 ly2
        set expected [transform [dict get $tile uses $instance] $lx1 $ly1 $lx2 $ly2]
        if {$layer ne $leaf_layer || [lrange $label 2 end] ne $expected} {
            error "$name is on $layer at [lrange $label 2 end], not on $leaf_layer at $expected"
        }
    }
    return "pitch $width by $height units, [llength [dict get $tile labels]] ports"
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
    note [tile_tests::placed sram6t $leaf $path 2 3]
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

# Run DRC and LVS on a 2 by 2 tile of a block's leaf through signoff
proc tile_tests::signoff {block} {
    build $block 2 2
    netlist $block 2 2
    set report build/signoff/${block}_tile/report.json
    file delete $report
    set started [clock milliseconds]
    lassign [run_command signoff run tests/cases/sram8t_tile.toml --only drc,lvs -D block=$block] status output
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {![file isfile $report]} {
        error "signoff exited $status and wrote no $report: [first_line [lindex [split $output \n] end]]"
    }
    set checks [dict get [json::json2dict [read_text $report]] checks]
    foreach check {drc lvs} {
        if {![dict exists $checks $check]} {
            error "$report has no $check check"
        }
        if {[dict get $checks $check status] ne "pass"} {
            set failed {}
            foreach item [dict get $checks $check items] {
                if {[dict get $item status] ne "pass"} {
                    lappend failed "[dict get $item name]: [dict get $item text]"
                }
            }
            error "$check [dict get $checks $check status]: [first_line [join $failed {; }]]"
        }
    }
    if {$status != 0} {
        error "signoff exited $status with drc and lvs passed: [first_line [lindex [split $output \n] end]]"
    }
    set lvs [lindex [dict get $checks lvs items] 0]
    return "[dict get $lvs text], [format %.1f $seconds] s"
}

case tile sram6t_tile_signoff {
    note [tile_tests::signoff sram6t]
}

# The 8T cases need the drawn leaf and fail until it exists
case tile sram8t_tile_labels_match_netlist {
    set leaf [tile_tests::require_leaf sram8t]
    set path [tile_tests::labels_match sram8t 2 2]
    note [tile_tests::placed sram8t $leaf $path 2 2]
}

case tile sram8t_tile_signoff {
    tile_tests::require_leaf sram8t
    note [tile_tests::signoff sram8t]
}
