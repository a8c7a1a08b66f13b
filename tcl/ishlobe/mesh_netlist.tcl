# Netlist of a resistor mesh

package require Tcl 8.6
package provide ishlobe::mesh::netlist 0.1

namespace eval ishlobe::mesh {
    # Scale letters of a SPICE value
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

    # Terminal names of a four-terminal device, in SPICE order
    variable roles {drain gate source bulk}
}

# Raise a mesh error whose message starts with its code
proc ishlobe::mesh::fail {code detail} {
    return -code error -errorcode [list MESH $code] "$code: $detail"
}

# Read a SPICE value in plain or engineering notation
proc ishlobe::mesh::value {text} {
    variable scales
    set pattern {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?(?:ohms?)?$}
    if {![regexp -nocase $pattern $text -> number scale]} {
        fail MESH_VALUE "'$text' is not a number"
    }
    set factor [expr {$scale eq "" ? 1.0 : [dict get $scales [string tolower $scale]]}]
    if {[catch {expr {double($number) * $factor}} result] || !($result == $result) || abs($result) > 1e30} {
        fail MESH_VALUE "'$text' is out of range"
    }
    return $result
}

# Join continuation lines and drop comments, keeping each card's line number
proc ishlobe::mesh::cards {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {(^|\s);.*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                fail MESH_SYNTAX "line $number continues no card"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

# Read a netlist into its ports, resistors and devices
#
# Node names are kept in lower case, because SPICE ignores case.
proc ishlobe::mesh::read {path} {
    if {![file isfile $path]} {
        fail MESH_FILE "no netlist $path"
    }
    if {[catch {
        set channel [open $path]
        set text [::read $channel]
        close $channel
    } message]} {
        fail MESH_FILE "cannot read $path: $message"
    }

    set name ""
    set ports {}
    set resistors {}
    set devices [dict create]
    set inside 0
    set subckts 0
    foreach card [cards $text] {
        lassign $card number line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]

        # Take the ports of the first subcircuit, and only its cards
        if {$first eq ".subckt"} {
            incr subckts
            set inside 1
            if {$subckts == 1} {
                set name [lindex $words 1]
                set ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$subckts > 1 || ($subckts == 1 && !$inside)} {
            continue
        }

        switch -glob -- $first {
            r* {
                set fields [lsearch -all -inline -not -glob [lrange $words 3 end] *=*]
                set named [lsearch -inline -glob [lrange $words 3 end] r=*]
                if {[llength $words] < 4 || [llength $fields] > 1
                        || ([llength $fields] == 0) == ($named eq "")} {
                    fail MESH_SYNTAX "line $number is no resistor: $line"
                }
                set text [expr {[llength $fields] ? [lindex $fields 0] : [string range $named 2 end]}]
                if {[catch {value $text} ohms]} {
                    fail MESH_VALUE "line $number: resistor [lindex $words 0] has value '$text', not a number"
                }
                if {$ohms <= 0} {
                    fail MESH_VALUE "line $number: resistor [lindex $words 0] is $text ohm, not above zero"
                }
                lappend resistors [list [lindex $words 1] [lindex $words 2] $ohms [lindex $words 0]]
            }
            x* - m* {
                set index [lsearch -glob $words *=*]
                if {$index < 0} {
                    set index [llength $words]
                }
                set nodes [lrange $words 1 $index-2]
                set model [lindex $words $index-1]
                if {[llength $nodes] < 2} {
                    fail MESH_SYNTAX "line $number is no device: $line"
                }
                set parameters [dict create]
                foreach pair [lrange $words $index end] {
                    if {![regexp {^([^=]+)=(.+)$} $pair -> key setting]} {
                        fail MESH_SYNTAX "line $number has '$pair' among its parameters"
                    }
                    dict set parameters $key $setting
                }
                if {[dict exists $devices $first]} {
                    fail MESH_SYNTAX "line $number repeats device $first"
                }
                dict set devices $first [dict create nodes $nodes model $model parameters $parameters]
            }
        }
    }
    if {$subckts == 1 && $inside} {
        fail MESH_SYNTAX "$path has no .ends"
    }
    if {![llength $resistors] && ![dict size $devices]} {
        fail MESH_SYNTAX "$path holds no resistor and no device"
    }
    return [dict create path $path name $name ports $ports resistors $resistors devices $devices]
}

# Name a device's terminals
proc ishlobe::mesh::terminals {device} {
    variable roles
    set nodes [dict get $device nodes]
    if {[llength $nodes] == 4} {
        set names $roles
    } else {
        set names {}
        for {set index 1} {$index <= [llength $nodes]} {incr index} {
            lappend names $index
        }
    }
    set result [dict create]
    foreach name $names node $nodes {
        dict set result $name $node
    }
    return $result
}

# Find the node of one device terminal
proc ishlobe::mesh::terminal {netlist device role} {
    set device [string tolower $device]
    if {![dict exists $netlist devices $device]} {
        fail MESH_DEVICE "no device $device in [dict get $netlist path]"
    }
    set names [terminals [dict get $netlist devices $device]]
    if {![dict exists $names $role]} {
        fail MESH_DEVICE "device $device has no terminal $role (it has [join [dict keys $names] {, }])"
    }
    return [dict get $names $role]
}

# Name the net of an extracted node
#
# Magic's extresist names the pieces of net N as N__label..., so the net is the part before the first __.
proc ishlobe::mesh::net {node} {
    return [regsub {__.*$} $node {}]
}
