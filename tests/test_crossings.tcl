# Corner crossing tests

package require ishlobe::sim

proc crossing_list {config} {
    exec tclsh tools/crossings.tcl write --list --config $config 2>@1
}

case crossings list_from_spec {
    set lines [split [string trim [crossing_list signoff/sram6t.toml]] \n]
    if {[llength $lines] != 12} {
        error "[llength $lines] crossings, expected 12"
    }
    foreach line $lines {
        lassign $line name process supply temperature
        if {($process eq "ss" && $supply == 1.62) || ($process eq "ff" && $supply == 1.98)} {
            error "$name is a corner of the specification"
        }
    }
    foreach expected {ss_cold_1v98 ff_hot_1v62 sf_cold_1v62 fs_hot_1v98} {
        if {[lsearch -glob $lines "$expected *"] < 0} {
            error "$expected is missing"
        }
    }
}

case crossings missing_limits_fails {
    expect_error {crossing_list tests/cases/nothing.toml} "*no limits file tests/cases/nothing.limits.toml*"
}

case crossings garbled_limits_fails {
    expect_error {crossing_list tests/cases/garbled.toml} "*cannot read tests/cases/garbled.limits.toml*"
}

case crossings corner_without_supply_fails {
    expect_error {crossing_list tests/cases/novdd.toml} "*a corner of tests/cases/novdd.limits.toml has no vdd*"
}

case crossings no_corners_fails {
    expect_error {ishlobe::sim::crossings {}} "no corners to cross"
}

package require ishlobe::crossings

namespace eval crossing_tests {
    variable limits signoff/sram6t.limits.toml
    variable stub tests/cases/crossings_stub.sh
    variable vdd 1.8
}

# Write what signoff sim prints when the snm post step fails on the read butterfly
proc crossing_tests::failed_post {runs} {
    set reason "the post of bench snm exited with 1: snm-post: read: SNM_CROSSINGS 5: the curves cross 5 times, not three times; see $runs/snm/hand/post.log"
    return [join [list "snm hand: $reason" \
        "row hold_snm, not measured: 1 of 1 runs gave no value: at hand, $reason" \
        "row read_snm, not measured: 1 of 1 runs gave no value: at hand, $reason" \
        "Not a sign-off. Extracted netlists; runs in $runs"] \n]
}

# Judge a hand run of the snm bench against the locked rows
proc crossing_tests::judge {output status {bench snm}} {
    variable limits
    variable vdd
    return [ishlobe::crossings::judge $bench hand $vdd $output $status [ishlobe::crossings::specs $limits]]
}

# Check one row's verdict and figure, where the figure may be a glob pattern
proc crossing_tests::expect_row {result name verdict figure} {
    if {![dict exists $result rows $name]} {
        error "no row $name in the verdict"
    }
    set row [dict get $result rows $name]
    if {[dict get $row verdict] ne $verdict || ![string match $figure [dict get $row figure]]} {
        error "row $name is '[dict get $row figure] [dict get $row verdict]', expected '$figure $verdict'"
    }
}

proc crossing_tests::expect_misses {result count} {
    if {[dict get $result misses] != $count} {
        error "[dict get $result misses] misses, expected $count ([join [dict get $result problems] {; }])"
    }
}

# make target

