# SNM extractor tests

package require ishlobe::snm
package require ishlobe::sim

namespace eval snm_tests {
    variable vdd 1.8
    variable step 0.005

    # Hand case: bit (0, 1.8) (0.6, 1.8) (0.9, 0) (1.8, 0), bitbar (0, 1.8) (1.0, 1.8) (1.2, 0) (1.8, 0).
    # The upper square runs from the bitbar corner (0, 1.2) to the bit corner
    # (0.6, 1.8), side 600 mV. The lower one runs from the bit corner (0.9, 0)
    # up to the bitbar's vertical edge at (1.8, 0.9), side 900 mV, and from the
    # bitbar corner (1.8, 1.0) down to the bit slope y = 5.4 - 6x at x = 6.2 / 7,
    # side 1.8 - 6.2 / 7 = 914.2857 mV, which is the longer.
    variable hand_bit {{0 1.8} {0.6 1.8} {0.9 0} {1.8 0}}
    variable hand_bar {{0 1.8} {1.0 1.8} {1.2 0} {1.8 0}}
    variable hand_small 600.0
    variable hand_large [expr {1000.0 * (1.8 - 6.2 / 7.0)}]

    # Symmetric inverters whose middle crossing (0.9, 0.9) is a data point of both
    variable vertex {{0 1.8} {0.8 1.8} {1.0 0} {1.8 0}}

    # Read curves held up at 0.3 V and 0.6 V by the access device
    variable read_low {{0 1.8} {0.7 1.8} {1.0 0.3} {1.8 0.3}}
    variable read_high {{0 1.8} {0.7 1.8} {1.0 0.6} {1.8 0.6}}

    # High outputs over VDD by this much, as a simulated hold curve can be
    variable overshoot 30e-6

    # Monostable pair, one crossing on the diagonal
    variable monostable {{0 1.8} {0.3 1.8} {1.8 0.8}}
}

# Scale a curve's outputs so that its high level overshoots VDD
proc snm_tests::overshoot {points} {
    variable vdd
    variable overshoot
    set scale [expr {1.0 + $overshoot / $vdd}]
    return [lmap point $points {list [lindex $point 0] [expr {[lindex $point 1] * $scale}]}]
}

# Sample a polyline of {Vin Vout} corners at a fixed step
proc snm_tests::sample {corners {step ""}} {
    variable vdd
    if {$step eq ""} {
        set step $snm_tests::step
    }
    set count [expr {round($vdd / $step)}]
    set points {}
    set segment 0
    for {set index 0} {$index <= $count} {incr index} {
        set vin [expr {$index * $step}]
        while {[lindex $corners $segment+1 0] < $vin - 1e-12} {
            incr segment
        }
        lassign [lindex $corners $segment] x0 y0
        lassign [lindex $corners $segment+1] x1 y1
        lappend points [list $vin [expr {$y0 + ($y1 - $y0) * ($vin - $x0) / ($x1 - $x0)}]]
    }
    return $points
}

# Sample a tanh-shaped inverter
proc snm_tests::smooth {threshold {gain 12.0}} {
    variable vdd
    variable step
    set points {}
    for {set index 0} {$index <= round($vdd / $step)} {incr index} {
        set vin [expr {$index * $step}]
        lappend points [list $vin [expr {0.5 * $vdd * (1.0 - tanh($gain * ($vin - $threshold)))}]]
    }
    return $points
}

# Run the extractor and return its dict
proc snm_tests::measure {bit bar {case hold} {supply ""}} {
    if {$supply eq ""} {
        set supply $snm_tests::vdd
    }
    return [ishlobe::snm::extract $bit $bar $case $supply]
}

# Write a curve as wrdata writes it
proc snm_tests::write_curve {path points} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel " v-sweep         v(xdut.q)       v(xdut.qb)"
    foreach point $points {
        lassign $point vin vout
        puts $channel [format " %.8e  %.8e  %.8e" $vin $vin $vout]
    }
    close $channel
    return $path
}

# Write the four curves of a bench run into a folder
proc snm_tests::write_run {folder hold_bit hold_bar read_bit read_bar} {
    file delete -force $folder
    write_curve [file join $folder hold_q.dat] $hold_bit
    write_curve [file join $folder hold_qb.dat] $hold_bar
    write_curve [file join $folder read_q.dat] $read_bit
    write_curve [file join $folder read_qb.dat] $read_bar
    return $folder
}

# extractor

