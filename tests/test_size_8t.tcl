# Sizing tool tests of the 8T block: groups of widths, rows over samples and the sizing bar

package require ishlobe::size
package require ishlobe::area

namespace eval size8t_tests {
    variable corners {tt ss_hot}
    variable core0 {wpd 0.420 wpu 0.420 wax 0.420}
    variable core1 {wpd 0.455 wpu 0.420 wax 0.420}
}

# Load the 8T block and its table at two corners
proc size8t_tests::table {} {
    variable corners
    set block [ishlobe::size::block sram8t]
    set table [ishlobe::size::table [dict get $block limits] [dict get $block rows] [dict get $block bars]]
    dict set table corners [dict filter [dict get $table corners] key {*}$corners]
    return [list $block $table]
}

# Make 40 samples whose mean minus 3 sigma is low, in alternate seeds a step either side of the mean
proc size8t_tests::samples {low {step 1.0}} {
    set sigma [expr {$step * sqrt(40.0 / 39.0)}]
    set mean [expr {$low + 3.0 * $sigma}]
    set result [dict create]
    for {set seed 1} {$seed <= 40} {incr seed} {
        dict set result $seed [list value [expr {$mean + ($seed % 2 ? $step : -$step)}]]
    }
    return $result
}

# Make one candidate from a core, a read width, an area, the core's write margin and the read current's statistic
proc size8t_tests::candidate {id core read area write current {leakage {}}} {
    variable corners
    set candidate [dict create id $id widths [dict merge $core [list wrd $read]] area $area]
    if {$leakage eq ""} {
        set leakage [samples 0.1 0.01]
    }
    foreach corner $corners {
        dict set candidate figures $corner [dict create hold_snm {value 600} read_snm {value 600} \
            write_margin [list value $write]]
        dict set candidate samples read_current $corner [samples $current]
        dict set candidate samples read_leakage $corner $leakage
    }
    return $candidate
}

# Load made-up candidates of the 8T block, or of a variant of it, into a study, and gather them
proc size8t_tests::gather {candidates {block ""} {drawn {}}} {
    lassign [table] loaded table
    if {$block eq ""} {
        set block $loaded
    }
    set options [dict create crossings {} area 10.5 drawn $drawn out build/tests/size/groups]
    size_tests::load $block $table [lmap candidate $candidates {dict remove $candidate samples}] $options
    foreach candidate $candidates {
        if {![dict exists $candidate samples]} {
            continue
        }
        dict for {figure corners} [dict get $candidate samples] {
            set key [ishlobe::size::projection $candidate {wrd}]
            dict set ::ishlobe::size::run draws $figure $key $corners
        }
    }
    return [ishlobe::size::gathered]
}

# Name the rows that a gathered candidate misses
proc size8t_tests::missed {candidate} {
    variable corners
    lassign [table] block table
    set summary [ishlobe::size::summary [dict get $table rows] $corners $candidate]
    set result {}
    dict for {name entry} [dict get $summary rows] {
        if {![dict get $entry met]} {
            lappend result $name
        }
    }
    return $result
}