case crossings make_runs_every_bench {
    set problems {}
    foreach miss {write snm drv none} {
        lassign [run_command env CROSSINGS_MISS=$miss make -s -o setup crossings \
            "CROSSINGS=sh $crossing_tests::stub"] status output
        set ran [regexp -all -inline -line {^crossings stub: .+$} $output]
        if {$ran ne {{crossings stub: write --samples 0} {crossings stub: snm --samples 0} {crossings stub: drv --samples 40}}} {
            lappend problems "with $miss missing, ran '[join $ran {, }]'"
        }
        if {($miss eq "none") != ($status == 0)} {
            lappend problems "with $miss missing, make exited with status $status"
        }
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
}

# recovery from the curves

case crossings failed_post_keeps_hold {
    set result [crossing_tests::judge [crossing_tests::failed_post tests/cases/crossings_run] 1]
    crossing_tests::expect_row $result hold_snm met 600.000
    crossing_tests::expect_row $result read_snm missed "SNM_CROSSINGS 5"
    crossing_tests::expect_misses $result 1
    note "hold [dict get $result rows hold_snm figure] mV, read [dict get $result rows read_snm figure]"
}

case crossings missing_run_folder_fails {
    set result [crossing_tests::judge [crossing_tests::failed_post tests/cases/nowhere] 1]
    crossing_tests::expect_row $result hold_snm missed SNM_INPUT
    crossing_tests::expect_row $result read_snm missed SNM_INPUT
    crossing_tests::expect_misses $result 2
}

case crossings garbled_curve_fails {
    set result [crossing_tests::judge [crossing_tests::failed_post tests/cases/crossings_garbled] 1]
    crossing_tests::expect_row $result hold_snm missed SNM_INPUT
    crossing_tests::expect_row $result read_snm missed "SNM_CROSSINGS 5"
    crossing_tests::expect_misses $result 2
}

case crossings unnamed_run_folder_fails {
    set output [crossing_tests::failed_post tests/cases/crossings_run]
    set output [join [lrange [split $output \n] 0 end-1] \n]
    set result [crossing_tests::judge $output 1]
    crossing_tests::expect_row $result hold_snm missed error
    crossing_tests::expect_row $result read_snm missed error
    crossing_tests::expect_misses $result 2
}

case crossings write_not_measured_stays_missed {
    set output "row write_margin, not measured: 1 of 1 runs gave no value: at hand, ngspice failed\nNot a sign-off. Extracted netlists; runs in tests/cases/crossings_run"
    set result [crossing_tests::judge $output 1 write]
    crossing_tests::expect_row $result write_margin "not measured" ""
    crossing_tests::expect_misses $result 1
}

# rows that signoff printed

case crossings signoff_rows_both_orders {
    foreach {hold read missed} {
        {met: 590.296 mV (at least 450)} {missed: 140.200 mV (at least 150)} read_snm
        {missed: 449.900 mV (at least 450)} {met: 205.434 mV (at least 150)} hold_snm
    } {
        set output "row hold_snm, $hold at hand\nrow read_snm, $read at hand\nNot a sign-off. Extracted netlists; runs in tests/cases/crossings_run"
        set result [crossing_tests::judge $output 1]
        foreach row {hold_snm read_snm} {
            set verdict [expr {$row eq $missed ? "missed" : "met"}]
            crossing_tests::expect_row $result $row $verdict *
        }
        crossing_tests::expect_misses $result 1
    }
}

case crossings unparsed_row_misses {
    set output "row hold_snm, met: 590.296 mV (at least 450) at hand\nrow read_snm, judged: about 200 mV at hand"
    set result [crossing_tests::judge $output 0]
    crossing_tests::expect_row $result read_snm unparsed ""
    crossing_tests::expect_misses $result 1
}

case crossings row_left_out_misses {
    set result [crossing_tests::judge "row hold_snm, met: 590.296 mV (at least 450) at hand" 0]
    crossing_tests::expect_row $result read_snm "not printed" ""
    crossing_tests::expect_misses $result 1
}

case crossings failed_run_with_rows_met_fails {
    set output "row hold_snm, met: 590.296 mV (at least 450) at hand\nrow read_snm, met: 205.434 mV (at least 150) at hand"
    crossing_tests::expect_misses [crossing_tests::judge $output 1] 1
}

case crossings silent_run_fails {
    set result [crossing_tests::judge "" 0]
    if {![llength [dict get $result problems]]} {
        error "a run that printed nothing raised no problem"
    }
    crossing_tests::expect_row $result hold_snm "not printed" ""
}

# bounds

case crossings limit_edges {
    set specs [ishlobe::crossings::specs $crossing_tests::limits]
    set problems {}
    foreach {row value expected} {
        hold_snm 449.999 missed  hold_snm 450 met  hold_snm 450.001 met
        read_snm 149.999 missed  read_snm 150 met
        write_margin 249.999 missed  write_margin 250 met
        pattern_errors 0 met  pattern_errors 0.001 missed
    } {
        set verdict [lindex [ishlobe::crossings::verdict $value [dict get $specs $row]] 0]
        if {$verdict ne $expected} {
            lappend problems "$row at $value is $verdict"
        }
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
}

case crossings garbled_figure_fails {
    set specs [ishlobe::crossings::specs $crossing_tests::limits]
    expect_error {ishlobe::crossings::verdict 45O [dict get $specs hold_snm]} "figure '45O' is not a number"
    expect_error {ishlobe::crossings::specs tests/cases/garbled.limits.toml} "cannot read tests/cases/garbled.limits.toml*"
}

case crossings bad_sample_count_fails {
    foreach count {x -1 {}} {
        lassign [run_command tclsh tools/crossings.tcl drv --samples $count] status output
        if {$status != 2 || ![string match "usage:*" $output]} {
            error "--samples '$count' gave status $status: [first_line $output]"
        }
    }
}
