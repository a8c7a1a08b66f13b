# Pattern bench tests

package require ishlobe::pattern
package require ishlobe::sim

namespace eval pattern_tests {
    # copies of the strobe and column files of the tt run of signoff run signoff/sram6t.toml
    variable strobes tests/cases/pattern_strobes.txt
    variable column tests/cases/pattern_column.txt

    # the corner of the bench run that the hand checks use
    variable corner ss_hot
    variable bench_folder build/tests/pattern/bench
}

# Find the index of a read in the sequence
proc pattern_tests::read_index {pattern pass row} {
    set index 0
    foreach read [ishlobe::pattern::reads] {
        if {[lrange $read 0 2] eq [list $pattern $pass $row]} {
            return $index
        }
        incr index
    }
    error "no read of $pattern, pass $pass, row $row"
}

# Write a copy of the bench's files into a fresh folder, with lines changed
#
# changes is a list of {read column value}, where value replaces the field,
# and edit a script that takes the lines in the variable lines.
proc pattern_tests::folder {name {changes {}} {edit {}}} {
    variable strobes
    variable column
    set folder [file normalize build/tests/pattern/$name]
    file delete -force $folder
    file mkdir $folder
    file copy $column [file join $folder column.txt]

    set lines [split [string trimright [read_text $strobes] \n] \n]
    foreach change $changes {
        lassign $change read bit value
        set words [regexp -all -inline {\S+} [lindex $lines $read]]
        lset words [expr {$bit + 1}] $value
        lset lines $read [join $words]
    }
    if {$edit ne ""} {
        eval $edit
    }
    set channel [open [file join $folder strobes.txt] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

# Read the field of a read and column from the copy
proc pattern_tests::field {read bit} {
    variable strobes
    set lines [split [string trimright [read_text $strobes] \n] \n]
    return [lindex [regexp -all -inline {\S+} [lindex $lines $read]] [expr {$bit + 1}]]
}

# Run the post step on a folder and return its figures
proc pattern_tests::post {folder} {
    lassign [run_command tclsh bin/ishlobe pattern-post --dir $folder] status output
    if {$status != 0} {
        error "pattern-post exited with $status: [first_line $output]"
    }
    return [ishlobe::sim::figures $output]
}

# Require a strobe file to be refused
proc pattern_tests::refused {name pattern {changes {}} {edit {}}} {
    set folder [folder $name $changes $edit]
    expect_error {ishlobe::pattern::strobes [file join $folder strobes.txt]} $pattern
    lassign [run_command tclsh bin/ishlobe pattern-post --dir $folder] status output
    if {$status != 1 || ![string match "pattern-post: *" $output]} {
        error "pattern-post gave status $status for $name: [first_line $output]"
    }
    if {[regexp -line {^\s*(errors|read_dv)\s*=} $output]} {
        error "pattern-post printed a figure for $name"
    }
}

# Run the bench at the hand-check corner once a test run, and keep its folder
#
# make check runs the tests after the sign-off and names the sign-off's own
# run folder at that corner in PATTERN_RUN, to spare a second pattern run.
proc pattern_tests::bench {} {
    variable corner
    variable bench_folder
    variable bench_done
    if {[info exists ::env(PATTERN_RUN)] && $::env(PATTERN_RUN) ne ""} {
        set run $::env(PATTERN_RUN)
        if {[file tail $run] ne $corner || ![file isfile [file join $run post.log]]} {
            error "PATTERN_RUN $run is no finished pattern run at $corner"
        }
        return $run
    }
    set run [file join $bench_folder spec pattern $corner]
    if {![info exists bench_done]} {
        set bench_done 1
        lassign [run_command signoff sim signoff/sram6t.toml pattern --corner $corner \
            --out $bench_folder] status output
        if {$status != 0 || ![file isfile [file join $run post.log]]} {
            error "signoff sim pattern at $corner failed: [first_line $output]"
        }
    }
    return $run
}

# Extract the leaf and the array once a test run
proc pattern_tests::extract {} {
    variable extracted
    if {![info exists extracted]} {
        lassign [run_command signoff extract signoff/sram6t.toml sram6t_cell sram6t_array] status output
        set extracted ""
        if {$status != 0 || ![file isfile build/extracted/sram6t_array.spice]} {
            set extracted "signoff extract failed: [first_line $output]"
        }
    }
    if {$extracted ne ""} {
        error $extracted
    }
}

case pattern deck_is_current {
    set path build/tests/pattern/pattern.sp
    file mkdir [file dirname $path]
    lassign [run_command tclsh benches/pattern_deck.tcl $path] status output
    if {$status != 0} {
        error "pattern_deck.tcl failed: [first_line $output]"
    }
    if {[read_text $path] ne [read_text benches/pattern.sp]} {
        error "benches/pattern.sp differs from a fresh run of benches/pattern_deck.tcl"
    }
}

# Read the corners of a behavioural source of the committed deck as {time level},
# with the supply as 1
proc pattern_tests::corners {name} {
    foreach line [split [read_text benches/pattern.sp] \n] {
        if {[regexp "^$name \\S+ 0 V=pwl\\(time, (.*)\\)\$" $line -> fields]} {
            set corners {}
            foreach {time level} [split [string map {" " ""} $fields] ,] {
                if {![regexp {^([0-9.]+)n?$} $time -> number]} {
                    error "$name has a time '$time'"
                }
                set level [string map {"{vdd}" 1} $level]
                if {$level ni {0 1}} {
                    error "$name has a level '$level'"
                }
                lappend corners [list $number $level]
            }
            return $corners
        }
    }
    error "benches/pattern.sp has no source $name"
}

# Give a source's level at a time in ns, from its corners
proc pattern_tests::level {corners time} {
    set previous [lindex $corners 0]
    foreach corner [lrange $corners 1 end] {
        lassign $previous t0 v0
        lassign $corner t1 v1
        if {$time <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set previous $corner
    }
    return [lindex $previous 1]
}

# The word lines and write drivers are behavioural sources typed out from
# their corners. At the middle of every slot's word-line pulse, only that
# row's word line is high, and in a write slot only the driver of BL (for a
# 0) or BLB (for a 1) of each column is on, at the middle of its pulse.
case pattern sources_follow_the_sequence {
    namespace upvar ::ishlobe::pattern wordline wordline drive drive edge edge rows rows columns columns
    for {set row 0} {$row < $rows} {incr row} {
        set lines(wl$row) [pattern_tests::corners BWL$row]
    }
    for {set column 0} {$column < $columns} {incr column} {
        foreach side {bl blb} {
            set lines($side$column) [pattern_tests::corners BWR_[string toupper $side$column]]
        }
    }
    set index 0
    foreach slot [ishlobe::pattern::slots] {
        lassign $slot kind pattern pass row
        set start [ishlobe::pattern::start $index]
        set high [expr {$start + [lindex $wordline 0] + $edge + [lindex $wordline 1] / 2.0}]
        set on [expr {$start + [lindex $drive 0] + $edge + [lindex $drive 1] / 2.0}]
        for {set other 0} {$other < $rows} {incr other} {
            set expected [expr {$other == $row}]
            if {[pattern_tests::level $lines(wl$other) $high] != $expected} {
                error "slot $index: word line $other is not [expr {$expected ? "high" : "low"}] at $high ns"
            }
        }
        for {set column 0} {$column < $columns} {incr column} {
            set bit [expr {$kind eq "write" ? [ishlobe::pattern::bit $pattern $row $column] : ""}]
            foreach side {bl blb} {
                set expected [expr {$bit ne "" && ($side eq "bl") == ($bit == 0)}]
                if {[pattern_tests::level $lines($side$column) $on] != $expected} {
                    error "slot $index: the driver of $side$column is not [expr {$expected ? "on" : "off"}] at $on ns"
                }
            }
        }
        incr index
    }
    # every source is held to the end of the run
    set last [lindex $lines(wl0) end 0]
    if {$last != [ishlobe::pattern::stop]} {
        error "the word line of row 0 ends at $last ns, not at [ishlobe::pattern::stop] ns"
    }
}

case pattern sequence_writes_then_reads_twice {
    set slots [ishlobe::pattern::slots]
    if {[llength $slots] != 96} {
        error "[llength $slots] slots, not 96"
    }
    set expected {}
    foreach pattern {zeros ones checkerboard inverse} {
        for {set row 0} {$row < 8} {incr row} {
            lappend expected [list write $pattern 0 $row]
        }
        foreach pass {1 2} {
            for {set row 0} {$row < 8} {incr row} {
                lappend expected [list read $pattern $pass $row]
            }
        }
    }
    if {$slots ne $expected} {
        error "the slots are not eight writes and two passes of eight reads a pattern"
    }

    # each strobe falls inside its word line's pulse
    set index 0
    set reads [ishlobe::pattern::reads]
    foreach slot $slots {
        if {[lindex $slot 0] eq "read"} {
            set strobe [lindex $reads 0 3]
            set reads [lrange $reads 1 end]
            set rise [expr {[ishlobe::pattern::start $index] + [lindex $ishlobe::pattern::wordline 0]}]
            if {$strobe <= $rise + $ishlobe::pattern::edge
                    || $strobe >= $rise + $ishlobe::pattern::edge + [lindex $ishlobe::pattern::wordline 1]} {
                error "strobe at $strobe ns lies outside the word line of slot $index"
            }
        }
        incr index
    }
}

case pattern bits_of_each_pattern {
    set found {}
    foreach pattern {zeros ones checkerboard inverse} {
        lappend found [lmap place {{0 0} {0 1} {1 0} {7 7} {2 5}} {ishlobe::pattern::bit $pattern {*}$place}]
    }
    if {$found ne {{0 0 0 0 0} {1 1 1 1 1} {0 1 1 0 1} {1 0 0 1 0}}} {
        error "bits at (0,0) (0,1) (1,0) (7,7) (2,5) are $found"
    }
    expect_error {ishlobe::pattern::bit stripes 0 0} "no pattern 'stripes'"
}

case pattern bench_copy_reads_clean {
    # pattern-post printed read_dv = 308.622 for the run that wrote the copy
    set expected 308.622
    set figures [pattern_tests::post [pattern_tests::folder clean]]
    if {[dict get $figures errors] != 0} {
        error "[dict get $figures errors] errors in the copy of a clean run"
    }
    expect_near read_dv [dict get $figures read_dv] $expected 0.0005
    note "read_dv [dict get $figures read_dv] mV"
}

# Checkerboard row 2, column 4 holds 0 and row 3, column 4 holds 1
foreach {name pass row} {inverted_zero_is_one_error 1 2 inverted_one_is_one_error 2 3} {
    case pattern $name [string map [list PASS $pass ROW $row] {
        set read [pattern_tests::read_index checkerboard PASS ROW]
        set value [pattern_tests::field $read 4]
        set stored [ishlobe::pattern::bit checkerboard ROW 4]
        if {($stored == 1) != ($value > 0)} {
            error "the copy's checkerboard row ROW, column 4 reads $value mV for a stored $stored"
        }
        set figures [pattern_tests::post [pattern_tests::folder inverted_ROW [list [list $read 4 [expr {-$value}]]]]]
        if {[dict get $figures errors] != 1} {
            error "[dict get $figures errors] errors for one inverted bit"
        }
        expect_near read_dv [dict get $figures read_dv] [expr {-abs($value)}] 0.001
    }]
}

case pattern margin_just_past_zero {
    set values [ishlobe::pattern::strobes $pattern_tests::strobes]
    set read [pattern_tests::read_index ones 1 4]
    foreach {value errors} {0.001 0 0 1 -0.001 1} {
        set changed $values
        lset changed $read 6 $value
        set result [ishlobe::pattern::count $changed]
        if {[dict get $result errors] != $errors} {
            error "a stored 1 read at $value mV gave [dict get $result errors] errors, not $errors"
        }
        expect_near read_dv [dict get $result read_dv] $value 1e-9
    }

    # a stored 0 counts the other way
    set read [pattern_tests::read_index zeros 2 1]
    foreach {value errors} {-0.001 0 0.001 1} {
        set changed $values
        lset changed $read 3 $value
        if {[dict get [ishlobe::pattern::count $changed] errors] != $errors} {
            error "a stored 0 read at $value mV did not give $errors errors"
        }
    }
}

case pattern least_in_both_orders {
    set values [ishlobe::pattern::strobes $pattern_tests::strobes]
    set first [pattern_tests::read_index ones 1 0]
    set second [pattern_tests::read_index inverse 2 7]
    foreach {a b place} {50.0 -60.0 {ones 1 0 2} 60.0 -50.0 {inverse 2 7 6}} {
        set changed $values
        lset changed $first 2 $a
        lset changed $second 6 $b
        set result [ishlobe::pattern::count $changed]
        expect_near read_dv [dict get $result read_dv] 50.0 1e-9
        if {[dict get $result worst] ne $place} {
            error "least read found at '[dict get $result worst]', not '$place'"
        }
    }
}

case pattern bad_strobe_files_fail {
    pattern_tests::refused garbled "*holds 'x12'*" [list [list 10 3 x12]]
    pattern_tests::refused short "*holds 63 of the 64 reads" {} {set lines [lrange $lines 0 end-1]}
    pattern_tests::refused long "*more than the 64 reads*" {} {lappend lines [lindex $lines end]}
    pattern_tests::refused fields "*has 8 fields, not 9" {} {lset lines 5 [lrange [lindex $lines 5] 0 end-1]}
    pattern_tests::refused swapped "*strobed at * where read 7 is due*" {} {
        set swap [lindex $lines 7]
        lset lines 7 [lindex $lines 8]
        lset lines 8 $swap
    }

    # no strobe file at all
    set folder [pattern_tests::folder missing]
    file delete [file join $folder strobes.txt]
    expect_error {ishlobe::pattern::strobes [file join $folder strobes.txt]} "strobe file * is missing"
    lassign [run_command tclsh bin/ishlobe pattern-post --dir $folder] status output
    if {$status != 1 || ![string match "*strobe file * is missing*" $output]} {
        error "pattern-post gave status $status without a strobe file"
    }
}

# Ones, pass 2, row 5, column 2 read wrong, and the run stopped after ones
case pattern stopped_run_counts_to_its_stop {
    set read [pattern_tests::read_index ones 2 5]
    set value [pattern_tests::field $read 2]
    set folder [pattern_tests::folder stopped [list [list $read 2 [expr {-$value}]]] {
        set lines [list {*}[lrange $lines 0 31] "stopped after ones"]
    }]
    lassign [run_command tclsh bin/ishlobe pattern-post --dir $folder] status output
    if {$status != 0} {
        error "pattern-post exited with $status for a stopped run: [first_line $output]"
    }
    if {![string match "*run stopped after pattern 2 of 4 (ones)*first 32 of the 64 reads*" $output]} {
        error "pattern-post did not say that the run stopped after ones"
    }
    set figures [ishlobe::sim::figures $output]
    if {[dict get $figures errors] != 1} {
        error "[dict get $figures errors] errors for one wrong bit before the stop"
    }
    expect_near read_dv [dict get $figures read_dv] [expr {-abs($value)}] 0.001
}

case pattern stopped_files_fail {
    set read [pattern_tests::read_index ones 2 5]
    set flip [list [list $read 2 [expr {-[pattern_tests::field $read 2]}]]]

    # a short file needs the stop line, and the stop a wrong bit
    pattern_tests::refused unmarked "*holds 32 of the 64 reads" $flip {set lines [lrange $lines 0 31]}
    pattern_tests::refused clean_stop "*stopped after ones, but no bit read wrong" {} {
        set lines [list {*}[lrange $lines 0 31] "stopped after ones"]
    }

    # the reads end with the pattern that the stop line names
    pattern_tests::refused stop_one_short "*holds 31 reads, not 32" $flip {
        set lines [list {*}[lrange $lines 0 30] "stopped after ones"]
    }
    pattern_tests::refused stop_one_over "*holds 33 reads, not 32" $flip {
        set lines [list {*}[lrange $lines 0 32] "stopped after ones"]
    }
    pattern_tests::refused stop_after_last "*stopped after inverse, the last pattern" $flip {
        lappend lines "stopped after inverse"
    }

    # a garbled or misplaced stop line
    pattern_tests::refused stop_garbled "*is not \"stopped after\" and a pattern: stopped after stripes" $flip {
        set lines [list {*}[lrange $lines 0 31] "stopped after stripes"]
    }
    pattern_tests::refused stop_inside "*line 33 * has 3 fields, not 9" $flip {
        set lines [list {*}[lrange $lines 0 31] "stopped after ones" {*}[lrange $lines 32 end]]
    }

    # the count takes whole patterns only
    set values [ishlobe::pattern::strobes $pattern_tests::strobes]
    expect_error {ishlobe::pattern::count [lrange $values 0 19]} "20 reads given, which do not end a pattern*"
    expect_error {ishlobe::pattern::count {}} "0 reads given*"
}

# Each stop but the last pattern's falls after the pattern's last strobe and
# before the next word line rises, on a corner of the precharge clock.
case pattern stops_fall_between_patterns {
    namespace upvar ::ishlobe::pattern patterns patterns precharge precharge slot slot wordline wordline
    set times [lmap {- time} [regexp -all -inline -line {^\s*stop when time > ([0-9.]+)n$} \
        [read_text benches/pattern.sp]] {set time}]
    if {[llength $times] != [llength $patterns] - 1} {
        error "benches/pattern.sp has [llength $times] stops, not [expr {[llength $patterns] - 1}]"
    }
    set slots [ishlobe::pattern::slots]
    foreach pattern [lrange $patterns 0 end-1] next [lrange $patterns 1 end] time $times {
        set last [lindex [lsearch -all -inline -index 0 [ishlobe::pattern::reads] $pattern] end 3]
        set rise [expr {[ishlobe::pattern::start [lsearch -index 1 $slots $next]] + [lindex $wordline 0]}]
        if {$time <= $last || $time >= $rise} {
            error "the stop after $pattern at $time ns is not between its last strobe at $last ns and $rise ns"
        }
        set cycles [expr {($time - [ishlobe::pattern::start 0] - [lindex $precharge 0]) / $slot}]
        if {abs($cycles - round($cycles)) > 1e-9} {
            error "the stop after $pattern at $time ns is not on a corner of the precharge clock"
        }
    }
}

case pattern bad_column_files_fail {
    set good [read_text $pattern_tests::column]
    set folder [file normalize build/tests/pattern/column]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder column.txt]
    foreach {name text pattern} [list \
        dropped [regsub -line {^blb3 .*$} $good {}] "*has no line for blb3" \
        negative [regsub -line {^(bl5 \S+ )\S+} $good {\1-4.6}] "*holds '-4.6'*" \
        garbled [regsub -line {^(bl2 \S+ )\S+} $good {\1nan4}] "*holds 'nan4'*" \
        repeated "$good[lindex [regexp -inline -line {^bl0 .*$} $good] 0]\n" "*repeats bl0" \
        stray "$good\nwl0 1.0 2.0 3.0\n" "*is not a bit line or the periphery*"] {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        expect_error {ishlobe::pattern::column $path} $pattern
    }
    file delete $path
    expect_error {ishlobe::pattern::column $path} "column file * is missing"
}

case pattern post_needs_a_folder {
    lassign [run_command env -u SIGNOFF_DIR tclsh bin/ishlobe pattern-post] status output
    if {$status != 2 || ![string match "*no --dir and no SIGNOFF_DIR*" $output]} {
        error "pattern-post without a folder gave status $status: [first_line $output]"
    }
}

# read_dv by hand: the read current of the extracted leaf with Q low, from a
# DC run, over the strobe delay after the word line's midpoint, into the
# column's whole capacitance (128 cells and the bench's periphery).
case pattern read_dv_against_read_current {
    pattern_tests::extract
    set run [pattern_tests::bench]
    set figures [ishlobe::sim::figures [read_text [file join $run post.log]]]
    set column [ishlobe::pattern::column [file join $run column.txt]]

    set corner [ishlobe::sim::corner $pattern_tests::corner]
    set output [ishlobe::sim::simulate pattern/read_current $corner \
        [list build/extracted/sram6t_cell.spice] tests/cases/read_current.sp]
    set current [ishlobe::sim::figure $output read_current]
    set capacitance [expr {[dict get $figures column_ff] + [dict get $column periphery]}]
    set hand [expr {1e3 * $current * 1e-6 * $ishlobe::pattern::strobe * 1e-9 / ($capacitance * 1e-15)}]
    set bench [dict get $figures read_dv]
    note [format "%s: bench %.1f mV, hand %.1f mV from %.2f uA into %.2f fF" \
        $pattern_tests::corner $bench $hand $current $capacitance]
    if {abs($bench - $hand) > 0.2 * $hand} {
        error [format "read_dv %.1f mV is not within 20%% of the hand figure %.1f mV" $bench $hand]
    }
}

# The bench ramps every other column at once, so a neighbour's coupling
# counts as it does in a read. The small-signal run drives BL0 and BLB3 alone,
# and 16 times its figure is the column of 128 cells.
case pattern column_against_small_signal {
    pattern_tests::extract
    set run [pattern_tests::bench]
    set column [ishlobe::pattern::column [file join $run column.txt]]
    set corner [ishlobe::sim::corner $pattern_tests::corner]
    set output [ishlobe::sim::simulate pattern/column_ac $corner \
        [list build/extracted/sram6t_array.spice] tests/cases/column_ac.sp]
    set shown {}
    foreach line {bl0 blb3} {
        lassign [dict get $column $line] - ramp load
        set ramp [expr {$ramp + $load}]
        set small [expr {16 * [ishlobe::sim::figure $output ${line}_ff]}]
        lappend shown [format "%s column ramp %.2f fF, small-signal %.2f fF" $line $ramp $small]
        if {abs($ramp - $small) > 0.2 * $small} {
            error [format "%s: the column from the ramp, %.2f fF, is not within 20%% of %.2f fF" \
                $line $ramp $small]
        }
    }
    note [join $shown {, }]
}
