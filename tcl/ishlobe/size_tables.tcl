# Tables and lines of the sizing report

package require Tcl 8.6
package require csv
package require ishlobe::size::choice
package provide ishlobe::size::tables 0.1

# Give the decimals of a figure in a unit, for the report or for the CSV
proc ishlobe::size::digits {unit {where report}} {
    set table [expr {$where eq "csv" ? {nA 5} : {mV 1 uA 2 nA 4}}]
    return [expr {[dict exists $table $unit] ? [dict get $table $unit] : 3}]
}

# Format one figure of a summary
proc ishlobe::size::shown {entry {unit mV}} {
    if {[dict get $entry kind] eq "error"} {
        return [dict get $entry figure]
    }
    return [format %.[digits $unit]f [dict get $entry figure]]
}

# Format one figure as {kind value}, or a dash where there is none
proc ishlobe::size::cell {pair {digits 1}} {
    if {$pair eq ""} {
        return -
    }
    lassign $pair kind value
    if {$kind eq "value"} {
        return [format %.${digits}f $value]
    }
    return $value
}

# Name a fault's devices and width, as the report gives them
proc ishlobe::size::fault_devices {devices width} {
    return "[join $devices { and }] at [string map {$ {}} $width] um"
}

# Say how a Cell M condition reads
proc ishlobe::size::condition_words {condition rows} {
    set unit [dict get $rows [dict get $condition row] unit]
    return "[dict get $condition row] mean minus 3 sigma at least [format %g [dict get $condition min]] $unit\
        over [dict get $condition samples] seeds"
}

# Read the figures of one netlist from a values.csv that signoff left, as row to corner to figure
#
# Only the rows given are read. A row with the 3sigma statistic has two lines
# a corner, mean minus and plus 3 sigma, and a row judged on every sample has
# a line a sample. Each gives the side that its bound judges: the lower line
# or the least sample against a min, the upper or the greatest against a max.
# A line that does not fit its row is an error, because a figure taken from it
# would stand beside the schematic's as if it were right.
proc ishlobe::size::extracted {path rows {netlist layout}} {
    set result [dict create]
    if {![file isfile $path]} {
        return $result
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    # Gather the values of each row and corner
    set found [dict create]
    set seen [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set at "line $number of $path"
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail SIZE_EXTRACTED "$at has [llength $fields] fields, not row, where, value, unit and netlist"
        }
        lassign $fields name where value unit kind
        if {$kind ne $netlist || ![dict exists $rows $name]} {
            continue
        }
        set row [dict get $rows $name]
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            fail SIZE_EXTRACTED "$at gives $name the value '$value', not a finite number"
        }
        if {$unit ne [dict get $row unit]} {
            fail SIZE_EXTRACTED "$at gives $name in '$unit', and the row is in [dict get $row unit]"
        }
        if {[regexp {^(.+), 3sigma of ([0-9]+) samples$} $where -> corner count]} {
            set given 3sigma
        } elseif {[regexp {^(.+) sample ([0-9]+)$} $where -> corner sample]} {
            set given every
        } else {
            set corner $where
            set given nominal
        }
        set wanted [expr {[sampled_row $row] ? [dict get $row statistic] : "nominal"}]
        if {$given ne $wanted} {
            fail SIZE_EXTRACTED "$at gives $name at '$where', and the row takes [dict get {
                nominal "one figure a corner" 3sigma "the 3sigma of its samples" every "every sample"} $wanted]"
        }
        if {$given eq "3sigma" && $count != [dict get $row samples]} {
            fail SIZE_EXTRACTED "$at takes $name over $count samples, and the row over [dict get $row samples]"
        }
        if {$given eq "every"} {
            if {$sample < 1 || $sample > [dict get $row samples]} {
                fail SIZE_EXTRACTED "$at gives $name at sample $sample, and the row takes samples 1 to [dict get $row samples]"
            }
            dict set seen $name $corner $sample 1
        }
        dict lappend found [list $name $corner] $value
    }

    # Take the side that each row's bound judges
    dict for {key values} $found {
        lassign $key name corner
        set row [dict get $rows $name]
        if {[sampled_row $row] && [dict get $row statistic] eq "3sigma" && [llength $values] != 2} {
            fail SIZE_EXTRACTED "$path gives $name at $corner in [llength $values] lines, not mean minus and plus 3 sigma"
        }
        if {[sampled_row $row] && [dict get $row statistic] eq "every"
                && [dict size [dict get $seen $name $corner]] != [dict get $row samples]} {
            fail SIZE_EXTRACTED "$path gives $name at $corner for [dict size [dict get $seen $name $corner]] samples,\
                and the row takes [dict get $row samples]"
        }
        set side [expr {[dict exists $row min] ? "min" : "max"}]
        dict set result $name $corner [tcl::mathfunc::$side {*}$values]
    }
    return $result
}