case size groups_combine_both_orders {
    set corners $size8t_tests::corners
    set core0 $size8t_tests::core0
    set core1 $size8t_tests::core1

    # core1 misses write margin, and the 0.56 um read port misses the sizing bar.
    # Candidate 3 brings no figures of its own: its core's come from candidate
    # 1, and its read port's from candidate 2.
    set figures {}
    foreach {id core read area} [list 1 $core0 0.560 10.0 2 $core1 0.595 10.1 3 $core0 0.595 10.2 4 $core1 0.560 10.3] {
        set write [expr {$core eq $core0 ? 500 : 249.9}]
        set current [expr {$read eq "0.560" ? 68.24 : 68.26}]
        set candidate [size8t_tests::candidate $id $core $read $area $write $current]
        if {$id == 3} {
            set candidate [dict remove $candidate figures samples]
        }
        lappend figures $candidate
    }
    lassign [size8t_tests::table] block table
    set rows [dict get $table rows]
    foreach order [list $figures [lreverse $figures]] {
        set gathered [size8t_tests::gather $order]
        set chosen [ishlobe::size::choose $rows $corners $gathered]
        if {$chosen eq "" || [dict get $chosen id] != 3} {
            error "chose [expr {$chosen eq "" ? "none" : [dict get $chosen id]}], expected 3"
        }
        foreach candidate $gathered {
            set expected [dict get {1 read_current 2 write_margin 3 {} 4 {write_margin read_current}} [dict get $candidate id]]
            if {[size8t_tests::missed $candidate] ne $expected} {
                error "candidate [dict get $candidate id] misses '[size8t_tests::missed $candidate]', expected '$expected'"
            }
        }
    }

    # Candidate 3 holds the write margin of its core and the read current of its read port
    set third [lsearch -inline -index 1 [lmap candidate $gathered {list $candidate [dict get $candidate id]}] 3]
    set third [lindex $third 0]
    if {[dict get $third figures ss_hot write_margin] ne {value 500}} {
        error "candidate 3 lacks the write margin of its core: [dict get $third figures ss_hot]"
    }
    expect_near "read current of candidate 3" [lindex [dict get $third figures ss_hot read_current] 1] 68.26 1e-9
    note "Cell A is the 0.420 core with the 0.595 um read port"
}

case size sizing_bar_either_side {
    lassign [size8t_tests::table] block table
    set row [dict get $table rows read_current]
    expect_near "bar" [dict get $row min] 68.25 1e-9
    expect_near "specification" [dict get [ishlobe::size::unbarred $row] min] 65.0 1e-9

    # Just under and just over the bar, as figures and through the statistic of 40 samples
    foreach {value met} {68.24 0 68.26 1} {
        if {[lindex [ishlobe::size::judge $row value $value] 0] != $met} {
            error "$value uA judged [expr {$met ? "missed" : "met"}] against 68.25 uA"
        }
        set figure [ishlobe::size::sampled_figure $row [size8t_tests::samples $value]]
        expect_near "statistic at $value" [lindex $figure 1] $value 1e-9
        if {[lindex [ishlobe::size::judge $row {*}$figure] 0] != $met} {
            error "the samples at $value uA judged [expr {$met ? "missed" : "met"}]"
        }
    }

    # A fault is caught under the specification's 65 uA, not under the bar, at either corner
    foreach entries {{tt {value 120} ss_hot {value 66.0}} {ss_hot {value 66.0} tt {value 120}}} {
        if {[dict get [ishlobe::size::catch_verdict $row $entries] caught]} {
            error "66 uA counts as a catch, though signoff passes it"
        }
    }
    foreach entries {{tt {value 120} ss_hot {value 64.9}} {ss_hot {value 64.9} tt {value 120}}} {
        set verdict [ishlobe::size::catch_verdict $row $entries]
        if {![dict get $verdict caught] || [lindex [dict get $verdict least] 0] ne "ss_hot"} {
            error "64.9 uA at ss_hot gives [dict get $verdict caught] at [dict get $verdict least]"
        }
    }

    # Every leakage sample must hold, so the greatest counts, wherever it lies
    set leakage [dict get $table rows read_leakage]
    foreach {value met} {3.999 1 4.001 0} {
        foreach seed {1 40} {
            set samples [size8t_tests::samples 0.1 0.01]
            dict set samples $seed [list value $value]
            set figure [ishlobe::size::sampled_figure $leakage $samples]
            if {[lindex $figure 1] != $value || [lindex [ishlobe::size::judge $leakage {*}$figure] 0] != $met} {
                error "leakage $value nA at seed $seed gives $figure"
            }
        }
    }
}

