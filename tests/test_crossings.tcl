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
