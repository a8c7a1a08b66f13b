# Tile of the 6T leaf
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/array.tcl ROWS COLUMNS
# It writes build/layout/sram6t_array_ROWSxCOLUMNS.mag.

# read the rows and columns that follow this script on the command line
set script [file tail [info script]]
set arguments {}
set found 0
foreach word $argv {
    if {$found} {
        lappend arguments $word
    } elseif {[file tail $word] eq $script} {
        set found 1
    }
}
if {[llength $arguments] != 2
        || ![string is integer -strict [lindex $arguments 0]]
        || ![string is integer -strict [lindex $arguments 1]]
        || [lindex $arguments 0] < 1 || [lindex $arguments 1] < 1} {
    puts stderr "array.tcl: give the numbers of rows and columns, as in: array.tcl 2 2"
    exit 2
}
lassign $arguments rows columns
set name sram6t_array_${rows}x${columns}
puts "array.tcl: building $name"

# leaf pitch in internal units of 5 nm (3.99 um by 1.02 um)
set pitch_x 798
set pitch_y 204

# leaf features that the edge labels sit on, in the leaf's own units
set wordline {54 150}
set bitline {87 139}
set bitline_bar {675 727}
set vss_rail {-28 28}
set vdd_rail {379 435}
set rail_bottom -37

# stop where the leaf is missing, since Magic would make an empty cell of that name
if {![file exists layout/sram6t_cell.mag]} {
    puts stderr "array.tcl: layout/sram6t_cell.mag is missing; run from the project root"
    exit 1
}

snap internal
addpath layout
load sram6t_cell
load $name -force

# place the leaves, mirrored so that neighbours share contacts and taps
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set flip_x [expr {$column % 2}]
        set flip_y [expr {$row % 2}]
        set orientation [lindex {0 v h 180} [expr {$flip_x * 2 + $flip_y}]]
        set x [expr {($column + $flip_x) * $pitch_x}]
        set y [expr {($row + $flip_y) * $pitch_y}]
        box values $x $y $x $y
        getcell sram6t_cell $orientation child 0 0 parent $x $y
        identify bit_r${row}_c${column}
    }
}

# map a span of the leaf onto slot n of pitch p, mirrored on odd slots
proc slot_span {slot pitch span} {
    lassign $span low high
    if {$slot % 2} {
        set origin [expr {($slot + 1) * $pitch}]
        return [list [expr {$origin - $high}] [expr {$origin - $low}]]
    }
    set origin [expr {$slot * $pitch}]
    return [list [expr {$origin + $low}] [expr {$origin + $high}]]
}

# label one port on a box of metal and number it
set port_index 0
proc edge_port {text layer x1 y1 x2 y2 class use} {
    global port_index
    incr port_index
    box values $x1 $y1 $x2 $y2
    label $text c $layer
    port make $port_index
    port class $class
    port use $use
}

# label the bit lines at the bottom edge
set bottom [list $rail_bottom [expr {$rail_bottom + 32}]]
for {set column 0} {$column < $columns} {incr column} {
    lassign [slot_span $column $pitch_x $bitline] x1 x2
    edge_port BL$column metal2 $x1 [lindex $bottom 0] $x2 [lindex $bottom 1] bidirectional signal
    lassign [slot_span $column $pitch_x $bitline_bar] x1 x2
    edge_port BLB$column metal2 $x1 [lindex $bottom 0] $x2 [lindex $bottom 1] bidirectional signal
}

# label the word lines at the left edge
for {set row 0} {$row < $rows} {incr row} {
    lassign [slot_span $row $pitch_y $wordline] y1 y2
    edge_port WL$row metal1 -32 $y1 0 $y2 input signal
}

# label the supplies on the rails of column 0 at the bottom edge
lassign [slot_span 0 $pitch_x $vdd_rail] x1 x2
edge_port VDD metal2 $x1 [lindex $bottom 0] $x2 [lindex $bottom 1] bidirectional power
lassign [slot_span 0 $pitch_x $vss_rail] x1 x2
edge_port VSS metal2 $x1 [lindex $bottom 0] $x2 [lindex $bottom 1] bidirectional ground

# write the tile
file mkdir build/layout
select top cell
save build/layout/$name.mag
puts "array.tcl: wrote build/layout/$name.mag"
quit -noprompt