case size sample_missing_or_garbled_fails {
    lassign [size8t_tests::table] block table
    set row [dict get $table rows read_current]

    # A seed that is missing is an error of the row, so the candidate misses it
    set samples [size8t_tests::samples 90]
    dict unset samples 17
    set figure [ishlobe::size::sampled_figure $row $samples]
    if {$figure ne {error {seed 17 not simulated}}} {
        error "a missing seed gives $figure"
    }
    if {[lindex [ishlobe::size::judge $row {*}$figure] 0]} {
        error "a row with a missing seed is met"
    }

    # A sample log that is garbled, or lacks a figure, stops a stage that must have every sample
    size8t_tests::gather [list [size8t_tests::candidate 1 $size8t_tests::core0 0.595 10.2 500 80]]
    set task [dict create stage screen corner ss_hot seed 1 count 40 key {wrd 0.595} bench read mode strict \
        wanted {read_current read_leakage} shown {read_current {low uA} read_leakage {greatest nA}} post 0 \
        candidates [list {id 1 widths {wpd 0.420 wpu 0.420 wax 0.420 wrd 0.595}}] subject "wrd 0.595" \
        name garbled folder build/tests/size/garbled status 0]
    foreach {output pattern} {
        "sizing candidate 0\nread_current = 8o.2\nread_leakage = 0.01\nsizing batch end\n" "SIZE_BATCH: *'8o.2', not a number"
        "sizing candidate 0\nread_leakage = 0.01\nsizing batch end\n" "SIZE_FIGURE: candidate 0 printed no read_current*"
        "sizing candidate 0\nread_current = 80.2\nread_leakage = 0.01\n" "SIZE_BATCH: *no end of batch*"
    } {
        expect_error {ishlobe::size::sampled [dict replace $task output $output]} $pattern
    }

    # In the Cell M walk the same log is an error of that sample, never a value
    dict set task mode lenient
    dict set task wanted read_current
    ishlobe::size::sampled [dict replace $task output "sizing candidate 0\nread_leakage = 0.01\nsizing batch end\n"]
    lassign [dict get $::ishlobe::size::run draws read_current {wrd 0.595} ss_hot 1] kind value
    if {$kind ne "error"} {
        error "a sample with no read_current is stored as $kind $value"
    }
    note "lenient: $value"
}

case size recipe_device_not_in_template_fails {
    expect_error {ishlobe::size::block tests/cases/misnamed_device_block.tcl} \
        "SIZE_BLOCK: recipe read of tests/cases/misnamed_device_block.tcl names XRB, which the template lacks"
    set block [ishlobe::size::block sram8t]
    foreach {bench expected} {snm {wpd wpu wax} write {wpd wpu wax} read wrd} {
        if {[ishlobe::size::group $block $bench] ne $expected} {
            error "recipe $bench runs over [ishlobe::size::group $block $bench], expected $expected"
        }
    }
}

# A recipe's deck must not change with the widths outside its group
case size group_deck_ignores_other_widths {
    set block [ishlobe::size::block sram8t]
    set corner [ishlobe::sim::corner ss_hot signoff/sram8t.limits.toml]
    dict set corner name ss_hot
    set header [ishlobe::sim::header $corner 1 1]
    foreach {bench first second} {
        read {wpd 0.420 wpu 0.420 wax 0.420 wrd 0.595} {wpd 0.490 wpu 0.455 wax 0.455 wrd 0.595}
        snm {wpd 0.490 wpu 0.420 wax 0.420 wrd 0.420} {wpd 0.490 wpu 0.420 wax 0.420 wrd 0.630}
    } {
        set decks {}
        foreach widths [list $first $second] {
            set key [ishlobe::size::projection [dict create widths $widths] [ishlobe::size::group_of_bench $block $bench]]
            set candidate [ishlobe::size::representative $block $key 1]
            lappend decks [ishlobe::size::single [ishlobe::size::bench_block $block $bench] $corner $candidate 0.001 $header]
        }
        if {[lindex $decks 0] ne [lindex $decks 1]} {
            error "the $bench deck differs between $first and $second"
        }
    }
    if {![regexp -line {^XRD RN QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.420 l=0.15$} [lindex $decks 0]]} {
        error "the core deck does not hold the read port at its least width"
    }
}

