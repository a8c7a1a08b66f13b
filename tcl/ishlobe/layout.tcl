# Storage node labels
package provide ishlobe::layout 0.1

namespace eval ishlobe::layout {
    namespace export devices storage_nodes
}

# Read the MOS devices of a flat SPICE netlist as {name drain gate source bulk model}
proc ishlobe::layout::devices {path} {
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # join continuation lines
    regsub -all {\n\+} $text " " text

    set devices {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {[*.]*} $line]} {
            continue
        }
        set first [string tolower [string index $line 0]]
        if {$first eq "c" || $first eq "r"} {
            continue
        }
        if {$first ne "x" && $first ne "m"} {
            error "unexpected line in $path: $line"
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6} {
            error "short device line in $path: $line"
        }
        lassign $words name drain gate source bulk model
        set model [string tolower $model]

        # fold the pieces of a net (NET__piece) that resistance extraction splits
        foreach terminal {drain gate source bulk} {
            regsub {__.*$} [set $terminal] "" $terminal
        }
        if {![string match *fet* $model]} {
            error "unknown device model $model in $path"
        }
        lappend devices [list $name [string tolower $drain] [string tolower $gate] \
            [string tolower $source] [string tolower $bulk] $model]
    }
    if {[llength $devices] == 0} {
        error "no devices in $path"
    }
    return $devices
}

# Check that the nets labelled Q and QB are the storage nodes of the BL and BLB sides
proc ishlobe::layout::storage_nodes {path {true_node q} {false_node qb}} {
    set devices [devices $path]
    set nodes [dict create bl $true_node blb $false_node]

    # find the access device of each bit line
    dict for {bitline node} $nodes {
        set found {}
        foreach device $devices {
            lassign $device name drain gate source bulk model
            if {$gate ne "wl" || ![string match *nfet* $model]} {
                continue
            }
            if {$drain eq $bitline} {
                lappend found $source
            } elseif {$source eq $bitline} {
                lappend found $drain
            }
        }
        if {[llength $found] != 1} {
            error "[llength $found] access devices on [string toupper $bitline]"
        }
        if {[lindex $found 0] ne $node} {
            error "[string toupper $bitline] reaches net [lindex $found 0], not the net labelled [string toupper $node]"
        }
    }

    # require a full inverter from each node to the other
    foreach {input output} [list $true_node $false_node $false_node $true_node] {
        foreach kind {nfet pfet} {
            set count 0
            foreach device $devices {
                lassign $device name drain gate source bulk model
                if {$gate eq $input && [string match *$kind* $model] \
                        && ($drain eq $output || $source eq $output)} {
                    incr count
                }
            }
            if {$count != 1} {
                error "$count ${kind}s from [string toupper $input] to [string toupper $output]"
            }
        }
    }
    return ok
}
