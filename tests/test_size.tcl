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

# Write each w= of a netlist line with three decimals
proc size_tests::numeric_widths {line} {
    set result ""
    foreach word [split $line " "] {
        if {[regexp {^w=([0-9.]+)$} $word -> width]} {
            set word w=[format %.3f $width]
        }
        lappend result $word
    }
    return [join $result " "]
}

# The template draws its devices in the schematic's order, so a seed draws the same mismatch in both
case size template_matches_schematic {
    foreach name {sram6t sram8t} {
        set block [ishlobe::size::block $name]
        set drawn [ishlobe::size::drawn $block]
        set map {}
        dict for {parameter value} $drawn {
            lappend map "{$parameter}" $value
        }
        set template [string map $map [dict get $block template]]
        set schematic [read_text [dict get $block schematic]]
        set wanted [lsearch -all -inline -regexp [split $template \n] {^[X.]}]
        set found [lsearch -all -inline -regexp [split $schematic \n] {^[X.]}]
        set wanted [lmap line $wanted {size_tests::numeric_widths $line}]
        set found [lmap line $found {size_tests::numeric_widths $line}]
        if {$wanted ne $found} {
            error "the $name template at the drawn widths differs from [dict get $block schematic]"
        }
    }
}

# Read a recorded area, checking that the layout is the one it was measured on
proc size_tests::recorded_area {fixture layout} {
    set lines [split [read_text $fixture] \n]
    set recorded [lindex [lsearch -inline -regexp $lines {^layout_sha256 }] 1]
    set current [lindex [exec sha256sum $layout] 0]
    if {$recorded ne $current} {
        error "$layout changed since its area was recorded, rerun signoff and update $fixture"
    }
    set measured [lindex [split [lsearch -inline -regexp $lines {^cell_area,}] ,] 2]
    if {![string is double -strict $measured]} {
        error "$fixture has no cell_area figure"
    }
    return $measured
}

# Hold an area model within 1% of signoff's area of a drawn leaf
proc size_tests::calibrated {model measured} {
    note "model [format %.4f $model] um2, signoff $measured um2"
    if {abs($model - $measured) > 0.01 * $measured} {
        error "area model [format %.4f $model] um2 is more than 1% off signoff's $measured um2"
    }
}

# Hold the area model of a block at its drawn widths against its recorded leaf
proc size_tests::block_calibrated {name fixture} {
    set block [ishlobe::size::block $name]
    set measured [recorded_area $fixture [dict get $block layout]]
    set drawn [ishlobe::size::drawn $block]
    calibrated [dict get [[dict get $block area] {*}[dict values $drawn]] area] $measured
}

# The 1% bound on either side of a recorded area
case size area_calibration_bounds {
    foreach factor {0.9901 1.0099} {
        size_tests::calibrated [expr {10.0 * $factor}] 10.0
    }
    foreach factor {0.9899 1.0101} {
        expect_error {size_tests::calibrated [expr {10.0 * $factor}] 10.0} "area model * is more than 1% off*"
    }
    expect_error {size_tests::recorded_area tests/fixtures/signoff_cell_area.txt layout/sram8t_cell.mag} \
        "layout/sram8t_cell.mag changed since its area was recorded*"

    # write a record of the right leaf whose figure is garbled
    set garbled build/tests/size/garbled_area.txt
    file mkdir [file dirname $garbled]
    set channel [open $garbled w]
    puts $channel "layout_sha256 [lindex [exec sha256sum layout/sram8t_cell.mag] 0]"
    puts $channel "cell_area,the bounding box of sram8t_cell,ten,um2,layout"
    close $channel
    expect_error {size_tests::recorded_area $garbled layout/sram8t_cell.mag} "* has no cell_area figure"
}

case size area_model_matches_signoff {
    size_tests::block_calibrated sram6t tests/fixtures/signoff_cell_area.txt
}

# The study leaf has two contacts on each pull-down source, which widens the Q-side n strip only
case size area_model_matches_two_contact_leaf {
    set measured [size_tests::recorded_area tests/fixtures/signoff_two_contacts_area.txt \
        layout/study/sram6t_cell_two_contacts.mag]
    size_tests::calibrated [dict get [ishlobe::area::sram6t 0.49 0.42 0.42 {n 2 p 1}] area] $measured
}