case size conditions_of_one_group_share_a_deck {
    set block [ishlobe::size::block sram6t]
    dict set block mismatch {{row hold_snm min 450 samples 3 unit mV} {row read_snm min 100 samples 3 unit mV}}
    set corners [dict create ff_hot {name ff_hot process ff vdd 1.98 temp 125}]
    set candidate {id 1 widths {wpd 0.420 wpu 0.420 wax 0.420} area 7.2791}
    size_tests::load $block [dict create corners $corners rows $size_tests::rows others {}] [list $candidate] \
        [dict create crossings {} area 8.0 drawn {} out build/tests/size/share]
    set requests [list [list $candidate snm ff_hot 3 hold_snm] [list $candidate snm ff_hot 3 read_snm]]

    # Both rows come from each seed's one deck, whichever is asked first
    foreach order [list $requests [lreverse $requests]] {
        set tasks [ishlobe::size::draw_tasks mismatch $order lenient]
        if {[llength $tasks] != 3} {
            error "[llength $tasks] decks for 3 seeds"
        }
        foreach task $tasks {
            if {[lsort [dict get $task wanted]] ne {hold_snm read_snm}} {
                error "seed [dict get $task seed] gives [dict get $task wanted]"
            }
        }
    }

    # A seed that holds one figure already runs for the other alone, and one that holds both not at all
    set key [dict get $candidate widths]
    dict set ::ishlobe::size::run draws hold_snm $key ff_hot 1 {value 600}
    dict set ::ishlobe::size::run draws hold_snm $key ff_hot 2 {value 600}
    dict set ::ishlobe::size::run draws read_snm $key ff_hot 2 {value 200}
    set tasks [ishlobe::size::draw_tasks mismatch $requests lenient]
    set wanted [lmap task $tasks {list [dict get $task seed] [dict get $task wanted]}]
    if {[lsort -index 0 $wanted] ne {{1 read_snm} {3 {hold_snm read_snm}}}} {
        error "decks for $wanted"
    }
}

case size closest_to_cell_m_by_share_of_bound {
    set conditions {{row hold_snm min 450 samples 5 unit mV} {row read_current min 68.25 samples 5 unit uA}}
    set corners {ss_hot}
    proc sampled_at {id hold current} {
        set candidate [size_tests::candidate $id 10.2 {ss_hot 600}]
        set candidate [size_tests::sampled $candidate ss_hot [lrepeat 5 0] hold_snm]
        set candidate [size_tests::sampled $candidate ss_hot [lrepeat 5 0] read_current]
        foreach {row centre} [list hold_snm $hold read_current $current] {
            set values [list [expr {$centre - 1}] $centre $centre $centre [expr {$centre + 1}]]
            set candidate [size_tests::sampled $candidate ss_hot $values $row]
        }
        return $candidate
    }

    # Mean minus 3 sigma sits 2.12 below each centre: P misses hold SNM by 2%,
    # Q misses the read current by 12%, so P is the closer in spite of the larger gap in its unit
    set spread 2.1213203
    set near [sampled_at 1 [expr {441 + $spread}] [expr {75 + $spread}]]
    set far [sampled_at 2 [expr {470 + $spread}] [expr {60 + $spread}]]
    size_tests::expect_closest [list $near $far] [list ishlobe::size::mismatch_distance $conditions $corners all] 1

    # A miss is named in its row's unit
    set verdict [ishlobe::size::mismatch_verdict $far [lindex $conditions 1] $corners all]
    if {[dict get $verdict missed] ne {ss_hot {60.00 uA}}} {
        error "read current missed [dict get $verdict missed]"
    }
}

# The drawn 8T leaf, measured by signoff, against the model at its widths
case size area_model_8t_matches_signoff {
    size_tests::block_calibrated sram8t tests/fixtures/signoff_cell_area_sram8t.txt
}

