# Resistor mesh of an extracted cell

package require Tcl 8.6
package require math::linearalgebra
package require ishlobe::mesh::netlist
package provide ishlobe::mesh 0.1

namespace eval ishlobe::mesh {
    # Contact of each terminal, by device polarity
    variable contact_types {
        n {drain ndc source ndc gate pc bulk psc}
        p {drain pdc source pdc gate pc bulk nsc}
    }

    # Widths and lengths of a schematic and an extracted device may differ by this share
    variable size_tolerance 0.01
}

# List each node's neighbours and the conductance to each
proc ishlobe::mesh::graph {netlist} {
    set neighbours [dict create]
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor first second ohms
        dict lappend neighbours $first
        dict lappend neighbours $second
        if {$first eq $second} {
            continue
        }
        dict lappend neighbours $first $second [expr {1.0 / $ohms}]
        dict lappend neighbours $second $first [expr {1.0 / $ohms}]
    }
    return $neighbours
}

# Collect the nodes joined to one node through resistors
proc ishlobe::mesh::component {neighbours start} {
    set seen [dict create $start 0]
    set queue [list $start]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        foreach {other conductance} [dict get $neighbours $node] {
            if {![dict exists $seen $other]} {
                dict set seen $other 0
                lappend queue $other
            }
        }
    }
    return [dict keys $seen]
}

# Solve a dense linear system with partial pivoting
#
# solvePGauss does not test its pivots. A zero pivot either stops it with an
# ARITH error or leaves an infinite entry in the answer, so both are taken as
# a singular network.
proc ishlobe::mesh::solve {matrix vector} {
    try {
        set result [math::linearalgebra::solvePGauss $matrix $vector]
    } trap ARITH {} {
        fail MESH_SINGULAR "the network has no unique solution"
    }
    foreach value $result {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            fail MESH_SINGULAR "the network has no unique solution"
        }
    }
    return $result
}

# Give the two-point resistance between two nodes of the mesh
#
# The first node is grounded and one ampere is driven into the second, so
# the second node's voltage is the resistance.
proc ishlobe::mesh::resistance {netlist from to} {
    set from [string tolower $from]
    set to [string tolower $to]
    set neighbours [graph $netlist]
    foreach node [list $from $to] {
        if {![dict exists $neighbours $node]} {
            fail MESH_NODE "node $node is on no resistor of [dict get $netlist path]"
        }
    }
    if {$from eq $to} {
        return 0.0
    }
    set nodes [component $neighbours $from]
    if {$to ni $nodes} {
        fail MESH_UNREACHABLE "node $to is not joined to $from through resistors in [dict get $netlist path]"
    }

    # Number every node but the grounded one
    set index [dict create]
    foreach node $nodes {
        if {$node ne $from} {
            dict set index $node [dict size $index]
        }
    }
    set size [dict size $index]

    # Stamp the conductances
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    dict for {node row} $index {
        foreach {other conductance} [dict get $neighbours $node] {
            lset matrix $row $row [expr {[lindex $matrix $row $row] + $conductance}]
            if {[dict exists $index $other]} {
                set column [dict get $index $other]
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $conductance}]
            }
        }
    }
    set vector [lrepeat $size 0.0]
    lset vector [dict get $index $to] 1.0
    return [lindex [solve $matrix $vector] [dict get $index $to]]
}

# Reduce the mesh of a net to resistors between its root and the given nodes
#
# The inner nodes are eliminated from the conductance matrix (Kron
# reduction), which keeps every two-point resistance between the nodes kept.
# Conductances under 1 pS are dropped.
proc ishlobe::mesh::reduce {netlist root nodes} {
    set root [string tolower $root]
    set neighbours [graph $netlist]
    if {![dict exists $neighbours $root]} {
        fail MESH_NODE "node $root is on no resistor of [dict get $netlist path]"
    }
    set members [component $neighbours $root]
    set kept [list $root]
    foreach node [string tolower $nodes] {
        if {$node ni $members} {
            fail MESH_UNREACHABLE "node $node is not joined to $root through resistors in [dict get $netlist path]"
        }
        if {$node ni $kept} {
            lappend kept $node
        }
    }
    set inner {}
    foreach node $members {
        if {$node ni $kept} {
            lappend inner $node
        }
    }

    # Stamp the conductance matrix of the whole net
    set order [concat $kept $inner]
    set index [dict create]
    foreach node $order {
        dict set index $node [dict size $index]
    }
    set size [llength $order]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    foreach node $order {
        set row [dict get $index $node]
        foreach {other conductance} [dict get $neighbours $node] {
            set column [dict get $index $other]
            lset matrix $row $row [expr {[lindex $matrix $row $row] + $conductance}]
            lset matrix $row $column [expr {[lindex $matrix $row $column] - $conductance}]
        }
    }

    # Eliminate the inner nodes, one kept column at a time
    set count [llength $kept]
    set reduced [lmap row [lrange $matrix 0 $count-1] {lrange $row 0 $count-1}]
    if {[llength $inner]} {
        set block [lmap row [lrange $matrix $count end] {lrange $row $count end}]
        for {set column 0} {$column < $count} {incr column} {
            set vector [lmap row [lrange $matrix $count end] {lindex $row $column}]
            set solution [solve $block $vector]
            for {set row 0} {$row < $count} {incr row} {
                set sum 0.0
                foreach coupling [lrange [lindex $matrix $row] $count end] value $solution {
                    set sum [expr {$sum + $coupling * $value}]
                }
                lset reduced $row $column [expr {[lindex $reduced $row $column] - $sum}]
            }
        }
    }

    set result {}
    for {set row 0} {$row < $count} {incr row} {
        for {set column [expr {$row + 1}]} {$column < $count} {incr column} {
            set conductance [expr {-[lindex $reduced $row $column]}]
            if {$conductance > 1e-12} {
                lappend result [list [lindex $kept $row] [lindex $kept $column] [expr {1.0 / $conductance}]]
            }
        }
    }
    return $result
}

