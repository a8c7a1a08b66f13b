# Sizing tool tests

package require ishlobe::size
package require ishlobe::area

namespace eval size_tests {
    variable rows {
        hold_snm {figure snm.hold_snm min 450 unit mV}
        read_snm {figure snm.read_snm min 150 unit mV}
        write_margin {figure write.write_margin min 250 unit mV}
        cell_area {figure sram6t_cell.area_um2 max 8.0 unit um2}
    }
    variable corners {tt ff_hot}
}

# Make a candidate with the same figures at every corner, but read SNM given per corner
proc size_tests::candidate {id area read {hold 600} {write 500}} {
    set figures [dict create]
    dict for {corner value} $read {
        dict set figures $corner [dict create hold_snm [list value $hold] read_snm [list value $value] \
            write_margin [list value $write]]
    }
    return [dict create id $id widths [list wpd $id] area $area figures $figures]
}

# Run the sizing command and return its exit status and output
proc size_tests::size {args} {
    return [run_command tclsh bin/ishlobe size {*}$args]
}

case size rows_by_name {
    set table [ishlobe::size::table signoff/sram6t.limits.toml {hold_snm read_snm write_margin cell_area}]
    if {[dict get $table rows read_snm min] != 150} {
        error "read_snm has min [dict get $table rows read_snm min], expected 150"
    }
    set others [dict get $table others]
    foreach name {pattern_errors read_snm_mc hold_snm_mc drv} {
        if {![dict exists $others $name] || [dict get $others $name] eq ""} {
            error "$name is not listed with a reason"
        }
    }
    if {![string match "*signoff judges it alone*" [dict get $others pattern_errors]]} {
        error "pattern_errors reason: [dict get $others pattern_errors]"
    }
    if {[llength [dict keys [dict get $table corners]]] != 7} {
        error "[dict size [dict get $table corners]] corners, expected 7"
    }
}

case size missing_row_fails {
    expect_error {ishlobe::size::table tests/cases/no_hold_row.limits.toml {hold_snm read_snm}} \
        "SIZE_LIMITS: * has no row hold_snm"
}

case size garbled_limits_fails {
    lassign [size_tests::size --quick --limits tests/cases/garbled.limits.toml --out build/tests/size/garbled] status output
    if {$status == 0 || ![string match "*SIZE_LIMITS: cannot read tests/cases/garbled.limits.toml*" $output]} {
        error "exit $status: [first_line $output]"
    }
}

case size limits_inside_and_past {
    set rows $size_tests::rows
    foreach {name kind figure met} {
        hold_snm value 450.001 1
        hold_snm value 449.999 0
        read_snm value 150.0 1
        read_snm value 149.999 0
        cell_area value 7.999 1
        cell_area value 8.001 0
        read_snm error {SNM_CROSSINGS 5} 0
    } {
        set verdict [lindex [ishlobe::size::judge [dict get $rows $name] $kind $figure] 0]
        if {$verdict != $met} {
            error "$name $figure judged [expr {$verdict ? "met" : "missed"}]"
        }
    }

    # Area filter just inside and just past the limit
    set block [ishlobe::size::block sram6t]
    set area [dict get [ishlobe::area::sram6t 0.42 0.42 0.42] area]
    foreach {limit count} [list [expr {$area + 1e-6}] 1 [expr {$area - 1e-6}] 0] {
        set kept [lindex [ishlobe::size::grid $block 1 $limit] 1]
        if {[llength $kept] != $count} {
            error "[llength $kept] candidates inside $limit um2, expected $count"
        }
    }
}

case size worst_both_orders {
    set rows $size_tests::rows
    foreach values {{tt {value 300} ff_hot {value 200}} {ff_hot {value 200} tt {value 300}}} {
        set worst [ishlobe::size::worst [dict get $rows read_snm] $values]
        if {$worst ne {ff_hot value 200}} {
            error "least of $values is $worst"
        }
        set worst [ishlobe::size::worst {max 8} $values]
        if {$worst ne {tt value 300}} {
            error "greatest of $values is $worst"
        }
    }
    foreach values {{tt {value 100} ff_cold {error {SNM_CROSSINGS 5}}} {ff_cold {error {SNM_CROSSINGS 5}} tt {value 100}}} {
        set worst [ishlobe::size::worst [dict get $rows read_snm] $values]
        if {$worst ne {ff_cold error {SNM_CROSSINGS 5}}} {
            error "worst of $values is $worst"
        }
    }
}