# Write the tables of a candidate's figures beside the extracted ones, one for each unit and statistic
#
# A cost is the margin that extraction takes, so it is the fall of a figure
# against a min and the rise of one against a max.
proc ishlobe::size::leaf_table {rows figures corners candidate extracted} {
    # Group the rows by unit and statistic
    set groups [dict create]
    foreach {name figure} $figures {
        set row [dict get $rows $name]
        set taken ""
        if {[sampled_row $row]} {
            set words [regsub { sample$} [statistic_words [lindex [shown_as $row] 0]] {}]
            set taken "$words of [dict get $row samples] samples"
        }
        dict lappend groups [list [dict get $row unit] $taken] $name
    }

    # Say what the figures are, where a row is sampled, bounded above or barred
    set text ""
    foreach name [dict keys $figures] {
        if {[sampled_row [dict get $rows $name]]} {
            append text "A row over mismatch samples takes the same statistic on both sides,\
                over the seeds of this sweep on the schematic and over the samples of signoff on the leaf.\n"
            break
        }
    }
    foreach name [dict keys $figures] {
        if {[dict exists $rows $name max]} {
            append text "The cost of $name, which has an upper bound, is the rise that extraction brings.\n"
        }
        if {[dict exists $rows $name bar]} {
            append text "The cost of $name is also given as a share of its schematic figure, in the terms of its sizing bar.\n"
        }
    }

    # Write a table for each group
    set tables {}
    dict for {key members} $groups {
        lassign $key unit taken
        set places [digits $unit]
        set table [expr {$taken eq "" ? "" : "[join $members { and }], $taken:\n\n"}]
        append table "| Row | Corner | Schematic ($unit) | Extracted ($unit) | Extraction costs ($unit) |\n|---|---|---|---|---|\n"
        foreach name $members {
            set row [dict get $rows $name]
            set figure [dict get $figures $name]
            foreach corner $corners {
                set schematic ""
                set kind ""
                if {[dict exists $candidate figures $corner $figure]} {
                    lassign [dict get $candidate figures $corner $figure] kind value
                    set schematic [cell [list $kind $value] $places]
                }
                set layout ""
                set cost ""
                if {[dict exists $extracted $name $corner]} {
                    set measured [dict get $extracted $name $corner]
                    set layout [format %.${places}f $measured]
                    if {$kind eq "value"} {
                        set loss [expr {[dict exists $row min] ? $value - $measured : $measured - $value}]
                        set cost [format %.${places}f $loss]
                        if {[dict exists $row bar] && $value != 0} {
                            append cost [format " (%.1f%%)" [expr {100.0 * $loss / abs($value)}]]
                        }
                    }
                }
                append table "| $name | $corner | $schematic | $layout | $cost |\n"
            }
        }
        lappend tables $table
    }
    return "$text\n[join $tables \n]"
}

# Find a candidate by id among the gathered ones
proc ishlobe::size::lookup {candidate} {
    if {$candidate eq ""} {
        return ""
    }
    foreach entry [gathered] {
        if {[dict get $entry id] == [dict get $candidate id]} {
            return $entry
        }
    }
    return ""
}

# Name a candidate by its widths alone, as pull-down/pull-up/access
proc ishlobe::size::widths {candidate} {
    return [join [dict values [dict get $candidate widths]] /]
}

# Write the table of a candidate's figures at some corners
proc ishlobe::size::figure_table {rows corners candidate} {
    variable run
    set names {}
    dict for {name row} $rows {
        if {![area_row $row]} {
            lappend names $name
        }
    }
    set text "| Corner | Process | VDD (V) | Temperature (C) | [join $names { | }] |\n"
    append text "|[string repeat ---| [expr {4 + [llength $names]}]]\n"
    foreach corner $corners {
        set settings [dict get $run settings $corner]
        append text "| $corner | [dict get $settings process] | [dict get $settings vdd] | [dict get $settings temp] |"
        foreach name $names {
            set figure [measure [dict get $rows $name]]
            set pair [expr {[dict exists $candidate figures $corner $figure] ? [dict get $candidate figures $corner $figure] : ""}]
            set mark ""
            if {$pair ne "" && ![lindex [judge [dict get $rows $name] {*}$pair] 0]} {
                set mark " (missed)"
            }
            append text " [cell $pair [digits [dict get $rows $name unit]]]$mark |"
        }
        append text "\n"
    }
    return $text
}

