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

    # Search that changes once: coarse to 200 mV, fine from 245 mV to 225 mV
    variable once {
        {800 1} {750 1} {700 1} {650 1} {600 1} {550 1} {500 1} {450 1} {400 1}
        {350 1} {300 1} {250 1} {200 0} {245 1} {240 1} {235 1} {230 1} {225 0}
    }

    # Lone coarse failure at 400 mV above supplies that hold again
    variable lone {
        {800 1} {750 1} {700 1} {650 1} {600 1} {550 1} {500 1} {450 1} {400 0}
        {445 1} {440 1} {435 1} {430 1} {425 1} {420 1} {415 1} {410 1} {405 1}
        {350 1} {300 1}
    }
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

# Shuffle a list by a fixed rule
proc retention_tests::interleave {items} {
    set even {}
    set odd {}
    set index 0
    foreach item $items {
        if {$index % 2} {
            lappend odd $item
        } else {
            lappend even $item
        }
        incr index
    }
    return [concat [lreverse $odd] $even]
}

# Write a curve as ngspice's wrdata does
proc retention_tests::write_curve {path points} {
    set channel [open $path w]
    puts $channel " v-sweep v(xdut.q) v(xdut.qb)"
    foreach point $points {
        puts $channel [format " %.9e %.9e %.9e" [lindex $point 0] {*}$point]
    }
    close $channel
}

# Sample an inverter given by corners in shares of the supply
proc retention_tests::inverter {corners supply {count 360}} {
    set points {}
    set segment 0
    for {set index 0} {$index <= $count} {incr index} {
        set share [expr {double($index) / $count}]
        while {[lindex $corners $segment+1 0] < $share - 1e-12} {
            incr segment
        }
        lassign [lindex $corners $segment] x0 y0
        lassign [lindex $corners $segment+1] x1 y1
        lappend points [list [expr {$share * $supply}] [expr {($y0 + ($y1 - $y0) * ($share - $x0) / ($x1 - $x0)) * $supply}]]
    }
    return $points
}

# Write a run folder: each supply in mV holds or not, as a symmetric pair
proc retention_tests::run_folder {name supplies} {
    set folder [ishlobe::sim::folder retention/$name]
    file delete -force $folder
    file mkdir $folder
    foreach {supply holds} $supplies {
        set volts [expr {$supply / 1000.0}]
        if {$holds} {
            set corners {{0 1} {0.4 1} {0.6 0} {1 0}}
        } else {
            set corners {{0 1} {0.2 1} {1 0.45}}
        }
        set curve [inverter $corners $volts]
        write_curve [file join $folder hold_q_$supply.dat] $curve
        write_curve [file join $folder hold_qb_$supply.dat] $curve
    }
    return $folder
}

# Run drv-post on a folder
proc retention_tests::post {folder} {
    return [run_command tclsh bin/ishlobe drv-post --dir $folder]
}

# search verdicts

case retention changes_once_both_orders {
    foreach order [list $retention_tests::once [lreverse $retention_tests::once] \
            [retention_tests::interleave $retention_tests::once]] {
        set drv [ishlobe::drv::retention $order]
        if {$drv != 230} {
            error "DRV $drv mV from [lindex $order 0] first, expected 230 mV"
        }
    }
    note "230 mV in three orders"
}

case retention pass_below_failure_both_orders {
    foreach order [list $retention_tests::lone [lreverse $retention_tests::lone]] {
        set drv [ishlobe::drv::retention $order]
        if {$drv != 405} {
            error "DRV $drv mV, expected 405 mV above the failure at 400 mV"
        }
    }

    # a full 5 mV walk with a lone failure above the last one
    set walk {}
    for {set supply 800} {$supply >= 200} {incr supply -5} {
        lappend walk [list $supply [expr {$supply != 420 && $supply > 215}]]
    }
    foreach order [list $walk [lreverse $walk]] {
        set drv [ishlobe::drv::retention $order]
        if {$drv != 425} {
            error "DRV $drv mV from the 5 mV walk, expected 425 mV above the lone failure at 420 mV"
        }
    }
    note "405 mV and 425 mV"
}

case retention never_fails {
    set holding {}
    for {set supply 800} {$supply >= 100} {incr supply -50} {
        lappend holding [list $supply 1]
    }
    expect_error {ishlobe::drv::retention $holding} "*still holds at 100 mV*"
    expect_error {ishlobe::drv::retention [lrange $holding 0 5]} "*stopped at 550 mV, where the pair still holds*"
}

case retention lost_at_top_fails {
    expect_error {ishlobe::drv::retention {{800 0} {750 0}}} "*does not hold at 800 mV*"
    expect_error {ishlobe::drv::retention {{750 1} {700 0}}} "no verdict at 800 mV*"
}

case retention step_above_failure_missing {
    expect_error {ishlobe::drv::retention {{800 1} {750 1} {700 0}}} \
        "no verdict at 705 mV, one step above the highest failure at 700 mV"
}