case size area_model_8t_by_hand {
    # 6T all-minimum 4.385 x 1.66 um, plus 0.27 + 0.595 um across and 0.14 + 0.14 um down
    set area [ishlobe::area::sram8t 0.42 0.42 0.42 0.595]
    expect_near "width" [expr {1000 * [dict get $area width]}] 5250.0 1e-6
    expect_near "height" [expr {1000 * [dict get $area height]}] 1940.0 1e-6
    expect_near "area" [expr {1000 * [dict get $area area]}] 10185.0 1e-6
    foreach core {{0.42 0.42 0.42} {0.49 0.455 0.42}} {
        set six [ishlobe::area::sram6t {*}$core]
        set eight [ishlobe::area::sram8t {*}$core 0.63]
        expect_near "added across on $core" [expr {1000 * ([dict get $eight width] - [dict get $six width])}] 900.0 1e-6
        expect_near "added down on $core" [expr {1000 * ([dict get $eight height] - [dict get $six height])}] 280.0 1e-6
    }
    expect_error {ishlobe::area::sram8t 0.42 0.42 0.42 0.41} "read width '0.41' is not a number of at least 0.42 um"
    expect_error {ishlobe::area::sram8t 0.42 0.42 0.42 0.5975} "read width 0.5975 um is off the 0.005 um grid"

    # The area filter just inside and just past the drawn cell's area
    set block [ishlobe::size::block sram8t]
    set smallest [dict get [ishlobe::area::sram8t 0.42 0.42 0.42 0.56] area]
    foreach {limit count} [list [expr {$smallest + 1e-6}] 1 [expr {$smallest - 1e-6}] 0] {
        set kept [lindex [ishlobe::size::grid $block 1 $limit] 1]
        if {[llength $kept] != $count} {
            error "[llength $kept] candidates inside $limit um2, expected $count"
        }
    }
    note "[format %.4f [dict get $area area]] um2 at the drawn widths"
}

case size read_sample_as_signoff {
    ishlobe::size::begin [dict create quick 1 jobs 2 block sram8t out build/tests/size/read_sample]
    set block [ishlobe::size::block sram8t]
    set drawn [dict create id 1 widths [ishlobe::size::drawn $block]]
    ishlobe::size::samples check [list [list $drawn read ss_hot 2 {read_current read_leakage}]] strict

    # signoff sim takes no fewer than 2 samples, and exits 1 where they miss a row
    set folder build/signoff/sram8t.sim.read/spec/read
    file delete -force $folder
    lassign [run_command signoff sim signoff/sram8t.toml read --schematic --corner ss_hot --samples 2] status output
    if {$status ni {0 1} || ![string match "*read_current=*" $output]} {
        error "signoff sim exited $status: [first_line $output]"
    }
    set shown {}
    foreach seed {1 2} {
        set log [read_text $folder/ss_hot_sample_$seed/run.log]
        foreach figure {read_current read_leakage} {
            if {![regexp -line "^$figure = (\\S+)\\s*$" $log -> theirs]} {
                error "signoff sim printed no $figure for seed $seed"
            }
            set key [ishlobe::size::projection $drawn {wrd}]
            lassign [dict get $::ishlobe::size::run draws $figure $key ss_hot $seed] kind ours
            if {$kind ne "value" || $ours ne $theirs} {
                error "$figure of seed $seed at ss_hot: the tool has '$ours', signoff sim '$theirs'"
            }
            lappend shown "$figure $ours"
        }
    }
    note "seeds 1 and 2 at ss_hot: [join $shown {, }], as signoff sim prints them"
}