case size tie_on_area_both_orders {
    set rows $size_tests::rows
    set corners $size_tests::corners
    set narrow [size_tests::candidate 1 7.5 {tt 300 ff_hot 180}]
    set wide [size_tests::candidate 2 7.5 {tt 300 ff_hot 240}]
    set larger [size_tests::candidate 3 7.6 {tt 400 ff_hot 390}]
    foreach order [list [list $narrow $wide $larger] [list $larger $wide $narrow]] {
        set chosen [ishlobe::size::choose $rows $corners $order]
        if {$chosen eq "" || [dict get $chosen id] != 2} {
            error "chose [expr {$chosen eq "" ? "none" : [dict get $chosen id]}], expected 2"
        }
    }

    # Smaller cell wins over margin, and a missed corner rules a cell out
    set small [size_tests::candidate 4 7.4 {tt 300 ff_hot 151}]
    set failing [size_tests::candidate 5 7.3 {tt 300 ff_hot 149}]
    foreach order [list [list $wide $small $failing] [list $failing $small $wide]] {
        set chosen [ishlobe::size::choose $rows $corners $order]
        if {[dict get $chosen id] != 4} {
            error "chose [dict get $chosen id], expected 4"
        }
    }
}

case size incomplete_candidate_not_chosen {
    set rows $size_tests::rows
    set partial [size_tests::candidate 1 7.3 {ff_hot 250}]
    set whole [size_tests::candidate 2 7.6 {tt 300 ff_hot 240}]
    set chosen [ishlobe::size::choose $rows $size_tests::corners [list $partial $whole]]
    if {[dict get $chosen id] != 2} {
        error "chose candidate [dict get $chosen id], which lacks a corner"
    }
    if {[ishlobe::size::choose $rows $size_tests::corners [list $partial]] ne ""} {
        error "a candidate without every corner is chosen"
    }
}

case size screening_allows_one_write_step {
    set rows $size_tests::rows
    set corners {ff_hot}
    set near [size_tests::candidate 1 7.5 {ff_hot 300} 600 245.5]
    set far [size_tests::candidate 2 7.5 {ff_hot 300} 600 244.5]
    set low [size_tests::candidate 3 7.5 {ff_hot 149.9} 600 500]
    foreach order [list [list $near $far $low] [list $low $far $near]] {
        lassign [ishlobe::size::screened $rows $corners $order {write_margin 5.0}] kept dropped
        if {[lmap candidate $kept {dict get $candidate id}] ne {1}} {
            error "kept [lmap candidate $kept {dict get $candidate id}], expected 1"
        }
        if {[lsort [dict keys $dropped]] ne {2 3}} {
            error "dropped [dict keys $dropped], expected 2 and 3"
        }
    }
}

case size parse_batch_log {
    set output "sizing candidate 0\nwrite_margin = 512.5\nsizing candidate 1\nError: measure  trip_q  find(AT) : out of interval\n\
        meas dc trip_q find v(bl_a) when v(xa.q)=v(xa.qb) failed!\nsizing batch end\n"
    set figures [ishlobe::size::parse $output 2 write_margin]
    if {[dict get [lindex $figures 0] write_margin] ne {value 512.5}} {
        error "candidate 0: [lindex $figures 0]"
    }
    if {[dict get [lindex $figures 1] write_margin] ne {error WRITE_NO_TRIP}} {
        error "candidate 1: [lindex $figures 1]"
    }
}

case size batch_short_fails {
    set output "sizing candidate 0\nwrite_margin = 512.5\nsizing candidate 1\nwrite_margin = 498.0\nsizing batch end\n"
    expect_error {ishlobe::size::parse $output 3 write_margin} "SIZE_BATCH: *figures of 2 candidates out of 3*"
    set cut "sizing candidate 0\nwrite_margin = 512.5\n"
    expect_error {ishlobe::size::parse $cut 1 write_margin} "SIZE_BATCH: *no end of batch*"
}

case size missing_figure_fails {
    set output "sizing candidate 0\nwrite_margin = 512.5\nsizing candidate 1\ntrip_q = 0.5\nsizing batch end\n"
    expect_error {ishlobe::size::parse $output 2 write_margin} "SIZE_FIGURE: candidate 1 printed no write_margin*"
    set garbled "sizing candidate 0\nwrite_margin = 5x2\nsizing batch end\n"
    expect_error {ishlobe::size::parse $garbled 1 write_margin} "SIZE_BATCH: *'5x2', not a number"
}

case size recipes_that_clash_fail {
    expect_error {ishlobe::size::merge {low tests/cases/recipe_low_wordline.sp high tests/cases/recipe_high_wordline.sp}} \
        "SIZE_RECIPE: recipes low and high both define vwl, differently"
    set merged [lindex [ishlobe::size::merge {snm benches/snm.sp write benches/write.sp}] 0]
    if {[llength [lsearch -all -regexp $merged {^VDD\s}]] != 1} {
        error "the shared supply is not merged into one line"
    }
}

case size template_matches_schematic {
    set block [ishlobe::size::block sram6t]
    set drawn [ishlobe::size::drawn $block]
    set map {}
    dict for {name value} $drawn {
        lappend map "{$name}" $value
    }
    set template [string map $map [dict get $block template]]
    set schematic [read_text [dict get $block schematic]]
    set wanted [lsearch -all -inline -regexp [split $template \n] {^[X.]}]
    set found [lsearch -all -inline -regexp [split $schematic \n] {^[X.]}]
    set wanted [lmap line $wanted {regsub {w=0\.420} $line w=0.42}]
    if {$wanted ne $found} {
        error "template at the drawn widths differs from [dict get $block schematic]"
    }
}

