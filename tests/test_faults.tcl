# Planted fault tests

package require ishlobe::sim
package require ishlobe::snm

namespace eval fault_tests {
    variable limit 150.0

    # Codes by which the extractor rejects a butterfly that it could read
    variable verdicts {SNM_CROSSINGS SNM_SIDE SNM_RANGE}
}

# Extract the leaf from a scratch copy of its sources, with a patch applied or none
proc fault_tests::extract {name patch} {
    set copy [file normalize [ishlobe::sim::folder faults/$name]]
    file delete -force $copy
    file mkdir $copy
    foreach folder {cells layout signoff} {
        file copy $folder $copy
    }
    if {$patch ne ""} {
        exec patch -s -p1 -d $copy -i [file normalize $patch]
    }
    set output [exec sh -c {cd "$1" && signoff extract signoff/sram6t.toml sram6t_cell 2>&1} sh $copy]
    set netlist [file join $copy build extracted sram6t_cell.spice]
    if {![file isfile $netlist]} {
        error "signoff extract wrote no netlist: $output"
    }
    return $netlist
}

# Read SNM of an extracted leaf at every corner, as {corner kind value}
#
# The kind is figure, verdict (the butterfly was read and rejected) or crash.
proc fault_tests::read_snm {name netlist} {
    variable verdicts
    set results {}
    dict for {corner_name corner} [ishlobe::sim::corners] {
        set run faults/$name/snm_$corner_name
        if {[catch {ishlobe::sim::simulate $run $corner [list $netlist] benches/snm.sp} message]} {
            lappend results [list $corner_name crash [lindex [split $message \n] 0]]
            continue
        }
        set folder [ishlobe::sim::folder $run]
        if {[catch {ishlobe::snm::from_run $folder read [dict get $corner vdd]} result options]} {
            set code [lindex [dict get $options -errorcode] 1]
            set kind [expr {$code in $verdicts ? "verdict" : "crash"}]
            lappend results [list $corner_name $kind [lindex [split $result :] 0]]
        } else {
            lappend results [list $corner_name figure [dict get $result snm]]
        }
    }
    return $results
}

# Show results for the progress line
proc fault_tests::show {results} {
    return [join [lmap entry $results {
        lassign $entry corner kind value
        expr {$kind eq "figure" ? "$corner [format %.1f $value]" : "$corner $value"}
    }] ", "]
}

# A fault is caught when no corner crashes and one corner or more is under the
# limit or rejected. signoff counts a rejected butterfly as no value, so this
# stands in for its faults check where the faulted cell is no longer bistable.
proc fault_tests::caught {results} {
    variable limit
    set caught 0
    foreach entry $results {
        lassign $entry corner kind value
        switch -- $kind {
            crash { return 0 }
            verdict { set caught 1 }
            figure {
                if {$value < $limit} {
                    set caught 1
                }
            }
        }
    }
    return $caught
}

case faults judge_in_both_orders {
    # one corner under the limit, placed first and last
    set low {tt figure 149.9}
    set high {ff_hot figure 150.1}
    foreach results [list [list $low $high] [list $high $low]] {
        if {![fault_tests::caught $results]} {
            error "149.9 mV at one corner is not a catch: $results"
        }
    }
    if {[fault_tests::caught [list $high {tt figure 150.0}]]} {
        error "150.0 mV everywhere counts as a catch"
    }
    if {![fault_tests::caught [list $high {tt verdict SNM_CROSSINGS}]]} {
        error "a rejected butterfly is not a catch"
    }
    foreach results [list [list {tt crash ngspice} $low] [list $low {tt crash ngspice}]] {
        if {[fault_tests::caught $results]} {
            error "a crash beside a low figure counts as a catch: $results"
        }
    }
    if {[fault_tests::caught {}]} {
        error "no corners counts as a catch"
    }
}

case faults access_widened_fails_read {
    set clean [fault_tests::read_snm clean [fault_tests::extract clean ""]]
    foreach entry $clean {
        lassign $entry corner kind value
        if {$kind ne "figure" || $value < $fault_tests::limit} {
            error "the drawn leaf does not pass at $corner: [fault_tests::show $clean]"
        }
    }
    set faulted [fault_tests::read_snm access_widened \
        [fault_tests::extract access_widened tests/faults/access_widened.patch]]
    note [fault_tests::show $faulted]
    if {![fault_tests::caught $faulted]} {
        error "not caught: [fault_tests::show $faulted]"
    }
}
