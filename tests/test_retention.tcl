# Retention tests

package require ishlobe::sim
package require ishlobe::snm
package require ishlobe::drv

namespace eval retention_tests {
    variable netlist build/extracted/sram6t_cell.spice
    variable bench benches/drv.sp
    variable transient tests/cases/retention_tran.sp

    # Sample 1 at tt crosses three times at every supply that holds, and
    # loses its state with one crossing, so the transient has a clean edge.
    variable corner tt
    variable sample 1

    # Hold 2 ms and require Q - QB to move by under 1 mV over its last
    # 0.5 ms. The ramp drags the low node about 65 mV under ground, and it
    # climbs back on leakage with a time constant near 90 us. On sample 1 the
    # held state comes within 1 mV of its end 0.45 ms into the hold and the
    # lost state flips 0.44 ms into it, so 2 ms leaves room for a slower
    # sample.
    variable hold 2e-3
    variable window 0.5e-3
    variable drift 1.0

    # Levels in mV around the DRV
    variable above 5
    variable below {5 10 15 20}
}

# Extract the drawn leaf and return its netlist
proc retention_tests::extract_leaf {} {
    variable netlist
    file delete -force $netlist
    lassign [run_command signoff extract signoff/sram6t.toml sram6t_cell] status output
    if {$status != 0} {
        error "signoff extract: exit $status, [first_line $output]"
    }
    if {![file isfile $netlist]} {
        error "signoff extract wrote no $netlist"
    }
    return $netlist
}

# Assemble the deck of one mismatch sample, with parameters set after the body
proc retention_tests::sample_deck {corner seed cells bench {parameters {}}} {
    foreach path [list {*}$cells $bench] {
        if {![file isfile $path]} {
            error "no deck or netlist $path"
        }
    }
    set lines [split [read_text $bench] \n]
    set text "* [lindex $lines 0] at [dict get $corner name], sample $seed\n"
    append text [ishlobe::sim::header $corner $seed 1]
    foreach path $cells {
        append text ".include [file normalize $path]\n"
    }
    foreach line [lrange $lines 1 end] {
        if {![regexp -nocase {^\s*\.end\s*$} $line]} {
            append text $line\n
        }
    }
    append text ".param vdd=[dict get $corner vdd]\n"
    dict for {name value} $parameters {
        append text ".param $name=$value\n"
    }
    append text ".end\n"
    return $text
}

# Run the retention bench on one sample and return its verdicts, DRV and folder
proc retention_tests::bench_drv {name corner seed cells} {
    variable bench
    ishlobe::sim::run $name [sample_deck $corner $seed $cells $bench]
    set folder [ishlobe::sim::folder $name]
    set result [ishlobe::drv::from_run $folder]
    dict set result folder $folder
    return $result
}

# Find the stored value of Q whose lobe is the smaller at the lowest holding supply
#
# The hold_q curve is Q in and QB out, so the butterfly has Q across and QB
# up. The upper lobe holds the state with Q low and the lower lobe the state
# with Q high.
proc retention_tests::weak_state {bench} {
    set held {}
    foreach verdict [dict get $bench verdicts] {
        if {[dict get $verdict holds]} {
            lappend held [dict get $verdict supply]
        }
    }
    set supply [tcl::mathfunc::min {*}$held]
    set folder [dict get $bench folder]
    set lobes [ishlobe::snm::extract [ishlobe::snm::load [file join $folder hold_q_$supply.dat]] \
        [ishlobe::snm::load [file join $folder hold_qb_$supply.dat]] hold [expr {$supply / 1000.0}] 0]
    set upper [dict get $lobes upper]
    set lower [dict get $lobes lower]
    return [dict create supply $supply upper $upper lower $lower stored [expr {$lower < $upper ? 1 : 0}]]
}