case size area_model_matches_signoff {
    set fixture [split [read_text tests/fixtures/signoff_cell_area.txt] \n]
    set recorded [lindex [lsearch -inline -regexp $fixture {^layout_sha256 }] 1]
    set current [lindex [exec sha256sum layout/sram6t_cell.mag] 0]
    if {$recorded ne $current} {
        error "layout/sram6t_cell.mag changed since its area was recorded, rerun signoff and update the fixture"
    }
    set measured [lindex [split [lsearch -inline -regexp $fixture {^cell_area,}] ,] 2]
    set drawn [ishlobe::size::drawn [ishlobe::size::block sram6t]]
    set model [dict get [ishlobe::area::sram6t {*}[dict values $drawn]] area]
    note "model [format %.4f $model] um2, signoff $measured um2"
    if {abs($model - $measured) > 0.01 * $measured} {
        error "area model [format %.4f $model] um2 is more than 1% off signoff's $measured um2"
    }
}

case size area_rejects_bad_widths {
    expect_error {ishlobe::area::sram6t 0.41 0.42 0.42} "pull-down width '0.41' is not a number of at least 0.42 um"
    expect_error {ishlobe::area::sram6t 0.42 0.4225 0.42} "pull-up width 0.4225 um is off the 0.005 um grid"
    expect_error {ishlobe::area::sram6t 0.42 0.42 wide} "access width 'wide' is not*"
}

case size sweep_agrees_with_signoff {
    set block [ishlobe::size::block sram6t]
    set corner [ishlobe::sim::corner ff_hot]
    dict set corner name ff_hot
    set drawn [ishlobe::size::drawn $block]
    set wide [dict create id 1 widths {wpd 0.700 wpu 0.560 wax 0.600}]
    set cell [dict create id 2 widths $drawn]

    # Put a wider cell first, so that a reset that keeps its widths shows
    set ishlobe::sim::runs build/tests/size
    set figures [lindex [ishlobe::size::batch $block $corner [list $wide $cell] 0.001 agree write_margin] 1]
    set shown {}
    foreach {bench names} {snm {hold_snm read_snm} write write_margin} {
        lassign [run_command signoff sim signoff/sram6t.toml $bench --schematic --corner ff_hot] status output
        set path build/signoff/sram6t.sim.$bench/spec/values.csv
        if {$status != 0 || ![file isfile $path]} {
            error "signoff sim $bench failed: [first_line $output]"
        }
        set reference [ishlobe::size::extracted $path schematic]
        foreach name $names {
            set ours [lindex [dict get $figures $name] 1]
            set theirs [dict get $reference $name ff_hot]
            if {abs($ours - $theirs) > 1.0} {
                error "$name: sweep [format %.2f $ours] mV, signoff sim [format %.2f $theirs] mV"
            }
            lappend shown "$name [format %.2f $ours]/[format %.2f $theirs]"
        }
    }
    note [join $shown {, }]
}

case size quick_grid_same_choice_twice {
    set chosen {}
    foreach run {first second} {
        lassign [size_tests::size --quick --out build/tests/size/quick_$run] status output
        if {$status != 0} {
            error "$run run exit $status: [first_line [lindex [split $output \n] end]]"
        }
        lappend chosen [regsub {, see .*} [lsearch -inline [split $output \n] "size: Cell A is *"] ""]
    }
    if {[lindex $chosen 0] ne [lindex $chosen 1] || [lindex $chosen 0] eq ""} {
        error "the runs chose '[lindex $chosen 0]' and '[lindex $chosen 1]'"
    }
    set tables [lmap run {first second} {read_text build/tests/size/quick_$run/candidates.csv}]
    if {[lindex $tables 0] ne [lindex $tables 1]} {
        error "the two runs' candidates.csv differ"
    }
    note [string range [lindex $chosen 0] 6 end]
}

case size unmeetable_table_reports_no_cell {
    lassign [size_tests::size --quick --limits tests/cases/unmeetable.limits.toml --out build/tests/size/unmeetable] status output
    if {$status == 0} {
        error "exit 0 with no cell"
    }
    if {![string match "*no cell meets every row*" $output]} {
        error "no 'no cell' line: [first_line [lindex [split $output \n] end]]"
    }
    if {![string match "*there is no Cell A*" [read_text build/tests/size/unmeetable/report.md]]} {
        error "the report names a Cell A"
    }
}

case size failed_run_fails {
    lassign [size_tests::size --quick --block tests/cases/broken_block.tcl --out build/tests/size/broken] status output
    if {$status == 0 || ![string match "*SIZE_RUN: batch reference/*" $output]} {
        error "exit $status: [first_line [lindex [split $output \n] end]]"
    }
}