case size area_of_second_source_contacts {
    set one [dict get [ishlobe::area::sram6t 0.49 0.42 0.42] area]
    expect_near "one contact" [expr {$one * 1000}] 7534.125 0.001
    set n [dict get [ishlobe::area::sram6t 0.49 0.42 0.42 {n 2 p 1}] area]
    expect_near "two n contacts" [expr {$n * 1000}] [expr {4.645 * 1.665 * 1000}] 0.001
    set p [dict get [ishlobe::area::sram6t 0.49 0.42 0.42 {p 2 n 1}] area]
    expect_near "two p contacts" [expr {$p * 1000}] [expr {4.905 * 1.665 * 1000}] 0.001

    # a wide pull-down already holds two contacts
    set wide [dict get [ishlobe::area::sram6t 0.63 0.42 0.42] area]
    set both [dict get [ishlobe::area::sram6t 0.63 0.42 0.42 {n 2 p 1}] area]
    expect_near "two contacts on a 0.63 um pull-down" [expr {$both * 1000}] [expr {$wide * 1000}] 0.001
    if {$p <= 8.0 || $n >= 8.0} {
        error "two n contacts give $n um2 and two p contacts $p um2"
    }
    note "two n contacts [format %.4f $n] um2, two p contacts [format %.4f $p] um2"
}