case size study_of_two_read_ports {
    lassign [size_tests::size --quick -j 2 --block tests/cases/sram8t_tiny_block.tcl] status output
    if {$status != 0} {
        error "exit $status: [first_line [lindex [split $output \n] end]]"
    }
    set folder build/tests/size/sram8t_tiny
    if {![string match "*size: Cell A is wpd 0.420, wpu 0.420, wax 0.420, wrd 0.665 *" $output]} {
        error "the study names another Cell A: [lsearch -inline -glob [split $output \n] {size: Cell A*}]"
    }

    # The grid and the drawn 0.595 um port hold one core, which was simulated once
    set lines [split [string trim [read_text $folder/candidates.csv]] \n]
    set header [split [lindex $lines 0] ,]
    set column [lsearch $header hold_snm:ss_hot]
    set holds [lsort -unique [lmap line [lrange $lines 1 end] {lindex [split $line ,] $column}]]
    if {[llength $lines] != 4 || [llength $holds] != 1 || ![string is double -strict [lindex $holds 0]]} {
        error "[expr {[llength $lines] - 1}] candidates, hold SNM at ss_hot over them: $holds"
    }
    # One core at ss_hot and the three crossings, the crossings twice for the
    # fine step. Over 3 seeds: the 3 read ports at ss_hot, the one that meets
    # the table at the crossings, the core's hold SNM for Cell M and the fault
    # on that port, 24 samples.
    set report [read_text $folder/report.md]
    if {![string match "*It simulated 7 candidate-corners in 14 batches, 24 mismatch samples and 1 fault cases*" $report]} {
        error "the report counts [lindex [regexp -inline {It simulated [^.]*} $report] 0]"
    }
    foreach pattern {
        "*| wpd/wpu/wax | snm, write | 1 |*"
        "*| wrd | read | 3 |*"
        "*| read_current | at least 65 uA, asked 68.25 uA on the schematic |*"
        "*read_port_narrowed (XRD and XRA at 0.42 um): caught*"
        "*read_current, mean minus 3 sigma of 3 samples:\n\n| Row | Corner | Schematic (uA) | Extracted (uA) | Extraction costs (uA) |*"
        "*read_leakage, greatest of 3 samples:\n\n| Row | Corner | Schematic (nA) | Extracted (nA) | Extraction costs (nA) |*"
    } {
        if {![string match $pattern $report]} {
            error "the report lacks [string trim $pattern *]"
        }
    }

    # The leaf is drawn, so the area model is no longer called uncalibrated
    if {[string match "*not yet calibrated*" $report]} {
        error "the report calls the area model uncalibrated, though the block has a layout"
    }

    # The drawn 0.595 um port's schematic statistics in the leaf table are those of candidates.csv
    set drawn [lsearch -inline -regexp [lrange $lines 1 end] {^\d+,0\.420,0\.420,0\.420,0\.595,}]
    set fields [csv::split $drawn]
    foreach {name unit} {read_current uA read_leakage nA} {
        set listed [lindex $fields [lsearch $header $name:ss_hot]]
        if {![regexp -line "^\\| $name \\| ss_hot \\| (\\S+) \\|\\s+\\|\\s+\\|$" $report -> shown]} {
            error "the leaf table has no $name line at ss_hot with an empty extracted column"
        }
        if {![string is double -strict $listed] || abs($shown - $listed) > 0.51 * 10.0 ** -[ishlobe::size::digits $unit]} {
            error "$name at ss_hot: leaf table $shown $unit, candidates.csv '$listed'"
        }
    }
    note "Cell A wrd 0.665, hold SNM [lindex $holds 0] mV at ss_hot for both read ports"
}

# Write a values.csv as signoff writes it, from the lines below its header
proc size8t_tests::values {name lines} {
    set path build/tests/size/values/$name.csv
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join [list row,where,value,unit,netlist {*}$lines] \n]
    close $channel
    return $path
}

# Make the lines of a row judged on every sample, one a value in sample order
proc size8t_tests::sample_lines {name corner unit values} {
    set lines {}
    set sample 0
    foreach value $values {
        lappend lines "$name,$corner sample [incr sample],$value,$unit,layout"
    }
    return $lines
}

case size extracted_sampled_rows_either_order {
    lassign [size8t_tests::table] block table
    set rows [dict get $table rows]

    # Mean minus 3 sigma of a min row, whichever of the two lines comes first
    set low {read_current,"tt, 3sigma of 40 samples",70.5,uA,layout}
    set high {read_current,"tt, 3sigma of 40 samples",95.5,uA,layout}
    foreach order [list [list $low $high] [list $high $low]] {
        set figures [ishlobe::size::extracted [size8t_tests::values sigma $order] $rows]
        if {[dict get $figures read_current tt] != 70.5} {
            error "read_current at tt is [dict get $figures read_current tt] with the lines [join $order { then }]"
        }
    }

    # The greatest sample of a max row, as the first line and as the last
    set others {}
    for {set sample 1} {$sample < 40} {incr sample} {
        lappend others [format %.3f [expr {0.05 + 0.001 * $sample}]]
    }
    foreach {place values} [list first [list 0.9 {*}$others] last [list {*}$others 0.9]] {
        set path [size8t_tests::values worst_$place [size8t_tests::sample_lines read_leakage ff_hot nA $values]]
        set figure [dict get [ishlobe::size::extracted $path $rows] read_leakage ff_hot]
        if {$figure != 0.9} {
            error "read_leakage at ff_hot is $figure with the worst sample $place"
        }
    }
    note "mean minus 3 sigma 70.5 uA in both orders, worst sample 0.9 nA first and last"
}

