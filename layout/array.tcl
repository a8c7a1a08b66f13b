# Tile of a bit cell leaf
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/array.tcl BLOCK ROWS COLUMNS [NAME]
# It writes build/layout/NAME.mag, by default BLOCK_array_ROWSxCOLUMNS.mag.

# read the arguments that follow this script on the command line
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
if {[llength $arguments] < 3 || [llength $arguments] > 4
        || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [lindex $arguments 0]]
        || ![string is integer -strict [lindex $arguments 1]]
        || ![string is integer -strict [lindex $arguments 2]]
        || [lindex $arguments 1] < 1 || [lindex $arguments 2] < 1
        || ([llength $arguments] == 4
            && ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [lindex $arguments 3]])} {
    puts stderr "array.tcl: give a block, the numbers of rows and columns and an optional name, as in: array.tcl sram6t 2 2"
    exit 2
}
lassign $arguments block_name rows columns name
if {$name eq ""} {
    set name ${block_name}_array_${rows}x${columns}
}

# read the block's leaf and tile ports from its description, next to this script
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
if {[catch {package require ishlobe::tile} message]} {
    puts stderr "array.tcl: cannot load the tile package: $message"
    exit 1
}
try {
    set block [ishlobe::tile::block $block_name]
} trap {TILE TILE_NAME} {message} {
    puts stderr "array.tcl: $message"
    exit 2
} trap {TILE} {message} {
    puts stderr "array.tcl: $message"
    exit 1
}
set cell [dict get $block cell]
set leaf [dict get $block layout]
if {$leaf eq ""} {
    puts stderr "array.tcl: block $block_name has no drawn leaf (its layout is empty)"
    exit 1
}
if {[file extension $leaf] ne ".mag" || [file rootname [file tail $leaf]] ne $cell} {
    puts stderr "array.tcl: the leaf of block $block_name is $leaf, not a file $cell.mag"
    exit 1
}
puts "array.tcl: building $name of $cell, $rows rows by $columns columns"

# stop where the leaf is missing, since Magic would make an empty cell of that name
if {![file exists $leaf]} {
    puts stderr "array.tcl: $leaf is missing; run from the project root"
    exit 1
}

snap internal
addpath [file dirname $leaf]
load $cell

# read the abutment box
set bbox [property FIXED_BBOX]
if {[llength $bbox] != 4 || [lsearch -not -regexp $bbox {^-?[0-9]+$}] >= 0} {
    puts stderr "array.tcl: the leaf has no FIXED_BBOX of four integers (found '$bbox')"
    exit 1
}
lassign $bbox leaf_x1 leaf_y1 leaf_x2 leaf_y2
set pitch_x [expr {$leaf_x2 - $leaf_x1}]
set pitch_y [expr {$leaf_y2 - $leaf_y1}]
if {$pitch_x <= 0 || $pitch_y <= 0} {
    puts stderr "array.tcl: the leaf's FIXED_BBOX '$bbox' is empty"
    exit 1
}
puts "array.tcl: leaf pitch $pitch_x by $pitch_y internal units"

# read the leaf's ports as {name layer x1 y1 x2 y2 class use}
box values 0 0 0 0
set leaf_ports {}
set index [port first]
while {$index ne "" && $index >= 0} {
    set port_name [port $index name]
    set class [port $index class]
    set use [port $index use]
    select clear
    findlabel $port_name
    set rect [box values]
    select area labels
    set layers [lsort -unique [setlabel layer]]
    select clear
    if {[llength $layers] != 1 || [llength $rect] != 4} {
        puts stderr "array.tcl: port $port_name of the leaf has no single label (layers '$layers')"
        exit 1
    }
    lappend leaf_ports [list $port_name [lindex $layers 0] {*}$rect $class $use]
    set index [port $index next]
}
set names [lmap port $leaf_ports {lindex $port 0}]
set tile [dict get $block tile]
foreach needed [concat [dict get $tile columns] [dict get $tile rows] $ishlobe::tile::supplies] {
    if {$needed ni $names} {
        puts stderr "array.tcl: the leaf has no port $needed (ports: $names)"
        exit 1
    }
}

# map a leaf point into the slot of a row and column, mirrored on odd slots
proc slot_point {row column x y} {
    global leaf_x1 leaf_y1 leaf_x2 leaf_y2 pitch_x pitch_y
    if {$column % 2} {
        set x [expr {$column * $pitch_x + $leaf_x2 - $x}]
    } else {
        set x [expr {$column * $pitch_x + $x - $leaf_x1}]
    }
    if {$row % 2} {
        set y [expr {$row * $pitch_y + $leaf_y2 - $y}]
    } else {
        set y [expr {$row * $pitch_y + $y - $leaf_y1}]
    }
    return [list $x $y]
}

# map a leaf rectangle into a slot, lower left corner first
proc slot_rect {row column x1 y1 x2 y2} {
    lassign [slot_point $row $column $x1 $y1] ax ay
    lassign [slot_point $row $column $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
        [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

load $name -force

# place the leaves, mirrored so that neighbours share contacts and taps
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set flip_x [expr {$column % 2}]
        set flip_y [expr {$row % 2}]
        set orientation [lindex {0 v h 180} [expr {$flip_x * 2 + $flip_y}]]
        set anchor_x [expr {$flip_x ? $leaf_x2 : $leaf_x1}]
        set anchor_y [expr {$flip_y ? $leaf_y2 : $leaf_y1}]
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        box values $x $y $x $y
        getcell $cell $orientation child $anchor_x $anchor_y parent $x $y
        identify bit_r${row}_c${column}
    }
}

# label one port over the leaf's own label and number it
set port_index 0
proc edge_port {text port row column} {
    global port_index
    lassign $port - layer x1 y1 x2 y2 class use
    incr port_index
    box values {*}[slot_rect $row $column $x1 $y1 $x2 $y2]
    label $text c $layer
    port make $port_index
    port class $class
    port use $use
}

# label the column ports in row 0, the row ports in column 0, the supplies in the corner leaf
set ports [dict create]
foreach port $leaf_ports {
    dict set ports [lindex $port 0] $port
}
for {set column 0} {$column < $columns} {incr column} {
    foreach port [dict get $tile columns] {
        edge_port $port$column [dict get $ports $port] 0 $column
    }
}
for {set row 0} {$row < $rows} {incr row} {
    foreach port [dict get $tile rows] {
        edge_port $port$row [dict get $ports $port] $row 0
    }
}
foreach port $ishlobe::tile::supplies {
    edge_port $port [dict get $ports $port] 0 0
}

# set the tile's own abutment box and write it
property FIXED_BBOX "0 0 [expr {$columns * $pitch_x}] [expr {$rows * $pitch_y}]"
file mkdir build/layout
select top cell
save build/layout/$name.mag
puts "array.tcl: wrote build/layout/$name.mag"
quit -noprompt