case snm hand_square_both_orders {
    set forward [snm_tests::measure $snm_tests::hand_bit $snm_tests::hand_bar]
    set backward [snm_tests::measure $snm_tests::hand_bar $snm_tests::hand_bit]
    note "upper [format %.4f [dict get $forward upper]] mV, lower [format %.4f [dict get $forward lower]] mV"

    # Check the smaller lobe in both orders, and the lobes swap with the curves
    foreach {label result upper lower} [list forward $forward $snm_tests::hand_small $snm_tests::hand_large \
            backward $backward $snm_tests::hand_large $snm_tests::hand_small] {
        expect_near "$label upper lobe" [dict get $result upper] $upper 1e-6
        expect_near "$label lower lobe" [dict get $result lower] $lower 1e-6
        expect_near "$label SNM" [dict get $result snm] $snm_tests::hand_small 1e-6
    }
}

case snm hand_square_on_grid {
    set bit [snm_tests::sample $snm_tests::hand_bit]
    set bar [snm_tests::sample $snm_tests::hand_bar]
    foreach {label result upper lower} [list \
            forward [snm_tests::measure $bit $bar] $snm_tests::hand_small $snm_tests::hand_large \
            backward [snm_tests::measure $bar $bit] $snm_tests::hand_large $snm_tests::hand_small] {
        expect_near "$label upper lobe" [dict get $result upper] $upper 1e-6
        expect_near "$label lower lobe" [dict get $result lower] $lower 1e-6
    }
    note "[llength $bit] points a curve"
}

case snm smooth_unequal_both_orders {
    set early [snm_tests::smooth 0.85]
    set late [snm_tests::smooth 0.95]
    set forward [snm_tests::measure $early $late]
    set backward [snm_tests::measure $late $early]
    note "lobes [format %.3f [dict get $forward upper]] and [format %.3f [dict get $forward lower]] mV"
    if {abs([dict get $forward upper] - [dict get $forward lower]) < 50.0} {
        error "the lobes differ by less than 50 mV, so the case does not test the choice"
    }
    expect_near "swapped upper lobe" [dict get $backward upper] [dict get $forward lower] 1e-6
    expect_near "swapped lower lobe" [dict get $backward lower] [dict get $forward upper] 1e-6
    foreach result [list $forward $backward] {
        set smaller [expr {min([dict get $result upper], [dict get $result lower])}]
        expect_near SNM [dict get $result snm] $smaller 1e-9
    }
}

case snm monostable_one_crossing {
    set curve [snm_tests::sample $snm_tests::monostable]
    expect_error {snm_tests::measure $curve $curve read} "SNM_CROSSINGS 1:*"
}

# The hand pair with every output scaled by s = 1 + 30 uV / VDD. Unclamped, the
# bit curve's top runs above the end of the bitbar curve at (0, 1.8) and the
# bitbar curve's edge lies right of the bit curve's end at (1.8, 0), so only the
# middle crossing is left. Clamped, the upper square still runs from the bit
# data point (0.6, 1.8) to (0, 1.2), 600 mV. The lower square runs from the
# bitbar corner (1.8, 1.0) down to the scaled slope y = s (5.4 - 6x), which it
# meets at x = (5.4 s + 0.8) / (1 + 6 s).
case snm overshoot_bistable_both_orders {
    set bit [snm_tests::overshoot [snm_tests::sample $snm_tests::hand_bit]]
    set bar [snm_tests::overshoot [snm_tests::sample $snm_tests::hand_bar]]
    set top [tcl::mathfunc::max {*}[lmap point [concat $bit $bar] {lindex $point 1}]]
    if {$top - $snm_tests::vdd < 0.99 * $snm_tests::overshoot} {
        error "the curves reach only [format %.6f $top] V, no overshoot"
    }
    set scale [expr {1.0 + $snm_tests::overshoot / $snm_tests::vdd}]
    set small 600.0
    set large [expr {1000.0 * (1.8 - (5.4 * $scale + 0.8) / (1.0 + 6.0 * $scale))}]
    foreach {label result upper lower} [list \
            forward [snm_tests::measure $bit $bar] $small $large \
            backward [snm_tests::measure $bar $bit] $large $small] {
        if {[llength [dict get $result crossings]] != 3} {
            error "$label: [llength [dict get $result crossings]] crossings"
        }
        expect_near "$label upper lobe" [dict get $result upper] $upper 1e-6
        expect_near "$label lower lobe" [dict get $result lower] $lower 1e-6
    }
    note "overshoot [format %.1f [expr {1e6 * ($top - $snm_tests::vdd)}]] uV, SNM [format %.4f [dict get $result snm]] mV"
}