# Write a state, ramp to a level in mV and hold, then judge the state at the end of the hold
proc retention_tests::retention_run {name corner seed cells level stored} {
    variable transient
    variable hold
    variable window
    variable drift
    set parameters [dict create level [expr {$level / 1000.0}] stored $stored hold $hold check $window]
    set output [ishlobe::sim::run $name [sample_deck $corner $seed $cells $transient $parameters]]
    set figures [dict create]
    foreach figure {written q_end qb_end split_high split_low} {
        dict set figures $figure [expr {1000.0 * [ishlobe::sim::figure $output $figure]}]
    }
    dict with figures {}

    # Check the write at full supply
    set vdd [expr {1000.0 * [dict get $corner vdd]}]
    set wanted [expr {$stored ? 1 : -1}]
    if {$wanted * $written < 0.9 * $vdd} {
        error "the write of Q = $stored left Q - QB at [format %.1f $written] mV"
    }

    # Check that Q and QB have stopped moving
    set moved [expr {$split_high - $split_low}]
    if {$moved >= $drift} {
        error "at $level mV, Q - QB still moves by [format %.3f $moved] mV over the last\
            [format %g [expr {1e3 * $window}]] ms of the hold, ending at [format %.1f [expr {$q_end - $qb_end}]] mV"
    }
    set kept [expr {$wanted * ($q_end - $qb_end) > 0}]
    return [dict create kept $kept q $q_end qb $qb_end moved $moved]
}

# Give the end of a run as Q and QB in mV
proc retention_tests::end_state {level result} {
    return [format "%d mV (Q %.1f, QB %.1f mV)" $level [dict get $result q] [dict get $result qb]]
}

case retention transient_agrees {
    set corner [ishlobe::sim::corner $retention_tests::corner]
    set seed $retention_tests::sample
    set cells [list [retention_tests::extract_leaf]]
    set bench [retention_tests::bench_drv retention/transient_agrees/bench $corner $seed $cells]
    set drv [dict get $bench drv]

    # Check that the sample still loses its state with one crossing
    foreach verdict [dict get $bench verdicts] {
        if {[string match "*SNM_CROSSINGS 5*" [dict get $verdict detail]]} {
            error "sample $seed crosses five times at [dict get $verdict supply] mV, so it has no clean edge"
        }
    }
    set weak [retention_tests::weak_state $bench]
    set stored [dict get $weak stored]

    # Keep the state one step above the DRV
    set level [expr {$drv + $retention_tests::above}]
    set result [retention_tests::retention_run retention/transient_agrees/$level $corner $seed $cells $level $stored]
    if {![dict get $result kept]} {
        error "DRV $drv mV, but Q = $stored is lost at [retention_tests::end_state $level $result]"
    }
    set kept [retention_tests::end_state $level $result]
    set moved [dict get $result moved]

    # Lose it within 20 mV below the DRV
    set lost ""
    foreach step $retention_tests::below {
        set level [expr {$drv - $step}]
        set result [retention_tests::retention_run retention/transient_agrees/$level $corner $seed $cells $level $stored]
        set moved [expr {max($moved, [dict get $result moved])}]
        if {![dict get $result kept]} {
            set lost [retention_tests::end_state $level $result]
            break
        }
    }
    if {$lost eq ""} {
        error "DRV $drv mV, but Q = $stored is still kept at [retention_tests::end_state $level $result]"
    }
    note "[dict get $corner name] sample $seed, DRV $drv mV, Q = $stored\
        (lobes [format %.3f [dict get $weak upper]] and [format %.3f [dict get $weak lower]] mV\
        at [dict get $weak supply] mV), kept at $kept, lost at $lost,\
        hold [format %g [expr {1e3 * $retention_tests::hold}]] ms, Q - QB moved at most\
        [format %.4f $moved] mV over its last [format %g [expr {1e3 * $retention_tests::window}]] ms"
}

case retention missing_netlist_fails {
    set corner [ishlobe::sim::corner $retention_tests::corner]
    set cells [list tests/cases/no_such_leaf.spice]
    expect_error {retention_tests::bench_drv retention/missing_netlist/bench $corner 1 $cells} *no_such_leaf.spice*
    expect_error {retention_tests::retention_run retention/missing_netlist/tran $corner 1 $cells 300 1} \
        *no_such_leaf.spice*
}

# The inverter's netlist has no sram6t_cell, so ngspice stops on the instance
case retention failed_run_fails {
    set corner [ishlobe::sim::corner $retention_tests::corner]
    set cells [list tests/cases/mesh_inverter.spice]
    expect_error {retention_tests::bench_drv retention/failed_run/bench $corner 1 $cells} ngspice:*
    expect_error {retention_tests::retention_run retention/failed_run/tran $corner 1 $cells 300 1} ngspice:*
}