# Compare two sizes within the tolerance
proc ishlobe::mesh::same_size {first second} {
    variable size_tolerance
    if {[catch {value $first} first] || [catch {value $second} second]} {
        return 0
    }
    return [expr {abs($first - $second) <= $size_tolerance * max(abs($first), abs($second))}]
}

# Pair every schematic device with the extracted device of the same model, size and nets
#
# The drain and source of an extracted device may be swapped, so its
# terminals are named after the schematic's.
proc ishlobe::mesh::match {extracted schematic} {
    set result [dict create]
    dict for {name device} [dict get $schematic devices] {
        set wanted [terminals $device]
        set found {}
        dict for {other candidate} [dict get $extracted devices] {
            if {[dict get $candidate model] ne [dict get $device model]} {
                continue
            }
            set sized 1
            foreach key {w l} {
                set first [expr {[dict exists $device parameters $key] ? [dict get $device parameters $key] : ""}]
                set second [expr {[dict exists $candidate parameters $key] ? [dict get $candidate parameters $key] : ""}]
                if {$first ne "" && ![same_size $first $second]} {
                    set sized 0
                }
            }
            if {!$sized} {
                continue
            }
            set nodes [terminals $candidate]
            if {[dict keys $nodes] ne [dict keys $wanted]} {
                continue
            }

            # Try the terminals as drawn, then with drain and source swapped
            set orders [list [dict keys $nodes]]
            if {[dict exists $nodes drain] && [dict exists $nodes source]} {
                lappend orders [lmap role [dict keys $nodes] {
                    expr {$role eq "drain" ? "source" : $role eq "source" ? "drain" : $role}
                }]
            }
            foreach order $orders {
                set named [dict create]
                foreach role [dict keys $wanted] from $order {
                    dict set named $role [dict get $nodes $from]
                }
                set nets [dict map {role node} $named {net $node}]
                if {$nets eq $wanted} {
                    lappend found [list $other $named]
                    break
                }
            }
        }
        if {[llength $found] != 1} {
            set detail [expr {[llength $found] ? "[llength $found] devices ([join [lmap entry $found {lindex $entry 0}] {, }])" : "none"}]
            fail MESH_DEVICE "schematic device $name matches $detail in [dict get $extracted path]"
        }
        lassign [lindex $found 0] other named
        dict set result $name [dict create device $other terminals $named model [dict get $device model]]
    }
    return $result
}

# Find the kit's Magic technology file
proc ishlobe::mesh::kit_tech {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail MESH_TECH "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
}