case size area_rejects_bad_contacts {
    expect_error {ishlobe::area::sram6t 0.49 0.42 0.42 {n 3 p 1}} "source contacts 'n 3 p 1' must give n and p one or two each"
    expect_error {ishlobe::area::sram6t 0.49 0.42 0.42 {n 2 q 1}} "source contacts 'n 2 q 1' must*"
    expect_error {ishlobe::area::sram6t 0.49 0.42 0.42 {n}} "source contacts 'n' are not a dict of n and p"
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
        lassign [run_command signoff sim signoff/sram6t.toml $bench --schematic --corner ff_hot --samples 0] status output
        set path build/signoff/sram6t.sim.$bench/spec/values.csv
        if {$status != 0 || ![file isfile $path]} {
            error "signoff sim $bench failed: [first_line $output]"
        }
        set reference [ishlobe::size::extracted $path $size_tests::rows schematic]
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

# Compare a candidates.csv with the committed one, line by line and exactly
proc size_tests::same_candidates {path expected} {
    set tables {}
    foreach file [list $path $expected] {
        lappend tables [lsearch -all -inline -not -glob [split [string trim [read_text $file]] \n] #*]
    }
    lassign $tables fresh committed
    if {[llength $fresh] != [llength $committed]} {
        error "[llength $fresh] lines in $path, [llength $committed] in $expected"
    }
    foreach line $fresh other $committed {
        if {$line ne $other} {
            error "candidate [lindex [split $line ,] 0] differs from $expected"
        }
    }
}

# The quick grid's run, with fixed seeds, gives the committed candidates on
# any machine. tests/cases/quick_candidates.csv is a copy of an earlier run's
# table; a change to the sizing that moves it is committed with a new copy.
case size quick_grid_as_committed {
    lassign [size_tests::size --quick --out build/tests/size/quick_first] status output
    if {$status != 0} {
        error "exit $status: [first_line [lindex [split $output \n] end]]"
    }
    set chosen [lsearch -all -inline -regexp [split $output \n] {^size: (Cell . is|the cell to draw is) }]
    if {[llength $chosen] != 5} {
        error "the run named [llength $chosen] cells, not 5"
    }
    size_tests::same_candidates build/tests/size/quick_first/candidates.csv tests/cases/quick_candidates.csv

    # The quick grid holds the drawn widths, and on it Cell M is the drawn
    # 0.49/0.42/0.42 at ff_hot, 105.9 mV over seeds 1 to 200
    set report [read_text build/tests/size/quick_first/report.md]
    foreach pattern {
        "*| A | none | 0.420/0.420/0.420 | 7.2791 |*"
        "*| M | *| 0.490/0.420/0.420 | 7.5341 |*"
        "*| 2 | 0.490/0.420/0.420 | 7.5341 | ff_hot | 207.8 | 33.9 | 105.9 | 69.0 |*"
        "*| sf_cold_1v62 | sf | 1.62 | -40 | * | SNM_CROSSINGS 5 (missed) | * |*"
        "*The faults on Cell A (0.420/0.420/0.420):*"
        "*The cell to draw is candidate 2:*"
        "*It is the cell to draw (Cell M).*"
    } {
        if {![string match $pattern $report]} {
            error "the quick report lacks [string trim $pattern *]"
        }
    }
    note [join [lmap line $chosen {regsub {^size: } [regsub { \(.*} $line {}] {}}] {; }]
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

# Give a candidate samples of a row at a corner, one seed each from 1
proc size_tests::sampled {candidate corner values {row read_snm}} {
    set seed 0
    foreach value $values {
        if {[string is double -strict $value]} {
            dict set candidate mismatch $row $corner [incr seed] [list value $value]
        } else {
            dict set candidate mismatch $row $corner [incr seed] [list error $value]
        }
    }
    return $candidate
}

# Give a candidate the same figures at crossings as given, read SNM per crossing
proc size_tests::crossed {candidate read {write 500}} {
    dict for {crossing value} $read {
        set pair [expr {[string is double -strict $value] ? [list value $value] : [list error $value]}]
        dict set candidate figures $crossing [dict create hold_snm {value 600} read_snm $pair \
            write_margin [list value $write]]
    }
    return $candidate
}

# Give a candidate a fault's figures at each corner
proc size_tests::faulted {candidate name entries} {
    dict for {corner entry} $entries {
        dict set candidate faults $name $corner $entry
    }
    return $candidate
}

# Require the same closest candidate in both orders
proc size_tests::expect_closest {candidates measure expected} {
    foreach order [list $candidates [lreverse $candidates]] {
        set near [ishlobe::size::closest $order $measure]
        if {[dict get $near id] != $expected} {
            error "closest is [dict get $near id], expected $expected"
        }
    }
}

# Require the same choice from a list of candidates in both orders
proc size_tests::expect_choice {candidates condition expected {corners ""}} {
    if {$corners eq ""} {
        set corners $size_tests::corners
    }
    foreach order [list $candidates [lreverse $candidates]] {
        set chosen [ishlobe::size::smallest $size_tests::rows $corners $order $condition]
        set id [expr {$chosen eq "" ? "" : [dict get $chosen id]}]
        if {$id ne $expected} {
            error "chose '$id', expected '$expected'"
        }
    }
}

namespace eval size_tests {
    variable condition {row read_snm min 100 samples 5 unit mV}
    variable conditions [list $condition]
    variable crossings {sf_cold_1v62 fs_hot_1v98}
    variable faults {
        {access_widened XAX0 {2 * $wpd} read_snm}
        {pulldown_narrowed XPD0 0.42 read_snm}
    }
}

case size mean_minus_3_sigma_by_hand {
    # mean 120, sample sigma sqrt(1000 / 4) = 15.8114, mean - 3 sigma = 72.5658
    foreach values {{100 110 120 130 140} {140 130 120 110 100}} {
        set candidate [size_tests::sampled [size_tests::candidate 1 7.3 {ff_hot 300}] ff_hot $values]
        set spread [ishlobe::size::spread [dict get $candidate mismatch read_snm ff_hot] 5]
        expect_near mean [dict get $spread mean] 120.0 1e-9
        expect_near sigma [dict get $spread sigma] 15.8113883 1e-6
        expect_near "mean - 3 sigma" [dict get $spread low] 72.5658351 1e-6
        expect_near least [dict get $spread least] 100.0 1e-9
    }
}

case size cell_m_smallest_robust_both_orders {
    set rows $size_tests::rows
    set corners $size_tests::corners
    set conditions $size_tests::conditions

    # Just under 100 mV (99.99), just over (100.01), and well over on a larger cell
    set under [size_tests::sampled [size_tests::sampled [size_tests::candidate 1 7.3 {tt 300 ff_hot 200}] \
        ff_hot {111.20 121.20 121.20 121.20 131.20}] tt {200 200 200 200 200.1}]
    set over [size_tests::sampled [size_tests::sampled [size_tests::candidate 2 7.5 {tt 300 ff_hot 210}] \
        ff_hot {111.22 121.22 121.22 121.22 131.22}] tt {200 200 200 200 200.1}]
    set wide [size_tests::sampled [size_tests::sampled [size_tests::candidate 3 7.9 {tt 300 ff_hot 250}] \
        ff_hot {200 210 220 230 240}] tt {300 300 300 300 300.1}]
    foreach name {under over} {
        note "$name [format %.4f [dict get [ishlobe::size::spread [dict get [set $name] mismatch read_snm ff_hot] 5] low]] mV"
    }
    size_tests::expect_choice [list $under $over $wide] [list ishlobe::size::robust $conditions $corners all] 2

    # Scope all needs every corner, scope sampled only those sampled
    set lone [size_tests::sampled [size_tests::candidate 4 7.4 {tt 300 ff_hot 220}] ff_hot {200 210 220 230 240}]
    size_tests::expect_choice [list $lone $over] [list ishlobe::size::robust $conditions $corners all] 2
    size_tests::expect_choice [list $lone $over] [list ishlobe::size::robust $conditions $corners sampled] 4
}

case size sample_error_is_a_miss {
    set rows $size_tests::rows
    set corners {ff_hot}
    set condition $size_tests::condition
    set conditions $size_tests::conditions
    set failing [size_tests::sampled [size_tests::candidate 1 7.3 {ff_hot 300}] ff_hot {300 300 {SNM_CROSSINGS 5} 300 300.1}]
    set short [size_tests::sampled [size_tests::candidate 2 7.4 {ff_hot 300}] ff_hot {300 300 300 300.1}]
    set whole [size_tests::sampled [size_tests::candidate 3 7.5 {ff_hot 300}] ff_hot {150 160 170 180 190}]
    size_tests::expect_choice [list $failing $short $whole] [list ishlobe::size::robust $conditions $corners all] 3 $corners
    set verdict [ishlobe::size::mismatch_verdict $failing $condition $corners all]
    if {[dict get $verdict missed] ne {ff_hot {SNM_CROSSINGS 5 at seed 3}}} {
        error "missed [dict get $verdict missed]"
    }
    set verdict [ishlobe::size::mismatch_verdict $short $condition $corners all]
    if {![string match "seed 5 not simulated" [lindex [dict get $verdict missed] 1]]} {
        error "missed [dict get $verdict missed]"
    }
}

case size cell_x_crossing_error_is_a_miss {
    set rows $size_tests::rows
    set crossings $size_tests::crossings
    set five [size_tests::crossed [size_tests::candidate 1 7.3 {tt 300 ff_hot 200}] {sf_cold_1v62 {SNM_CROSSINGS 5} fs_hot_1v98 300}]
    set low [size_tests::crossed [size_tests::candidate 2 7.4 {tt 300 ff_hot 200}] {sf_cold_1v62 149.9 fs_hot_1v98 300}]
    set write [size_tests::crossed [size_tests::candidate 3 7.5 {tt 300 ff_hot 200}] {sf_cold_1v62 300 fs_hot_1v98 300} 249.9]
    set lacking [size_tests::crossed [size_tests::candidate 4 7.6 {tt 300 ff_hot 200}] {sf_cold_1v62 300}]
    set good [size_tests::crossed [size_tests::candidate 5 7.7 {tt 300 ff_hot 200}] {sf_cold_1v62 150 fs_hot_1v98 300} 250]
    set better [size_tests::crossed [size_tests::candidate 6 7.8 {tt 300 ff_hot 200}] {sf_cold_1v62 300 fs_hot_1v98 300}]
    size_tests::expect_choice [list $five $low $write $lacking $good $better] \
        [list ishlobe::size::crossed $rows $crossings] 5

    # The closest of those that miss counts the rows missed, then the area
    size_tests::expect_closest [list $five $lacking $low] [list ishlobe::size::crossing_distance $rows $crossings] 1
}

case size cell_t_needs_every_fault_caught {
    set rows $size_tests::rows
    set faults $size_tests::faults
    set skipped {none "not simulated: XPD0 is at 0.420 um already, and nothing narrower is modelled"}
    set base [size_tests::candidate 0 0 {tt 300 ff_hot 200}]

    # Access caught, pull-down not simulated
    set minimum [size_tests::faulted [size_tests::faulted [dict replace $base id 1 area 7.3] access_widened \
        {tt {value 162} ff_hot {value 56.5}}] pulldown_narrowed [list tt $skipped ff_hot $skipped]]
    # Pull-down just over the limit
    set near [size_tests::faulted [size_tests::faulted [dict replace $base id 2 area 7.4] access_widened \
        {tt {value 140} ff_hot {value 20}}] pulldown_narrowed {tt {value 300} ff_hot {value 150.0}}]
    # Pull-down ends in an ngspice error at the corner where it would be caught
    set crashed [size_tests::faulted [size_tests::faulted [dict replace $base id 3 area 7.5] access_widened \
        {tt {value 140} ff_hot {value 20}}] pulldown_narrowed {tt {value 300} ff_hot {error "ngspice: could not find a valid modelname"}}]
    # Both caught, just under the limit
    set caught [size_tests::faulted [size_tests::faulted [dict replace $base id 4 area 7.6] access_widened \
        {tt {value 140} ff_hot {value 20}}] pulldown_narrowed {tt {value 300} ff_hot {value 149.9}}]
    set larger [size_tests::faulted [size_tests::faulted [dict replace $base id 5 area 7.9] access_widened \
        {tt {value 100} ff_hot {value 10}}] pulldown_narrowed {tt {value 100} ff_hot {value 50}}]
    size_tests::expect_choice [list $minimum $near $crashed $caught $larger] \
        [list ishlobe::size::testable $rows $faults] 4
    foreach {candidate caught} [list $minimum 0 $crashed 0 $near 0 $caught 1] {
        set verdict [ishlobe::size::catch_verdict [dict get $rows read_snm] [dict get $candidate faults pulldown_narrowed]]
        if {[dict get $verdict caught] != $caught} {
            error "candidate [dict get $candidate id]: pull-down fault caught [dict get $verdict caught]"
        }
    }

    # Closest: fewest faults missed, then the nearest miss
    size_tests::expect_closest [list $minimum $crashed $near] [list ishlobe::size::fault_distance $rows $faults] 2
}

case size cell_to_draw_by_the_rule {
    set rows $size_tests::rows
    set corners {ff_hot}
    set condition $size_tests::condition
    set crossings $size_tests::crossings
    set robust {150 160 170 180 190}
    set fragile {60 70 80 90 100}
    set fine {sf_cold_1v62 300 fs_hot_1v98 300}
    set five {sf_cold_1v62 {SNM_CROSSINGS 5} fs_hot_1v98 300}
    proc made {id area samples crossings} {
        size_tests::crossed [size_tests::sampled [size_tests::candidate $id $area {ff_hot 200}] ff_hot $samples] $crossings
    }

    # Cell A, Cell M and a larger cell with both conditions
    set a [made 1 7.3 $fragile $five]
    set m [made 2 7.5 $robust $five]
    set x [made 3 7.7 $fragile $fine]
    set both [made 4 7.9 $robust $fine]
    foreach {table expected rule} [list \
        [list $a $m $x $both] 4 "*conditions of Cell M and Cell X" \
        [list $a $m $x] 2 "*so Cell X's is dropped" \
        [list $a $x] 1 "*so Cell A is drawn" \
        {} "" "no candidate meets every row"] {
        foreach order [list $table [lreverse $table]] {
            lassign [ishlobe::size::to_draw $rows $corners $crossings $order $size_tests::conditions all] chosen why
            set drew [expr {$chosen eq "" ? "" : [dict get $chosen id]}]
            if {$drew ne $expected} {
                error "drew '$drew', expected '$expected'"
            }
            if {![string match $rule $why]} {
                error "rule '$why'"
            }
        }
    }
}

case size fault_cases_as_planted {
    set block [ishlobe::size::block sram6t]
    foreach {widths expected} {
        {wpd 0.420 wpu 0.420 wax 0.420} {{access_widened XAX0 0.840 read_snm {}}
            {pulldown_narrowed XPD0 0.420 read_snm {not simulated: XPD0 is at 0.420 um already, and nothing narrower is modelled}}}
        {wpd 0.490 wpu 0.420 wax 0.455} {{access_widened XAX0 0.980 read_snm {}} {pulldown_narrowed XPD0 0.420 read_snm {}}}
    } {
        set cases [ishlobe::size::cases $block [dict create id 1 widths $widths]]
        if {$cases ne [lrange $expected 0 end]} {
            error "cases of $widths: $cases"
        }
    }

    # The faulted netlist changes one device
    set text [ishlobe::size::literal $block {wpd 0.490 wpu 0.420 wax 0.455} {{XPD0 0.420}}]
    foreach {device width} {XPD0 0.420 XPD1 0.490 XAX0 0.455 XPU0 0.420} {
        if {![regexp -line "^$device \[^\n\]* w=$width l=0.15$" $text]} {
            error "$device is not at $width um in the faulted netlist"
        }
    }
    expect_error {ishlobe::size::literal $block {wpd 0.490 wpu 0.420 wax 0.455} {{XNONE 0.42}}} \
        "SIZE_BLOCK: the template has no device XNONE*"
    expect_error {ishlobe::size::literal $block {wpd 0.490 wpu 0.420}} "SIZE_BLOCK: the template keeps {wax}*"
}

# Load made-up candidates into a study of a block, as the stages store them
#
# Each candidate gives figures, mismatch samples and fault cases of its own
# widths, which are stored under each group's widths as a study stores them.
proc size_tests::load {block table candidates options} {
    set run [dict create block $block table $table \
        settings [dict merge [dict get $table corners] [dict get $options crossings]] \
        crossings [dict keys [dict get $options crossings]] \
        found {} steps {} draws {} faults {} planted {} walked {} dropped {} screens {} times {} cells {} \
        simulated 0 batches 0 samples 0 cases 0 jobs 1 seconds 0.0 cpu "" most_area [dict get $options area] \
        combinations [llength $candidates] drawn [dict get $options drawn] \
        options [dict create quick 0 jobs 1 out [dict get $options out]] limits [dict get $block limits]]
    set rows [dict get $table rows]
    set bare {}
    foreach candidate $candidates {
        if {[dict exists $candidate figures]} {
            dict for {corner figures} [dict get $candidate figures] {
                dict for {figure pair} $figures {
                    set bench ""
                    dict for {name row} $rows {
                        if {[ishlobe::size::measure $row] eq $figure} {
                            set bench [ishlobe::size::owner $row]
                        }
                    }
                    set key [ishlobe::size::projection $candidate [ishlobe::size::group_of_bench $block $bench]]
                    dict set run found $key $corner $figure $pair
                }
            }
        }
        if {[dict exists $candidate mismatch]} {
            dict for {name corners} [dict get $candidate mismatch] {
                set row [dict get $rows $name]
                set key [ishlobe::size::projection $candidate \
                    [ishlobe::size::group_of_bench $block [ishlobe::size::owner $row]]]
                dict set run draws [ishlobe::size::measure $row] $key $corners
                dict set run walked [dict get $candidate id] $name [lindex [dict keys $corners] 0]
            }
        }
        if {[dict exists $candidate faults]} {
            dict set run planted [dict get $candidate id] 1
            foreach fault [dict get $block faults] {
                set name [lindex $fault 0]
                if {[dict exists $candidate faults $name]} {
                    dict set run faults [ishlobe::size::fault_key $block $rows $fault $candidate] $name \
                        [dict get $candidate faults $name]
                }
            }
        }
        lappend bare [dict remove $candidate figures mismatch faults]
    }
    dict set run candidates $bare
    set ::ishlobe::size::run $run
}

# Set up a study from made-up candidates, choose its cells and write its report
proc size_tests::study {candidates folder} {
    set block [ishlobe::size::block sram6t]
    dict set block mismatch $size_tests::conditions
    set corners [dict create \
        tt {name tt process tt vdd 1.8 temp 27} \
        ff_hot {name ff_hot process ff vdd 1.98 temp 125}]
    set crossings [dict create \
        sf_cold_1v62 {name sf_cold_1v62 process sf vdd 1.62 temp -40} \
        fs_hot_1v98 {name fs_hot_1v98 process fs vdd 1.98 temp 125}]
    size_tests::load $block [dict create corners $corners rows $size_tests::rows others {}] $candidates \
        [dict create crossings $crossings area 8.0 drawn {wpd 0.420 wpu 0.420 wax 0.420} out $folder]

    # Choose the cells as the study does
    set rows $size_tests::rows
    set names [dict keys $corners]
    set all [ishlobe::size::gathered]
    set conditions $size_tests::conditions
    dict set ::ishlobe::size::run cells A [ishlobe::size::choose $rows $names $all]
    dict set ::ishlobe::size::run cells M [ishlobe::size::smallest $rows $names $all \
        [list ishlobe::size::robust $conditions $names all]]
    dict set ::ishlobe::size::run cells X [ishlobe::size::smallest $rows $names $all \
        [list ishlobe::size::crossed $rows [dict keys $crossings]]]
    dict set ::ishlobe::size::run cells T [ishlobe::size::smallest $rows $names $all \
        [list ishlobe::size::testable $rows $size_tests::faults]]
    lassign [ishlobe::size::to_draw $rows $names [dict keys $crossings] $all $conditions all] draw rule
    dict set ::ishlobe::size::run cells draw $draw
    dict set ::ishlobe::size::run rule $rule
    ishlobe::size::report $folder
    return [read_text [file join $folder report.md]]
}

case size report_names_no_cell_and_why {
    set skipped {none "not simulated: XPD0 is at 0.420 um already, and nothing narrower is modelled"}
    set access {tt {value 162} ff_hot {value 56.5}}
    set small [size_tests::candidate 1 7.3 {tt 300 ff_hot 200}]
    dict set small widths {wpd 0.420 wpu 0.420 wax 0.420}
    foreach corner {tt ff_hot} {
        set small [size_tests::sampled $small $corner {60 70 80 90 100}]
    }
    set small [size_tests::crossed $small {sf_cold_1v62 {SNM_CROSSINGS 5} fs_hot_1v98 300}]
    set small [size_tests::faulted [size_tests::faulted $small access_widened $access] pulldown_narrowed \
        [list tt $skipped ff_hot $skipped]]
    set large [size_tests::candidate 2 7.6 {tt 300 ff_hot 210}]
    dict set large widths {wpd 0.490 wpu 0.420 wax 0.420}
    foreach corner {tt ff_hot} {
        set large [size_tests::sampled $large $corner {80 90 100 110 120}]
    }
    set large [size_tests::crossed $large {sf_cold_1v62 149.9 fs_hot_1v98 300}]
    set large [size_tests::faulted [size_tests::faulted $large access_widened $access] pulldown_narrowed \
        {tt {value 300} ff_hot {value 150.0}}]

    set text [size_tests::study [list $large $small] build/tests/size/no_cell]
    foreach pattern {
        "*| M | *| none | | does not fit, see below |*"
        "*No candidate inside 8.0 um2 meets the Cell M condition. The closest is wpd 0.490, wpu 0.420, wax 0.420 (7.6000 um2), which misses it at tt (52.6 mV), ff_hot (52.6 mV).*"
        "*No candidate inside 8.0 um2 meets every row at every crossing. The closest is wpd 0.420, wpu 0.420, wax 0.420 (7.3000 um2), which misses read_snm at sf_cold_1v62 (SNM_CROSSINGS 5).*"
        "*No candidate inside 8.0 um2 catches every planted fault. The closest is wpd 0.490, wpu 0.420, wax 0.420 (7.6000 um2), on which pulldown_narrowed gives at least 150.0 mV at ff_hot.*"
        "*The cell to draw is candidate 1: wpd 0.420, wpu 0.420, wax 0.420 (7.3000 um2), because no candidate meets Cell M's condition, so Cell A is drawn.*"
        "*The drawn leaf (`cells/sram6t_cell.spice`) has wpd 0.420, wpu 0.420, wax 0.420.\nIt is the cell to draw (Cell A).*"
        "*| sf_cold_1v62 | read_snm | SNM_CROSSINGS 5 | none of the 2 inside 8.0 um2 |*"
        "*| 1 | 0.420/0.420/0.420 | 7.3000 | caught, 56.5 mV at ff_hot | no catch (not simulated: XPD0 is at 0.420 um already, and nothing narrower is modelled) |*"
    } {
        if {![string match $pattern $text]} {
            error "the report lacks [string trim $pattern *]"
        }
    }
}

# Read one figure of a signoff sim sample
proc size_tests::signoff_sample {folder corner seed figure} {
    return [ishlobe::sim::figure [read_text [file join $folder spec snm ${corner}_sample_$seed post.log]] $figure]
}

case size sample_alone_and_among_others {
    ishlobe::size::begin [dict create quick 1 jobs 2 block sram6t out build/tests/size/samples]
    set widths [ishlobe::size::drawn [ishlobe::size::block sram6t]]
    set drawn [dict create id 1 widths $widths area [dict get [ishlobe::area::sram6t {*}[dict values $widths]] area]]
    set other {id 2 widths {wpd 0.420 wpu 0.420 wax 0.455} area 7.4176}

    # Seed 1 alone, then seeds 1 and 2 after another candidate
    set key [ishlobe::size::projection $drawn {wpd wpu wax}]
    ishlobe::size::samples mismatch [list [list $drawn snm ff_hot 1 read_snm]] lenient
    set alone [dict get $ishlobe::size::run draws read_snm $key ff_hot 1]
    dict set ishlobe::size::run draws {}
    ishlobe::size::samples mismatch [list [list $other snm ff_hot 2 read_snm] [list $drawn snm ff_hot 2 read_snm]] lenient
    set among [dict get $ishlobe::size::run draws read_snm $key ff_hot 1]
    set second [dict get $ishlobe::size::run draws read_snm $key ff_hot 2]
    if {[lindex $alone 0] ne "value" || $alone ne $among} {
        error "seed 1 alone gives $alone, among others $among"
    }

    # The same seed in signoff's schematic run
    lassign [run_command signoff sim signoff/sram6t.toml snm --schematic --corner ff_hot --samples 2] status output
    if {$status != 0} {
        error "signoff sim failed: [first_line $output]"
    }
    set folder build/signoff/sram6t.sim.snm
    foreach {seed ours} [list 1 [lindex $among 1] 2 [lindex $second 1]] {
        set theirs [size_tests::signoff_sample $folder ff_hot $seed read_snm]
        expect_near "seed $seed" $ours $theirs 0.001
    }
    note [format "seed 1 %.3f mV alone and among others, seed 2 %.3f mV, as signoff sim" [lindex $among 1] [lindex $second 1]]
}

case size two_seeds_draw_apart {
    ishlobe::size::begin [dict create quick 1 jobs 2 block sram6t out build/tests/size/seeds]
    set minimum {id 1 widths {wpd 0.420 wpu 0.420 wax 0.420} area 7.2791}
    set key [dict get $minimum widths]
    ishlobe::size::samples mismatch [list [list $minimum snm ff_hot 2 read_snm]] lenient
    lassign [dict get $ishlobe::size::run draws read_snm $key ff_hot 1] - first
    lassign [dict get $ishlobe::size::run draws read_snm $key ff_hot 2] - second
    if {abs($first - $second) < 1.0} {
        error "seeds 1 and 2 give [format %.3f $first] and [format %.3f $second] mV"
    }
    note [format "%.3f and %.3f mV" $first $second]
}

case size failed_fault_deck_costs_its_case_only {
    ishlobe::size::begin [dict create quick 1 jobs 2 block tests/cases/failing_fault_block.tcl out build/tests/size/failing_fault]
    set minimum {id 1 widths {wpd 0.420 wpu 0.420 wax 0.420} area 7.2791}
    ishlobe::size::plant [list $minimum] {ff_hot}
    set faults [dict get $ishlobe::size::run faults [dict get $minimum widths]]
    lassign [dict get $faults pulldown_unmodelled ff_hot] kind message
    if {$kind ne "error" || ![string match "*could not find a valid modelname*" $message]} {
        error "the unmodelled pull-down gave $kind '$message'"
    }
    lassign [dict get $faults access_widened ff_hot] kind value
    if {$kind ne "value" || $value >= 150} {
        error "the widened access gave $kind $value after the failed case"
    }

    # The report table names the failed case as no catch
    set rows [dict get $ishlobe::size::run table rows]
    set candidate [dict merge $minimum [dict create faults $faults]]
    set text [ishlobe::size::fault_table $rows {ff_hot} [dict get $ishlobe::size::run block faults] $candidate]
    if {![string match "*pulldown_unmodelled (XPD0 at 0.36 um): no catch (run failed: *could not find a valid modelname*).*" $text]
            || ![string match "*access_widened (XAX0 at 2 * wpd um): caught*" $text]} {
        error "fault table: $text"
    }
    if {[ishlobe::size::testable $rows [dict get $ishlobe::size::run block faults] $candidate]} {
        error "a candidate with a failed fault case counts as Cell T"
    }
    note [format "access_widened %.1f mV, pulldown_unmodelled: %s" $value [string range $message 0 60]]
}

case size cpu_counts_finished_children {
    # A child that burns 0.5 s of CPU must add that much, and not twice it
    set before [ishlobe::size::cpu]
    exec python3 -c "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.5: pass"
    set after [ishlobe::size::cpu]
    if {$before eq "" || $after eq ""} {
        error "no CPU time read from /proc/self/stat"
    }
    set spent [expr {$after - $before}]
    if {$spent < 0.49 || $spent > 0.8} {
        error "a child of 0.5 s CPU counted [format %.2f $spent] s"
    }
    note [format "%.2f s counted" $spent]
}