case snm overshoot_monostable_one_crossing {
    set curve [snm_tests::overshoot [snm_tests::sample $snm_tests::monostable]]
    expect_error {snm_tests::measure $curve $curve read} "SNM_CROSSINGS 1:*"
}

# Both access devices at twice the pull-down width keep the cell symmetric and
# give a third stable point in read at tt
case snm symmetric_wide_access_crosses_five_times {
    set corner [ishlobe::sim::corner tt]
    ishlobe::sim::simulate snm/wide_access $corner [list tests/cases/sram6t_cell_wide_access.spice] benches/snm.sp
    set folder [ishlobe::sim::folder snm/wide_access]
    expect_error {ishlobe::snm::from_run $folder read [dict get $corner vdd]} "SNM_CROSSINGS 5:*"
    lassign [snm_tests::rotated [file join $folder read_q.dat] [file join $folder read_qb.dat] [dict get $corner vdd]] \
        status output
    if {$status == 0 || ![string match "*SNM_CROSSINGS 5*" $output]} {
        error "rotated-axes method: exit $status, [first_line $output]"
    }
    set hold [ishlobe::snm::from_run $folder hold [dict get $corner vdd]]
    note "read SNM_CROSSINGS 5 from both methods, hold [format %.2f [dict get $hold snm]] mV"
}

case snm two_crossings {
    set bit {{0 1.8} {0.3 1.2} {1.5 0.6} {1.8 0.1}}
    set bar {{0 1.8} {0.3 1.2} {1.5 0.6} {1.8 0}}
    expect_error {snm_tests::measure $bit $bar} "SNM_CROSSINGS 2:*"
}

case snm monostable_at_rails_wrong_side {
    # Both curves meet at both rail corners and cross once between them with a
    # gain of -0.5, so there are three crossings but the lobes are inside out.
    set curve {{0 1.8} {0.3 1.2} {1.5 0.6} {1.8 0}}
    expect_error {snm_tests::measure $curve $curve} "SNM_SIDE:*"
}

case snm crossing_on_shared_point {
    set curve [snm_tests::sample $snm_tests::vertex]
    set result [snm_tests::measure $curve $curve]
    set crossings [dict get $result crossings]
    if {[llength $crossings] != 3} {
        error "[llength $crossings] crossings"
    }
    lassign [lindex $crossings 1] x y
    if {abs($x - 0.9) > 1e-9 || abs($y - 0.9) > 1e-9} {
        error "middle crossing at ($x, $y), not (0.9, 0.9)"
    }

    # The square runs from (0, 1.0) on the bitbar curve to (0.8, 1.8) on the bit curve
    expect_near SNM [dict get $result snm] 800.0 1e-6
}

case snm segment_cases {
    # bit segment, bitbar segment, expected crossing of their lines or none
    set cases {
        1 {0 1 1 1} {0 0.5 1 0.5} {}
        2 {0.5 0 0.5 1} {0.6 0 0.6 1} {}
        3 {0 1 1 1} {0.5 2 0.5 0} {0.5 1}
        4 {0.5 2 0.5 0} {0 1 1 1} {0.5 1}
        5 {0 1 2 1} {0 3 2 -1} {1 1}
        6 {0 3 2 -1} {0 1 2 1} {1 1}
        7 {1 0 1 4} {0 3 2 -1} {1 1}
        8 {0 3 2 -1} {1 0 1 4} {1 1}
        9 {0 2 1 1} {0 3 1 2} {}
        10 {0 2 2 0} {0 0 2 4} {0.666666666667 1.333333333333}
    }
    foreach {number bit bar expected} $cases {
        set point [ishlobe::snm::intercept {*}$bit {*}$bar]
        if {[llength $point] != [llength $expected]} {
            error "case $number gives '$point', expected '$expected'"
        }
        foreach value $point wanted $expected {
            if {abs($value - $wanted) > 1e-9} {
                error "case $number gives '$point', expected '$expected'"
            }
        }
    }
}

case snm read_ends_at_0v3 {
    set curve [snm_tests::sample $snm_tests::read_low]
    set result [snm_tests::measure $curve $curve read]
    note "[format %.3f [dict get $result snm]] mV"
}