# Write the table of a candidate's mismatch samples of one row
proc ishlobe::size::spread_table {candidate name count corners unit} {
    set text "| Corner | Mean ($unit) | Sigma ($unit) | Mean minus 3 sigma ($unit) | Least ($unit) |\n|---|---|---|---|---|\n"
    set places [digits $unit]
    foreach corner $corners {
        if {![dict exists $candidate mismatch $name $corner]} {
            continue
        }
        set spread [spread [dict get $candidate mismatch $name $corner] $count]
        if {[dict get $spread kind] eq "error"} {
            append text "| $corner | [dict get $spread figure] | | | |\n"
            continue
        }
        append text [format "| %s | %.${places}f | %.${places}f | %.${places}f | %.${places}f |\n" $corner \
            [dict get $spread mean] [dict get $spread sigma] [dict get $spread low] [dict get $spread least]]
    }
    return $text
}

# Write the table of both planted faults' figures on a candidate at every corner
proc ishlobe::size::fault_table {rows corners faults candidate} {
    set text "| Corner | [join [lmap fault $faults {lindex $fault 0}] { | }] |\n|---|[string repeat ---| [llength $faults]]\n"
    foreach corner $corners {
        append text "| $corner |"
        foreach fault $faults {
            set name [lindex $fault 0]
            if {![dict exists $candidate faults $name $corner]} {
                append text " - |"
                continue
            }
            lassign [dict get $candidate faults $name $corner] kind value
            if {$kind eq "value"} {
                set row [dict get $rows [lindex $fault 3]]
                set caught [expr {[lindex [judge [unbarred $row] value $value] 0] ? "" : " (caught)"}]
                set unit [dict get $row unit]
                append text " [format %.[digits $unit]f $value] $unit$caught |"
            } else {
                append text " $value |"
            }
        }
        append text "\n"
    }
    foreach fault $faults {
        lassign $fault name devices width row
        if {![dict exists $candidate faults $name]} {
            append text "\n$name was not simulated on this candidate.\n"
            continue
        }
        set verdict [catch_verdict [dict get $rows $row] [dict get $candidate faults $name]]
        append text "\n$name ([fault_devices $devices $width]): [fault_words $verdict [dict get $rows $row unit]].\n"
    }
    return $text
}

# Say whether a fault is caught, with its least figure or the reason there is none
proc ishlobe::size::fault_words {verdict {unit mV}} {
    set word [expr {[dict get $verdict caught] ? "caught" : "no catch"}]
    set least [dict get $verdict least]
    if {$least ne ""} {
        return [format "%s, %.[digits $unit]f %s at %s" $word [lindex $least 1] $unit [lindex $least 0]]
    }
    return "$word ([regsub {^[^:]*: } [lindex [dict get $verdict reasons] 0] {}])"
}

# Write the line of one cell in the summary table
proc ishlobe::size::cell_line {label condition candidate missing} {
    if {$candidate eq ""} {
        return "| $label | $condition | none | | $missing |\n"
    }
    return "| $label | $condition | [widths $candidate] | [format %.4f [dict get $candidate area]] | |\n"
}

# Say a cell's rows over mismatch samples and its Cell M rows at their worst corners, a line each
proc ishlobe::size::sample_lines {candidate} {
    variable run
    set rows [dict get $run table rows]
    set corners [dict keys [dict get $run table corners]]
    set candidate [lookup $candidate]
    if {$candidate eq ""} {
        return {}
    }
    set lines {}
    set summary [summary $rows $corners $candidate]
    dict for {name row} $rows {
        if {[sampled_row $row] && [dict exists $summary rows $name]} {
            set entry [dict get $summary rows $name]
            set taken [statistic_words [lindex [shown_as $row] 0]]
            lappend lines "$name, $taken of seeds 1 to [dict get $row samples]: [shown $entry [dict get $row unit]]\
                [dict get $row unit] at [dict get $entry corner]"
        }
    }
    foreach condition [dict get $run block mismatch] {
        set name [dict get $condition row]
        set unit [dict get $rows $name unit]
        set worst [dict get [mismatch_verdict $candidate $condition $corners sampled] worst]
        if {$worst eq ""} {
            continue
        }
        lassign $worst corner spread
        lappend lines "$name, mean minus 3 sigma of seeds 1 to [dict get $condition samples]:\
            [expr {[dict get $spread kind] eq "error" ? [dict get $spread figure]
                : "[format %.[digits $unit]f [dict get $spread low]] $unit"}] at $corner"
    }
    return $lines
}