case size extracted_garbled_fails {
    lassign [size8t_tests::table] block table
    set rows [dict get $table rows]
    set high {read_current,"tt, 3sigma of 40 samples",95.5,uA,layout}
    set samples [size8t_tests::sample_lines read_leakage tt nA [lrepeat 40 0.05]]
    foreach {name lines pattern} [list \
        letter [list {read_current,"tt, 3sigma of 40 samples",7O.5,uA,layout} $high] \
            "SIZE_EXTRACTED: line 2 of * gives read_current the value '7O.5', not a finite number" \
        empty [lreplace $samples 6 6 {read_leakage,tt sample 7,,nA,layout}] \
            "SIZE_EXTRACTED: line 8 of * gives read_leakage the value '', not a finite number" \
        nan [lreplace $samples 6 6 {read_leakage,tt sample 7,nan,nA,layout}] \
            "SIZE_EXTRACTED: line 8 of * gives read_leakage the value 'nan', not a finite number" \
        fields [list {read_current,tt,70.5,uA} $high] \
            "SIZE_EXTRACTED: line 2 of * has 4 fields, not row, where, value, unit and netlist" \
        unit [list {read_current,"tt, 3sigma of 40 samples",70.5,mA,layout} $high] \
            "SIZE_EXTRACTED: line 2 of * gives read_current in 'mA', and the row is in uA" \
        nominal [list {read_current,tt,70.5,uA,layout}] \
            "SIZE_EXTRACTED: line 2 of * gives read_current at 'tt', and the row takes the 3sigma of its samples" \
        lone [list $high] \
            "SIZE_EXTRACTED: * gives read_current at tt in 1 lines, not mean minus and plus 3 sigma" \
        fewer [list {read_current,"tt, 3sigma of 5 samples",70.5,uA,layout}] \
            "SIZE_EXTRACTED: line 2 of * takes read_current over 5 samples, and the row over 40" \
        short [lrange $samples 0 end-1] \
            "SIZE_EXTRACTED: * gives read_leakage at tt for 39 samples, and the row takes 40" \
        beyond [list {*}$samples {read_leakage,tt sample 41,0.05,nA,layout}] \
            "SIZE_EXTRACTED: line 42 of * gives read_leakage at sample 41, and the row takes samples 1 to 40" \
    ] {
        expect_error {ishlobe::size::extracted [size8t_tests::values garbled_$name $lines] $rows} $pattern
    }

    # A row that the sizing does not judge is not read
    set path [size8t_tests::values unjudged [list {pattern_errors,tt,none,,layout} {*}$samples]]
    if {[dict keys [ishlobe::size::extracted $path $rows]] ne "read_leakage"} {
        error "a values.csv with a garbled pattern_errors line gives [dict keys [ishlobe::size::extracted $path $rows]]"
    }
}

# tests/fixtures/values_sram8t_extracted.csv is spec/values.csv of a signoff
# run of signoff/sram8t.toml on the drawn leaf, copied as it was written
case size extracted_by_hand {
    lassign [size8t_tests::table] block table
    set figures [ishlobe::size::extracted tests/fixtures/values_sram8t_extracted.csv [dict get $table rows]]

    # ss_hot gives 66.20228 and 95.47524 uA, so the mean is 80.83876 uA and 3 sigma 14.63648 uA
    expect_near "read_current at ss_hot" [dict get $figures read_current ss_hot] 66.20228286198791 1e-9
    expect_near "mean at ss_hot" [expr {[dict get $figures read_current ss_hot] + 14.63648}] 80.83876 1e-5

    # Sample 16 leaks most at ff_hot, 0.453742 nA, ahead of 0.428864 nA at sample 36
    expect_near "read_leakage at ff_hot" [dict get $figures read_leakage ff_hot] 0.453742 1e-12
    expect_near "read_leakage at ss_hot" [dict get $figures read_leakage ss_hot] 0.0608764 1e-12
    expect_near "hold_snm at ss_hot" [dict get $figures hold_snm ss_hot] 659.859 1e-9
    if {[dict exists $figures hold_snm_mc]} {
        error "the stretch row hold_snm_mc is read, though the sizing does not judge it"
    }
    note "ss_hot read current 66.20 uA, ff_hot leakage 0.4537 nA"
}