case snm read_ends_at_0v6 {
    set curve [snm_tests::sample $snm_tests::read_high]
    set result [snm_tests::measure $curve $curve read]
    note "[format %.3f [dict get $result snm]] mV"
}

case snm hold_ends_at_0v4 {
    set curve [snm_tests::sample {{0 1.8} {0.7 1.8} {1.0 0.4} {1.8 0.4}}]
    expect_error {snm_tests::measure $curve $curve hold} "SNM_RANGE:*"
}

case snm end_levels_at_limits {
    # The window is 10% of VDD at both ends in hold, and VDD/2 at the low end in read
    set good [snm_tests::sample $snm_tests::vertex]
    foreach {label case high low verdict} {
        hold_low_inside hold 1.8 0.179 pass
        hold_low_outside hold 1.8 0.181 SNM_RANGE
        read_low_inside read 1.8 0.899 pass
        read_low_outside read 1.8 0.900 SNM_RANGE
        high_inside hold 1.621 0 pass
        high_outside hold 1.619 0 SNM_RANGE
    } {
        set curve [snm_tests::sample [list [list 0 $high] {0.8 1.8} {1.0 0} [list 1.8 $low]]]
        set raised [catch {snm_tests::measure $curve $good $case} message]
        set range [string match SNM_RANGE:* $message]
        if {($verdict eq "pass" && $range) || ($verdict eq "SNM_RANGE" && !$range)} {
            error "$label: expected $verdict, got [expr {$raised ? $message : "a figure"}]"
        }
    }
}

case snm missing_input {
    expect_error {snm_tests::measure {} $snm_tests::hand_bar} "SNM_INPUT: curve bit is missing"
}

case snm short_input {
    expect_error {snm_tests::measure $snm_tests::hand_bit {{0 1.8} {1.8 0}}} "SNM_INPUT: curve bitbar has 2 points*"
}

case snm non_numeric_input {
    foreach bad {abc nan inf 1e400 {}} {
        set curve [lreplace $snm_tests::hand_bit 1 1 [list 0.6 $bad]]
        expect_error {snm_tests::measure $curve $snm_tests::hand_bar} "SNM_INPUT: point 1 of curve bit*"
    }
}

case snm reversed_input {
    expect_error {snm_tests::measure [lreverse $snm_tests::hand_bit] $snm_tests::hand_bar} \
        "SNM_INPUT: Vin of curve bit does not rise*"
}

case snm partial_sweep {
    set curve [lrange [snm_tests::sample $snm_tests::vertex] 0 end-10]
    expect_error {snm_tests::measure $curve $curve} "SNM_INPUT: curve bit sweeps Vin from 0* V to 1.75* V, not from 0 to 1.8 V"
}

case snm rising_curve {
    set curve {{0 1.8} {0.8 1.8} {0.9 0} {1.0 0.2} {1.8 0}}
    expect_error {snm_tests::measure $curve $snm_tests::hand_bar} "SNM_INPUT: curve bit rises at 45 degrees*"
}

case snm bad_case_or_supply {
    expect_error {snm_tests::measure $snm_tests::hand_bit $snm_tests::hand_bar write} "case 'write'*"
    expect_error {snm_tests::measure $snm_tests::hand_bit $snm_tests::hand_bar hold -1.8} "supply '-1.8'*"
}

# post step

# Run snm-post and return its exit status and output
proc snm_tests::post {arguments} {
    return [run_command tclsh bin/ishlobe snm-post {*}$arguments]
}

# Write a good run folder
proc snm_tests::good_run {name} {
    variable hand_bit
    variable hand_bar
    variable read_low
    return [write_run [ishlobe::sim::folder snm/$name] [sample $hand_bit] [sample $hand_bar] \
        [sample $read_low] [sample $read_low]]
}

case post prints_both_figures {
    set folder [snm_tests::good_run post_good]
    lassign [snm_tests::post [list --dir $folder --vdd 1.8]] status output
    if {$status != 0} {
        error "exit $status: [first_line $output]"
    }
    set figures [ishlobe::sim::figures $output]
    expect_near hold_snm [dict get $figures hold_snm] $snm_tests::hand_small 0.001
    expect_near read_snm [dict get $figures read_snm] 466.667 0.001
    note "hold_snm [dict get $figures hold_snm], read_snm [dict get $figures read_snm]"
}

case post reads_signoff_environment {
    set folder [snm_tests::good_run post_environment]
    lassign [run_command env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8 tclsh bin/ishlobe snm-post] status output
    if {$status != 0} {
        error "exit $status: [first_line $output]"
    }
    ishlobe::sim::figure $output hold_snm
}

