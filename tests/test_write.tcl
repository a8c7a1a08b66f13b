# Write margin tests

package require ishlobe::sim

namespace eval write_tests {
    variable cell cells/sram6t_cell.spice
    variable bench benches/write.sp
    variable tolerance 10.0
}

# Read a figure in mV
proc write_tests::millivolts {output name} {
    return [expr {1000.0 * [ishlobe::sim::figure $output $name]}]
}

# Format mV for the progress line
proc write_tests::show {value} {
    return [format %.1f $value]
}

# Read the log of a run
proc write_tests::run_log {name} {
    return [read_text [file join [ishlobe::sim::folder $name] run.log]]
}

# Run the bench and read both trips and the margin
proc write_tests::bench_run {name corner cell} {
    variable bench
    set output [ishlobe::sim::simulate $name $corner [list $cell] $bench]
    set vdd [expr {1000.0 * [dict get $corner vdd]}]
    set result [dict create]
    foreach figure {trip_q trip_qb} {
        dict set result $figure [millivolts $output $figure]
        if {[dict get $result $figure] <= 0 || [dict get $result $figure] >= $vdd} {
            error "$figure [show [dict get $result $figure]] mV lies outside the sweep"
        }
    }
    dict set result write_margin [ishlobe::sim::figure $output write_margin]
    return $result
}

# Check a run that must end without a write_margin figure
proc write_tests::expect_no_margin {name corner cell missing} {
    variable bench
    set raised [catch {ishlobe::sim::simulate $name $corner [list $cell] $bench} message]
    set text [run_log $name]

    # Confirm that the run reached the measures
    foreach figure $missing {
        if {![regexp -line "meas dc $figure .*failed" $text]} {
            error "$figure did not fail in $name, so the cell was written: [lindex [split $message \n] 0]"
        }
    }

    set line [lindex [regexp -all -inline -line {^\s*write_margin\s*=.*$} $text] 0]
    if {$line ne ""} {
        error "bench printed '[string trim $line]' although [join $missing { and }] never tripped"
    }
    if {!$raised} {
        error "the sim procs returned normally for a cell that is not written"
    }
    return $message
}

case write tran_agrees {
    set corner [ishlobe::sim::corner ss_cold]
    set bench [write_tests::bench_run write/tran_agrees/bench $corner $write_tests::cell]

    set output [ishlobe::sim::simulate write/tran_agrees/tran $corner \
        [list $write_tests::cell] tests/cases/write_tran.sp]
    set tran [dict create]
    foreach figure {trip_q trip_qb} {
        dict set tran $figure [write_tests::millivolts $output $figure]
    }

    set margin [dict get $bench write_margin]
    set smaller [tcl::mathfunc::min [dict get $tran trip_q] [dict get $tran trip_qb]]
    note "bench [write_tests::show $margin] mV\
        (Q [write_tests::show [dict get $bench trip_q]], QB [write_tests::show [dict get $bench trip_qb]]),\
        transient Q [write_tests::show [dict get $tran trip_q]] mV, QB [write_tests::show [dict get $tran trip_qb]] mV"

    # Compare each side, then the margin
    foreach figure {trip_q trip_qb} {
        set difference [expr {abs([dict get $bench $figure] - [dict get $tran $figure])}]
        if {$difference > $write_tests::tolerance} {
            error "$figure is [write_tests::show [dict get $bench $figure]] mV on the bench and\
                [write_tests::show [dict get $tran $figure]] mV in the transient"
        }
    }
    if {abs($margin - $smaller) > $write_tests::tolerance} {
        error "write_margin [write_tests::show $margin] mV against the smaller transient trip\
            [write_tests::show $smaller] mV"
    }
}

case write min_both_orders {
    set corner [ishlobe::sim::corner ss_cold]
    set smaller_sides {}
    foreach {label cell} {
        wide_q tests/cases/sram6t_cell_wide_q.spice
        wide_qb tests/cases/sram6t_cell_wide_qb.spice
    } {
        set result [write_tests::bench_run write/min_both_orders/$label $corner $cell]
        dict with result {}
        note "$label trip_q [write_tests::show $trip_q] mV, trip_qb [write_tests::show $trip_qb] mV"

        # Check that the cell is really unequal
        if {abs($trip_q - $trip_qb) <= $write_tests::tolerance} {
            error "$label trips [write_tests::show $trip_q] and [write_tests::show $trip_qb] mV\
                are within $write_tests::tolerance mV"
        }

        # Compare the margin with the smaller trip, to the printed precision
        set smaller [tcl::mathfunc::min $trip_q $trip_qb]
        if {abs($write_margin - $smaller) > 0.01} {
            error "$label write_margin $write_margin mV is not the smaller trip [write_tests::show $smaller] mV"
        }
        lappend smaller_sides [expr {$trip_q < $trip_qb ? "Q" : "QB"}]
    }

    # Require the smaller trip on a different side in each order
    if {[lindex $smaller_sides 0] eq [lindex $smaller_sides 1]} {
        error "the smaller trip is on [lindex $smaller_sides 0] in both orders"
    }
}

case write no_flip_fails {
    set corner [ishlobe::sim::corner ss_cold]
    write_tests::expect_no_margin write/no_flip_fails $corner \
        tests/cases/sram6t_cell_unwritable.spice {trip_q trip_qb}
}

case write one_side_fails {
    set corner [ishlobe::sim::corner ss_cold]
    set problems {}
    foreach {side figure} {q trip_q qb trip_qb} {
        if {[catch {write_tests::expect_no_margin write/one_side_fails/$side $corner \
                tests/cases/sram6t_cell_unwritable_$side.spice $figure} message]} {
            lappend problems "[string toupper $side] stuck: $message"
        }
    }
    if {[llength $problems]} {
        error [join $problems {, }]
    }
}

case write missing_deck_fails {
    set corner [ishlobe::sim::corner ss_cold]
    expect_error {ishlobe::sim::simulate write/missing_deck $corner \
        [list $write_tests::cell] tests/cases/no_such_deck.sp} *no_such_deck.sp*
}

case write nokit_fails {
    set corner [dict create name nokit process nokit vdd 1.8 temp 27]
    expect_error {ishlobe::sim::simulate write/nokit $corner \
        [list $write_tests::cell] $write_tests::bench} "*no section nokit*"
}