# Write the report of one made-up candidate at the drawn widths, with a layout
# or none, and a values.csv of signoff where the report looks for it
proc size8t_tests::leaf_report {layout values} {
    variable core0
    lassign [table] block table
    dict set block name sram8t_leaf_report
    dict set block layout $layout
    dict set block mismatch [ishlobe::size::conditions $block [dict get $table rows]]
    set target build/signoff/sram8t_leaf_report/spec/values.csv
    file mkdir [file dirname $target]
    file copy -force $values $target
    set candidate [candidate 1 $core0 0.595 10.185 500 70.0]
    gather [list $candidate] $block [dict get $candidate widths]
    set folder build/tests/size/leaf_report
    ishlobe::size::report $folder
    return [read_text $folder/report.md]
}

case size leaf_table_in_row_units {
    set text [size8t_tests::leaf_report layout/sram8t_cell.mag tests/fixtures/values_sram8t_extracted.csv]

    # The schematic's greatest leakage sample, against 0.0608764 nA extracted at ss_hot
    lassign [size8t_tests::table] block table
    set leakage [lindex [ishlobe::size::sampled_figure [dict get $table rows read_leakage] \
        [size8t_tests::samples 0.1 0.01]] 1]
    set leak [format "| read_leakage | ss_hot | %.4f | 0.0609 | %.4f |" $leakage [expr {0.0608764 - $leakage}]]

    # 70 uA on the schematic, 66.20228 uA extracted: 3.80 uA, 5.4% of 70 uA
    foreach pattern [list \
        "*| Row | Corner | Schematic (mV) | Extracted (mV) | Extraction costs (mV) |\n|---|---|---|---|---|\n| hold_snm | tt | 600.0 | 722.2 | -122.2 |*" \
        "*| write_margin | ss_hot | 500.0 | 532.6 | -32.6 |*" \
        "*read_current, mean minus 3 sigma of 40 samples:\n\n| Row | Corner | Schematic (uA) | Extracted (uA) | Extraction costs (uA) |*" \
        "*| read_current | ss_hot | 70.00 | 66.20 | 3.80 (5.4%) |*" \
        "*read_leakage, greatest of 40 samples:\n\n| Row | Corner | Schematic (nA) | Extracted (nA) | Extraction costs (nA) |*" \
        "*$leak*" \
        "*The cost of read_leakage, which has an upper bound, is the rise that extraction brings.*" \
    ] {
        if {![string match $pattern $text]} {
            error "the report lacks [string trim $pattern *]"
        }
    }
    if {[string match "*not yet calibrated*" $text]} {
        error "the report calls the area model uncalibrated, though the block has a layout"
    }

    # With no layout the schematic stands for the leaf, and the area model is uncalibrated
    set text [size8t_tests::leaf_report "" tests/fixtures/values_sram8t_extracted.csv]
    foreach pattern {
        "*The area model of sram8t_cell is written from the design rules and is not yet calibrated, because the leaf is not drawn.*"
        "*sram8t_cell has no drawn leaf yet, so its schematic stands for it here.*"
    } {
        if {![string match $pattern $text]} {
            error "the report without a layout lacks [string trim $pattern *]"
        }
    }
    if {[string match "*Extraction costs*" $text]} {
        error "the report without a layout sets extracted figures beside the schematic"
    }
    note "read_current at ss_hot 70.00 uA on the schematic, 66.20 uA extracted, 3.80 uA (5.4%)"
}