case post wrong_supply_fails {
    set folder [snm_tests::good_run post_supply]
    lassign [snm_tests::post [list --dir $folder --vdd 1.62]] status output
    if {$status == 0 || ![string match "*SNM_INPUT*" $output]} {
        error "exit $status: [first_line $output]"
    }
}

case post bad_inputs_fail {
    set problems {}
    foreach {label action} {
        missing {file delete [file join $folder read_qb.dat]}
        short {snm_tests::write_curve [file join $folder hold_q.dat] {{0 1.8} {1.8 0}}}
        non_numeric {
            set channel [open [file join $folder read_q.dat] a]
            puts $channel "1.80500000e+00 1.80500000e+00 abc"
            close $channel
        }
        reversed {snm_tests::write_curve [file join $folder hold_qb.dat] [lreverse [snm_tests::sample $snm_tests::hand_bar]]}
        garbled_line {
            set channel [open [file join $folder hold_q.dat] a]
            puts $channel "1.80000000e+00 1.80000000e+00"
            close $channel
        }
    } {
        set folder [snm_tests::good_run post_$label]
        eval $action
        lassign [snm_tests::post [list --dir $folder --vdd 1.8]] status output
        if {$status == 0 || ![string match "*SNM_INPUT*" $output]} {
            lappend problems "$label: exit $status, [first_line $output]"
        } elseif {[regexp -line {^\s*\w+_snm\s*=} $output]} {
            lappend problems "$label: a figure was printed"
        }
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
}

case post no_supply_fails {
    set folder [snm_tests::good_run post_no_supply]
    lassign [run_command env -u SIGNOFF_VDD tclsh bin/ishlobe snm-post --dir $folder] status output
    if {$status == 0} {
        error "snm-post ran without a supply"
    }
}

# rotated-axes cross-check

# Run the rotated-axes method on two curve files
proc snm_tests::rotated {bit_path bar_path {supply ""}} {
    if {$supply eq ""} {
        set supply $snm_tests::vdd
    }
    return [run_command python3 tools/snm_rotated.py $bit_path $bar_path $supply]
}

# Compare both methods on one pair of curves
proc snm_tests::compare {name bit bar case {supply ""}} {
    if {$supply eq ""} {
        set supply $snm_tests::vdd
    }
    set folder [ishlobe::sim::folder snm/$name]
    set bit_path [write_curve [file join $folder bit.dat] $bit]
    set bar_path [write_curve [file join $folder bar.dat] $bar]
    lassign [rotated $bit_path $bar_path $supply] status output
    if {$status != 0} {
        error "rotated-axes method failed on $name: [first_line $output]"
    }
    set other [ishlobe::sim::figures $output]
    set result [measure $bit $bar $case $supply]
    foreach key {upper lower snm} {
        expect_near "$name $key" [dict get $result $key] [dict get $other $key] 0.5
    }
    return [list $result $other]
}

case crosscheck analytic_curves {
    set early [snm_tests::smooth 0.85]
    set late [snm_tests::smooth 0.95]
    set hand_bit [snm_tests::sample $snm_tests::hand_bit]
    set hand_bar [snm_tests::sample $snm_tests::hand_bar]
    set vertex [snm_tests::sample $snm_tests::vertex]
    set read_low [snm_tests::sample $snm_tests::read_low]
    set read_high [snm_tests::sample $snm_tests::read_high]
    set over_bit [snm_tests::overshoot $hand_bit]
    set over_bar [snm_tests::overshoot $hand_bar]
    set over_early [snm_tests::overshoot $early]
    set over_late [snm_tests::overshoot $late]
    foreach {name bit bar case} [list \
            hand $hand_bit $hand_bar hold hand_swapped $hand_bar $hand_bit hold \
            smooth $early $late hold smooth_swapped $late $early hold \
            vertex $vertex $vertex hold read_low $read_low $read_low read \
            read_unequal $read_high $read_low read \
            overshoot $over_bit $over_bar hold overshoot_swapped $over_bar $over_bit hold \
            smooth_overshoot $over_early $over_late hold] {
        lassign [snm_tests::compare analytic_$name $bit $bar $case] tcl numpy
        lappend shown "$name [format %.3f [dict get $tcl snm]]"
    }
    note "[join $shown {, }] mV"
}

case crosscheck rotated_rejects_bad_pairs {
    set folder [ishlobe::sim::folder snm/rotated_rejects]
    set monostable [snm_tests::sample $snm_tests::monostable]
    set path [snm_tests::write_curve [file join $folder monostable.dat] $monostable]
    set over [snm_tests::write_curve [file join $folder monostable_overshoot.dat] [snm_tests::overshoot $monostable]]
    foreach {label file} [list monostable $path "monostable with overshoot" $over] {
        lassign [snm_tests::rotated $file $file] status output
        if {$status == 0 || ![string match "*SNM_CROSSINGS 1*" $output]} {
            error "$label pair: exit $status, [first_line $output]"
        }
    }

    # a supply that the sweep does not reach, and one that is no number
    foreach supply {1.62 abc} {
        lassign [snm_tests::rotated $path $path $supply] status output
        if {$status == 0 || ![string match "*SNM_INPUT*" $output]} {
            error "supply $supply: exit $status, [first_line $output]"
        }
    }

    set garbled [file join $folder garbled.dat]
    file copy -force $path $garbled
    set channel [open $garbled a]
    puts $channel "1.8 1.8 abc"
    close $channel
    lassign [snm_tests::rotated $garbled $path] status output
    if {$status == 0} {
        error "garbled file: exit 0"
    }
    lassign [snm_tests::rotated [file join $folder no_such.dat] $path] status output
    if {$status == 0} {
        error "missing file: exit 0"
    }
}

case crosscheck simulated_butterfly {
    set corner [ishlobe::sim::corner ff_hot]
    ishlobe::sim::simulate snm/simulated $corner [list cells/sram6t_cell.spice] benches/snm.sp
    set folder [ishlobe::sim::folder snm/simulated]
    set shown {}
    foreach case {hold read} {
        set bit_path [file join $folder ${case}_q.dat]
        set bar_path [file join $folder ${case}_qb.dat]
        set tcl [ishlobe::snm::from_run $folder $case [dict get $corner vdd]]
        lassign [snm_tests::rotated $bit_path $bar_path [dict get $corner vdd]] status output
        if {$status != 0} {
            error "rotated-axes method failed on the $case butterfly: [first_line $output]"
        }
        set numpy [ishlobe::sim::figures $output]
        foreach key {upper lower snm} {
            expect_near "$case $key" [dict get $tcl $key] [dict get $numpy $key] 0.5
        }
        lappend shown "$case Tcl [format %.3f [dict get $tcl snm]], numpy [format %.3f [dict get $numpy snm]] mV"
    }
    note [join $shown ", "]
}

# Static noise sources in series with both gates flip a stored 1 at the lower
# lobe's side and a stored 0 at the upper lobe's. The wide access device on Q
# makes the lobes unequal in read, so a swap is seen.
case crosscheck noise_sources_flip_at_lobes {
    set corner [ishlobe::sim::corner ff_hot]
    set shown {}
    set drawn [read_text cells/sram6t_cell.spice]
    foreach device {XAX0 XPD0} {
        if {![regexp -line "^$device .* w=(\\S+) " $drawn -> width($device)]} {
            error "cells/sram6t_cell.spice has no width for $device"
        }
    }
    foreach {label cell access pulldown} [list \
        drawn cells/sram6t_cell.spice $width(XAX0) $width(XPD0) \
        wide_q tests/cases/sram6t_cell_wide_q.spice 0.60 0.42] {
        ishlobe::sim::simulate snm/noise_$label/butterfly $corner [list $cell] benches/snm.sp
        set folder [ishlobe::sim::folder snm/noise_$label/butterfly]
        foreach {case wordline} {hold 0 read 1} {
            set lobes [ishlobe::snm::from_run $folder $case [dict get $corner vdd]]
            dict set corner params [dict create wordline $wordline access_q $access pulldown $pulldown]
            set output [ishlobe::sim::simulate snm/noise_$label/$case $corner \
                [list tests/cases/sram6t_cell_noise.spice] tests/cases/snm_noise.sp]
            dict unset corner params
            set flip_one [ishlobe::sim::figure $output flip_one]
            set flip_zero [ishlobe::sim::figure $output flip_zero]
            expect_near "$label $case stored 1" $flip_one [dict get $lobes lower] 1.0
            expect_near "$label $case stored 0" $flip_zero [dict get $lobes upper] 1.0
            lappend shown "$label $case [format %.2f $flip_zero]/[format %.2f $flip_one] mV"
        }
    }
    note [join $shown ", "]
}