# Read the contact resistances of the default extraction style, in ohm a contact
#
# Magic takes the first style and the first of its variants unless told
# otherwise, and gives contact resistance in milliohm.
proc ishlobe::mesh::contacts {{path ""}} {
    if {$path eq ""} {
        set path [kit_tech]
    }
    if {![file isfile $path]} {
        fail MESH_TECH "no technology file $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set section 0
    set styles 0
    set variant ""
    set active 1
    set result [dict create]
    foreach line $lines {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {!$section} {
            set section [expr {$line eq "extract"}]
            continue
        }
        if {$line eq "end"} {
            break
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            style {
                incr styles
                if {$styles > 1} {
                    break
                }
                if {[lindex $words 2] eq "variants"} {
                    set variant [lindex [split [lindex $words 3] ,] 0]
                }
            }
            variants {
                set listed [split [lindex $words 1] ,]
                set active [expr {$variant eq "" || "*" in $listed || $variant in $listed}]
            }
            contact {
                if {$active && $styles == 1} {
                    set milliohm [lindex $words end]
                    if {![string is double -strict $milliohm]} {
                        fail MESH_TECH "contact line '$line' of $path has no resistance"
                    }
                    foreach type [split [lindex $words 1] ,] {
                        dict set result $type [expr {$milliohm / 1000.0}]
                    }
                }
            }
        }
    }
    foreach type {ndc nsc pdc psc pc} {
        if {![dict exists $result $type]} {
            fail MESH_TECH "$path gives no extraction resistance for contact $type"
        }
    }
    return $result
}

# Name the contact that a terminal's path crosses
proc ishlobe::mesh::contact_type {model role} {
    variable contact_types
    if {[regexp {nfet|nmos} $model]} {
        set polarity n
    } elseif {[regexp {pfet|pmos} $model]} {
        set polarity p
    } else {
        fail MESH_DEVICE "model $model is neither an nfet nor a pfet"
    }
    return [dict get $contact_types $polarity $role]
}

# Give every path from a labelled node to a device terminal on its net
#
# A path starts at the extracted node that carries the net's own name, a
# port or a label such as Q. Each path is charged one contact cut, as every
# terminal of the 6T leaf has, and the rest is diffusion, local interconnect
# and metal. The ends of the 8T read strip have two cuts side by side, so
# their contact part is overstated there.
proc ishlobe::mesh::table {extracted schematic {kit ""}} {
    set resistances [contacts $kit]
    set neighbours [graph $extracted]
    set rows {}
    foreach port [dict get $schematic ports] {
        if {![dict exists $neighbours $port]} {
            fail MESH_PORT "port $port is on no resistor of [dict get $extracted path]"
        }
    }
    dict for {name entry} [match $extracted $schematic] {
        set wanted [terminals [dict get $schematic devices $name]]
        dict for {role node} [dict get $entry terminals] {
            set root [dict get $wanted $role]
            if {$root eq $node && ![dict exists $neighbours $node]} {
                set ohms 0.0
            } elseif {![dict exists $neighbours $root]} {
                fail MESH_PORT "net $root of $name.$role has no node of its own name in [dict get $extracted path]"
            } else {
                set ohms [resistance $extracted $root $node]
            }
            set contact [dict get $resistances [contact_type [dict get $entry model] $role]]
            lappend rows [dict create net $root device $name role $role node $node \
                ohms $ohms contact $contact rest [expr {$ohms - $contact}]]
        }
    }
    return [lsort -command [namespace code order] $rows]
}

# Order rows by net, then device and terminal
proc ishlobe::mesh::order {first second} {
    foreach key {net device role} {
        set result [string compare [dict get $first $key] [dict get $second $key]]
        if {$result != 0} {
            return $result
        }
    }
    return 0
}

# Write the schematic cell with each path's resistance in series
#
# Every terminal on a listed net gets its own node, joined to the net by a
# resistor. A path of no resistance is left as drawn. A net of networks
# keeps the extracted terminal nodes instead, joined by the resistors given
# for it (those of reduce).
proc ishlobe::mesh::series {schematic rows {nets ""} {networks {}}} {
    set chosen [dict create]
    set kept [dict create]
    foreach row $rows {
        set net [dict get $row net]
        if {[dict exists $networks $net]} {
            dict set kept [dict get $row device] [dict get $row role] [dict get $row node]
        } elseif {$nets eq "" || $net in [string tolower $nets]} {
            dict set chosen [dict get $row device] [dict get $row role] [dict get $row ohms]
        }
    }

    set cell [dict get $schematic name]
    set lines [list "* $cell with its extracted path resistances in series" \
        ".subckt $cell [join [dict get $schematic ports]]"]
    set resistors {}
    dict for {name device} [dict get $schematic devices] {
        set nodes {}
        dict for {role node} [terminals $device] {
            if {[dict exists $kept $name $role]} {
                set node [dict get $kept $name $role]
            } elseif {[dict exists $chosen $name $role] && [dict get $chosen $name $role] > 0} {
                set inner ${node}_${name}_$role
                lappend resistors [format "r%s_%s %s %s %.6g" $name $role $node $inner [dict get $chosen $name $role]]
                set node $inner
            }
            lappend nodes $node
        }
        set parameters [dict map {key setting} [dict get $device parameters] {set setting}]
        lappend lines [join [list $name {*}$nodes [dict get $device model] \
            {*}[lmap {key setting} $parameters {string cat $key = $setting}]]]
    }

    # Write each reduced net
    dict for {net network} $networks {
        set number 0
        foreach resistor $network {
            lassign $resistor first second ohms
            lappend resistors [format "r%s_%d %s %s %.6g" $net [incr number] $first $second $ohms]
        }
    }
    lappend lines {*}$resistors ".ends $cell"
    return [join $lines \n]\n
}