case retention bad_verdicts_fail {
    expect_error {ishlobe::drv::retention {}} "no supply was judged"
    expect_error {ishlobe::drv::retention {{800 1} {500 1} {500 0}}} "500 mV is judged both holding and lost"
    expect_error {ishlobe::drv::retention {{800 1} {abc 0}}} "*not a supply in mV*"
    expect_error {ishlobe::drv::retention {{800 1} {500 2}}} "*not a supply in mV*"
    expect_error {ishlobe::drv::retention {{800 1 0}}} "*not a supply and a 0 or 1"
}

# post step

case retention post_prints_drv {
    set folder [retention_tests::run_folder good {800 1 750 1 700 1 650 0 695 1 690 0}]
    lassign [retention_tests::post $folder] status output
    if {$status != 0 || ![string match "*drv = 695" $output]} {
        error "drv-post gave status $status: [first_line $output]"
    }
    if {![regexp {690 mV: lost, SNM_CROSSINGS 1} $output]} {
        error "no verdict line for 690 mV: $output"
    }
    note [lindex [split $output \n] end]
}

case retention post_missing_curve_fails {
    set folder [retention_tests::run_folder missing {800 1 750 1 700 0 745 1 740 0}]
    file delete [file join $folder hold_qb_745.dat]
    lassign [retention_tests::post $folder] status output
    if {$status == 0 || ![string match "*no curve file *hold_qb_745.dat*" $output]} {
        error "status $status: [first_line $output]"
    }
}

case retention post_garbled_curve_fails {
    set folder [retention_tests::run_folder garbled {800 1 750 1 700 0 745 1 740 0}]
    set channel [open [file join $folder hold_q_740.dat] a]
    puts $channel " 7.4e-01 7.4e-01 abc"
    close $channel
    lassign [retention_tests::post $folder] status output
    if {$status == 0 || ![string match "*hold_q_740.dat is*not three numbers*" $output]} {
        error "status $status: [first_line $output]"
    }

    set folder [retention_tests::run_folder misnamed {800 1 750 0 795 1 790 0}]
    close [open [file join $folder hold_q_7v5.dat] w]
    lassign [retention_tests::post $folder] status output
    if {$status == 0 || ![string match "*hold_q_7v5.dat does not name its supply*" $output]} {
        error "status $status: [first_line $output]"
    }
}

case retention post_empty_or_no_folder_fails {
    set folder [retention_tests::run_folder empty {}]
    lassign [retention_tests::post $folder] status output
    if {$status == 0 || ![string match "*no hold curves in*" $output]} {
        error "status $status: [first_line $output]"
    }
    lassign [retention_tests::post [file join $folder nothing]] status output
    if {$status == 0 || ![string match "*no run folder*" $output]} {
        error "status $status: [first_line $output]"
    }
    lassign [run_command env -u SIGNOFF_DIR tclsh bin/ishlobe drv-post] status output
    if {$status != 2} {
        error "drv-post without a folder gave status $status"
    }
}

# a pair that still holds with its low end far from 0 (review R12)

case retention high_low_end_holds {
    set folder [retention_tests::run_folder high_low_end {}]
    set curve [retention_tests::inverter {{0 1} {0.4 1} {0.6 0.3} {1 0.3}} 0.3]
    retention_tests::write_curve [file join $folder hold_q_300.dat] $curve
    retention_tests::write_curve [file join $folder hold_qb_300.dat] $curve
    expect_error {ishlobe::snm::extract $curve $curve hold 0.3} "SNM_RANGE*"
    set verdict [ishlobe::drv::judge $folder 300]
    if {![dict get $verdict holds]} {
        error "the pair at 300 mV counts as lost: [dict get $verdict detail]"
    }
    note [dict get $verdict detail]
}

case retention simulated_low_supply_holds {
    set corner [ishlobe::sim::corner ff_hot]
    ishlobe::sim::simulate retention/ff_hot $corner [list [retention_tests::extract_leaf]] $retention_tests::bench
    set folder [ishlobe::sim::folder retention/ff_hot]
    set result [ishlobe::drv::from_run $folder]

    # check the lowest holding supply against the end-level check
    set supply [dict get $result drv]
    set bit [ishlobe::snm::load [file join $folder hold_q_$supply.dat]]
    set bar [ishlobe::snm::load [file join $folder hold_qb_$supply.dat]]
    expect_error {ishlobe::snm::extract $bit $bar hold [expr {$supply / 1000.0}]} "SNM_RANGE*"
    set lobes [ishlobe::snm::extract $bit $bar hold [expr {$supply / 1000.0}] 0]
    if {[llength [dict get $lobes crossings]] != 3 || [dict get $lobes snm] <= 0} {
        error "at $supply mV the pair does not hold: $lobes"
    }
    set low [expr {1000.0 * max([lindex $bit end 1], [lindex $bar end 1])}]
    note [format "holds at %d mV, the DRV, with its low end at %.1f mV and a lobe of %.3f mV" \
        $supply $low [dict get $lobes snm]]
}
