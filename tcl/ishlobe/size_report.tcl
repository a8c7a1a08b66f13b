# Sizing report

package require Tcl 8.6
package require csv
package require ishlobe::size::choice
package require ishlobe::size::tables
package provide ishlobe::size::report 0.1

# Write report.md and candidates.csv
proc ishlobe::size::report {folder} {
    variable run
    set block [dict get $run block]
    set table [dict get $run table]
    set rows [dict get $table rows]
    set corners [dict keys [dict get $table corners]]
    set crossings [dict get $run crossings]
    set candidates [gathered]
    set options [dict get $run options]
    set conditions [dict get $block mismatch]
    set faults [dict get $block faults]
    set groups [groups_of $block]
    set scope [expr {[dict get $options quick] ? "sampled" : "all"}]
    set parameters [lmap entry [dict get $block widths] {lindex $entry 0}]
    set limit [dict get $run most_area]
    file mkdir $folder
    foreach name {A M X T draw} {
        set $name [lookup [expr {[dict exists $run cells $name] ? [dict get $run cells $name] : ""}]]
    }

    # Candidates, one line each
    set header [list id {*}$parameters area_um2 verdict]
    set figures {}
    dict for {name row} $rows {
        if {![area_row $row]} {
            lappend figures $name [measure $row]
        }
    }
    foreach {name figure} $figures {
        foreach corner [list {*}$corners {*}$crossings] {
            lappend header $name:$corner
        }
        lappend header $name:worst $name:corner
    }
    set lines [list [join $header ,]]
    set verdicts [dict create]
    foreach candidate $candidates {
        set id [dict get $candidate id]
        set summary [summary $rows $corners $candidate]
        if {[dict get $summary met]} {
            set verdict "meets every row"
        } elseif {[dict exists $run dropped $id]} {
            set verdict "screened out: [dict get $run dropped $id]"
        } elseif {[dict get $summary complete]} {
            set missed {}
            dict for {name entry} [dict get $summary rows] {
                if {![dict get $entry met]} {
                    lappend missed "$name at [place $entry]"
                }
            }
            set verdict "misses [join $missed {, }]"
        } else {
            set verdict "not simulated at every corner"
        }
        dict set verdicts $id $verdict
        set fields [list $id {*}[dict values [dict get $candidate widths]] [format %.4f [dict get $candidate area]] $verdict]
        foreach {name figure} $figures {
            set unit [dict get $rows $name unit]
            foreach corner [list {*}$corners {*}$crossings] {
                if {[dict exists $candidate figures $corner $figure]} {
                    lassign [dict get $candidate figures $corner $figure] kind value
                    lappend fields [expr {$kind eq "error" ? $value : [format %.[digits $unit csv]f $value]}]
                } else {
                    lappend fields ""
                }
            }
            if {[dict exists $summary rows $name]} {
                set entry [dict get $summary rows $name]
                lappend fields [shown $entry $unit] [dict get $entry corner]
            } else {
                lappend fields "" ""
            }
        }
        lappend lines [csv::join $fields]
    }
    set channel [open [file join $folder candidates.csv] w]
    puts $channel [join $lines \n]
    close $channel

    # Settings of the run
    set title [dict get $block name]
    set step [dict get $block step]
    set text "# Sizing of $title\n\n"
    set command "bin/ishlobe size[expr {[dict get $options quick] ? " --quick" : ""}] -j [dict get $options jobs]"
    append text "This report was written by `$command` with the limits of `[dict get $run limits]`.\n"
    append text "It took [format %.1f [dict get $run seconds]] s of wall time"
    if {[dict get $run cpu] ne ""} {
        append text " and [format %.1f [dict get $run cpu]] s of CPU time"
    }
    append text ". It simulated [dict get $run simulated] candidate-corners in [dict get $run batches] batches,\
        [dict get $run samples] mismatch samples and [dict get $run cases] fault cases, each sample and case in a deck of its own.\n\n"
    append text "| Width | Values (um) |\n|---|---|\n"
    foreach entry [dict get $block widths] {
        set values [values $entry [dict get $options quick]]
        append text "| [lindex $entry 1] ([lindex $entry 0]) | [lindex $values 0] to [lindex $values end], [llength $values] values |\n"
    }
    append text "\nOf [dict get $run combinations] combinations, [llength $candidates] fit the area limit by the area model.\n"
    if {[dict get $block layout] eq ""} {
        append text "The area model of [dict get $block cell] is written from the design rules and is not yet calibrated,\
            because the leaf is not drawn.\n"
    }
    set screens [dict get $run screens]
    if {[llength $screens] == 1} {
        append text "Every candidate was screened at [join [lindex $screens 0 1] { and }], the worst corners of the smallest one,\
            with the write sweep in [format %g [expr {1000 * [dict get $step screen]}]] mV steps.\
            The candidates that passed were confirmed at every corner in [format %g [expr {1000 * [dict get $step confirm]}]] mV steps.\n"
    } elseif {[llength $screens]} {
        append text "Every candidate was screened at the worst corners of the smallest one,\
            [join [lmap item $screens {format "%s at %s" [join [lindex $item 0] /] [join [lindex $item 1] { and }]}] {, }],\
            with the write sweep in [format %g [expr {1000 * [dict get $step screen]}]] mV steps.\
            The candidates that passed were confirmed at every corner in [format %g [expr {1000 * [dict get $step confirm]}]] mV steps.\n"
    }

    # Groups of widths
    if {[llength $groups] > 1} {
        append text "\nEach recipe is simulated over the widths of its own devices only, with the other widths at their least\
            value, and a candidate takes the figures of its widths in each group:\n\n| Widths | Recipes | Combinations simulated |\n|---|---|---|\n"
        foreach item $groups {
            lassign $item group benches
            append text "| [join $group /] | [join $benches {, }] | [dict size [projections $candidates $group]] |\n"
        }
    }

    # Rows
    append text "\n## Rows\n\n| Row | Limit | Judged |\n|---|---|---|\n"
    set barred {}
    dict for {name row} $rows {
        set spec [unbarred $row]
        set unit [dict get $row unit]
        set bound [expr {[dict exists $spec min] ? "at least [dict get $spec min]" : "at most [dict get $spec max]"}]
        append bound " $unit"
        if {[dict exists $row bar]} {
            set asked [expr {[dict exists $row min] ? [dict get $row min] : [dict get $row max]}]
            append bound ", asked [format %g $asked] $unit on the schematic"
            lappend barred $name $row
        }
        if {[area_row $row]} {
            set where "here, by the area model"
        } elseif {[sampled_row $row]} {
            set taken [expr {[dict get $row statistic] eq "3sigma"
                ? "mean [expr {[dict exists $row min] ? "minus" : "plus"} ] 3 sigma"
                : "every sample"}]
            set where "here, $taken of seeds 1 to [dict get $row samples] at every corner and crossing"
        } else {
            set where "here, at every corner and crossing"
        }
        append text "| $name | $bound | $where |\n"
    }
    foreach {name reason} [dict get $table others] {
        append text "| $name | | $reason |\n"
    }
    foreach {name row} $barred {
        set bar [dict get $row bar]
        append text "\nThe sizing asks [format %g [expr {100 * ([dict get $bar factor] - 1)}]]% more than the\
            specification of $name on the schematic, because [dict get $bar reason].\n"
    }
    set sampled [lmap {name row} $rows {
        if {![sampled_row $row]} continue
        set name
    }]
    if {[llength $sampled]} {
        append text "\n[join $sampled { and }] [expr {[llength $sampled] > 1 ? "are" : "is"}] taken as signoff takes\
            [expr {[llength $sampled] > 1 ? "them" : "it"}], over fixed seeds on the mismatch sections of the kit,\
            each sample a deck of its own with the widths written out.\n"
    }

    # Cells
    set m_text [join [lmap condition $conditions {condition_words $condition $rows}] { and }]
    append text "\n## Cells\n\nEach cell is the smallest candidate inside $limit um2 that meets every row at every corner and its own condition.\n\n"
    append text "| Cell | Condition | Widths (um) | Area (um2) | Note |\n|---|---|---|---|---|\n"
    append text [cell_line A "none" $A "no candidate meets every row"]
    append text [cell_line M "$m_text[expr {$scope eq "all" ? ", every corner" : ", worst corner only"}]" $M "does not fit, see below"]
    append text [cell_line X "every row met at the [llength $crossings] crossings" $X "does not fit, see below"]
    append text [cell_line T "every planted fault fails its row at one corner or more" $T "does not fit, see below"]
    append text [cell_line "to draw" "see below" $draw [expr {[dict exists $run rule] ? [dict get $run rule] : "no Cell A"}]]
    append text "\nWidths are given as [join [lmap entry [dict get $block widths] {lindex $entry 1}] /].\n"

    # Cell A
    append text "\n## Cell A\n\n"
    if {$A eq ""} {
        append text "No candidate meets every row at every corner, so there is no Cell A, and no other cell was studied.\n"
    } else {
        set summary [summary $rows $corners $A]
        append text "Cell A is candidate [dict get $A id]: [describe $A].\n\n"
        append text "| Row | Worst corner | Figure | Margin |\n|---|---|---|---|\n"
        dict for {row entry} [dict get $summary rows] {
            set unit [dict get $rows $row unit]
            append text "| $row | [place $entry] | [format %.4g [dict get $entry figure]] $unit | [format %.4g [dict get $entry margin]] $unit |\n"
        }
    }

    # Cell M
    if {$A ne ""} {
        append text "\n## Cell M\n\n"
        append text "The candidates that meet the table were walked smallest first, each sampled at its worst corner of\
            every condition's row on the schematic, mismatch sections of the kit.\
            A sample whose run fails or whose butterfly gives an error code is a miss of its candidate.\n"
        foreach condition $conditions {
            set name [dict get $condition row]
            set count [dict get $condition samples]
            set unit [dict get $rows $name unit]
            set places [digits $unit]
            append text "\n[condition_words $condition $rows]:\n\n"
            append text "| # | Widths | Area (um2) | Corner | Mean ($unit) | Sigma ($unit) | Mean minus 3 sigma ($unit) | Least ($unit) |\n|---|---|---|---|---|---|---|---|\n"
            foreach candidate $candidates {
                set id [dict get $candidate id]
                if {![dict exists $run walked $id $name]} {
                    continue
                }
                set corner [dict get $run walked $id $name]
                set spread [spread [dict get $candidate mismatch $name $corner] $count]
                if {[dict get $spread kind] eq "error"} {
                    append text "| $id | [widths $candidate] | [format %.4f [dict get $candidate area]] | $corner | [dict get $spread figure] | | | |\n"
                } else {
                    append text [format "| %s | %s | %.4f | %s | %.${places}f | %.${places}f | %.${places}f | %.${places}f |\n" \
                        $id [widths $candidate] [dict get $candidate area] $corner [dict get $spread mean] \
                        [dict get $spread sigma] [dict get $spread low] [dict get $spread least]]
                }
            }
        }
        if {$M ne ""} {
            append text "\nCell M is candidate [dict get $M id]: [describe $M].\n"
            foreach condition $conditions {
                set name [dict get $condition row]
                append text "\nIts $name over seeds 1 to [dict get $condition samples]:\n\n"
                append text [spread_table $M $name [dict get $condition samples] $corners [dict get $rows $name unit]]
            }
            if {$scope ne "all"} {
                append text "\nThe quick grid samples Cell M at its worst corners only.\n"
            }
        } else {
            set near [closest $candidates [list ishlobe::size::mismatch_distance $conditions $corners $scope]]
            append text "\nNo candidate inside $limit um2 meets the Cell M condition"
            if {$near ne ""} {
                set missed {}
                foreach condition $conditions {
                    set verdict [mismatch_verdict $near $condition $corners $scope]
                    foreach {corner why} [dict get $verdict missed] {
                        lappend missed [expr {[llength $conditions] > 1
                            ? [format "%s at %s (%s)" [dict get $condition row] $corner $why]
                            : [format "%s (%s)" $corner $why]}]
                    }
                }
                append text ". The closest is [describe $near], which misses it at [join $missed {, }]"
            }
            append text ".\n"
        }
    }

    # Cell X
    if {$A ne ""} {
        append text "\n## Cell X\n\n"
        append text "The candidates that meet the table were simulated at the [llength $crossings] crossings that the corners leave out\
            ([join $crossings {, }]) with the write sweep in [format %g [expr {1000 * [dict get $step screen]}]] mV steps.\
            Those within one step of every row there, Cell A and Cell M were run again in\
            [format %g [expr {1000 * [dict get $step confirm]}]] mV steps.\n"
        if {$X ne ""} {
            append text "\nCell X is candidate [dict get $X id]: [describe $X].\n"
        } else {
            set near [closest [finalists] [list ishlobe::size::crossing_distance $rows $crossings]]
            append text "\nNo candidate inside $limit um2 meets every row at every crossing"
            if {$near ne ""} {
                append text ". The closest is [describe $near], which misses\
                    [join [misses $rows $crossings [lookup $near]] {, }]"
            }
            append text ".\n"
        }
        append text "\nCell A at the crossings:\n\n[figure_table $rows $crossings $A]"
        if {$draw ne "" && [dict get $draw id] != [dict get $A id]} {
            append text "\nThe cell to draw at the crossings:\n\n[figure_table $rows $crossings $draw]"
        }
    }

    # Cell T
    if {$A ne ""} {
        append text "\n## Cell T\n\n"
        append text "The planted faults are simulated as signoff plants them, on the candidates that meet the table,\
            smallest first, until Cell T. Each fault case at each corner is a deck of its own, so a failed run costs that case only,\
            and a failed run, an error code or a case not simulated is no catch.\n\n"
        append text "| Fault | Devices | Width | Row |\n|---|---|---|---|\n"
        foreach fault $faults {
            lassign $fault name devices width row
            append text "| $name | [join $devices {, }] | [string map {$ {}} $width] um | $row |\n"
        }
        append text "\n| # | Widths | Area (um2) | [join [lmap fault $faults {lindex $fault 0}] { | }] |\n|---|---|---|[string repeat ---| [llength $faults]]\n"
        foreach candidate $candidates {
            if {![dict exists $run planted [dict get $candidate id]]} {
                continue
            }
            append text "| [dict get $candidate id] | [widths $candidate] | [format %.4f [dict get $candidate area]] |"
            foreach fault $faults {
                lassign $fault name devices width row
                if {![dict exists $candidate faults $name]} {
                    append text " - |"
                    continue
                }
                append text " [fault_words [catch_verdict [dict get $rows $row] [dict get $candidate faults $name]] \
                    [dict get $rows $row unit]] |"
            }
            append text "\n"
        }
        if {$T ne ""} {
            append text "\nCell T is candidate [dict get $T id]: [describe $T]. It is reported and never drawn for its own sake.\n"
        } else {
            set near [closest [finalists] [list ishlobe::size::fault_distance $rows $faults]]
            append text "\nNo candidate inside $limit um2 catches every planted fault"
            if {$near ne ""} {
                set near [lookup $near]
                append text ". The closest is [describe $near], on which"
                set words {}
                foreach fault $faults {
                    lassign $fault name devices width row
                    set verdict [catch_verdict [dict get $rows $row] [dict get $near faults $name]]
                    if {[dict get $verdict caught]} {
                        continue
                    }
                    set least [dict get $verdict least]
                    set unit [dict get $rows $row unit]
                    if {$least eq ""} {
                        lappend words "$name is no catch ([regsub {^[^:]*: } [lindex [dict get $verdict reasons] 0] {}])"
                    } else {
                        lappend words [format "%s gives at least %.[digits $unit]f %s at %s" $name [lindex $least 1] \
                            $unit [lindex $least 0]]
                    }
                }
                append text " [join $words {, and }]"
            }
            append text ".\n"
        }
        append text "\nThe faults on Cell A ([widths $A]):\n\n[fault_table $rows $corners $faults $A]"
        if {$draw ne "" && [dict get $draw id] != [dict get $A id]} {
            append text "\nThe faults on the cell to draw ([widths $draw]):\n\n[fault_table $rows $corners $faults $draw]"
        }
    }

    # Cell to draw
    append text "\n## Cell to draw\n\n"
    set drawn [dict get $run drawn]
    if {$draw eq ""} {
        append text "There is no cell to draw, because no candidate meets every row.\n"
    } else {
        append text "The cell to draw is candidate [dict get $draw id]: [describe $draw], because [dict get $run rule].\n"
        foreach {label cell} [list A $A M $M X $X T $T] {
            if {$cell ne "" && [dict get $cell id] == [dict get $draw id]} {
                append text "It is Cell $label.\n"
            }
        }
        append text "\nIts figures at every corner:\n\n[figure_table $rows $corners $draw]"
        foreach condition $conditions {
            set name [dict get $condition row]
            if {[dict exists $draw mismatch $name]} {
                append text "\nIts $name over seeds 1 to [dict get $condition samples] on the schematic:\n\n"
                append text [spread_table $draw $name [dict get $condition samples] $corners [dict get $rows $name unit]]
            }
        }
        set failed [misses $rows $crossings $draw]
        if {[llength $failed]} {
            append text "\nIt misses rows at these crossings. For each, the smallest candidate that meets the table and that row there is named.\n\n"
            append text "| Crossing | Row | Figure | Smallest candidate that meets it |\n|---|---|---|---|\n"
            foreach crossing $crossings {
                dict for {name row} $rows {
                    if {[area_row $row]} {
                        continue
                    }
                    set figure [measure $row]
                    set pair [expr {[dict exists $draw figures $crossing $figure] ? [dict get $draw figures $crossing $figure] : ""}]
                    if {$pair ne "" && [lindex [judge $row {*}$pair] 0]} {
                        continue
                    }
                    set mend "none of the [llength [finalists]] inside $limit um2"
                    foreach candidate [finalists] {
                        if {[dict exists $candidate figures $crossing $figure]
                                && [lindex [judge $row {*}[dict get $candidate figures $crossing $figure]] 0]} {
                            set mend "[describe $candidate], [cell [dict get $candidate figures $crossing $figure] \
                                [digits [dict get $row unit]]] [dict get $row unit]"
                            break
                        }
                    }
                    append text "| $crossing | $name | [cell $pair [digits [dict get $row unit]]] | $mend |\n"
                }
            }
        } else {
            append text "\nIt meets every row at every crossing.\n"
        }
    }

    # Drawn leaf
    append text "\n## Drawn leaf\n\n"
    if {[dict get $block layout] eq ""} {
        append text "[dict get $block cell] has no drawn leaf yet, so its schematic stands for it here.\n"
    }
    set match ""
    foreach candidate $candidates {
        if {[dict get $candidate widths] eq $drawn} {
            set match $candidate
        }
    }
    set words [lmap parameter $parameters {format "%s %s" $parameter [dict get $drawn $parameter]}]
    set what [expr {[dict get $block layout] eq "" ? "Its schematic" : "The drawn leaf"}]
    append text "$what (`[dict get $block schematic]`) has [join $words {, }].\n"
    if {$draw ne ""} {
        if {[dict get $draw widths] eq $drawn} {
            set labels {}
            foreach {label cell} [list A $A M $M X $X T $T] {
                if {$cell ne "" && [dict get $cell widths] eq $drawn} {
                    lappend labels "Cell $label"
                }
            }
            append text "It is the cell to draw[expr {[llength $labels] ? " ([join $labels {, }])" : ""}].\n"
        } else {
            append text "It is not the cell to draw, so the leaf is to be redrawn at [widths $draw].\n"
        }
    }
    if {$match ne "" && [dict get $block layout] ne ""} {
        set values [file join build signoff $title spec values.csv]
        set extracted [extracted $values $rows]
        append text "\nIts schematic figures from this sweep are set beside the extracted ones"
        if {[dict size $extracted]} {
            append text " of the last signoff run (`$values`).\n"
        } else {
            append text ". No signoff run was found (`$values`), so the extracted column is empty.\n"
        }
        append text [leaf_table $rows $figures $corners $match $extracted]
    }

    # Time by stage
    append text "\n## Time\n\n| Stage | Wall (s) | CPU (s) |\n|---|---|---|\n"
    dict for {label entry} [dict get $run times] {
        set cpu [dict get $entry cpu]
        append text [format "| %s | %.1f | %s |\n" $label [dict get $entry wall] \
            [expr {$cpu eq "" ? "not read" : [format %.1f $cpu]}]]
    }
    set cpu [dict get $run cpu]
    append text [format "| whole study | %.1f | %s |\n" [dict get $run seconds] \
        [expr {$cpu eq "" ? "not read" : [format %.1f $cpu]}]]

    # Every candidate
    append text "\n## Candidates\n\nWorst corners are over the corners simulated. Every figure at every corner and crossing is in `candidates.csv`.\n\n"
    append text "| # | [join $parameters { | }] | Area (um2) |"
    foreach {name figure} $figures {
        append text " $name |"
    }
    append text " Verdict |\n|[string repeat ---| [expr {[llength $parameters] + 3 + [llength $figures] / 2}]]\n"
    foreach candidate $candidates {
        set summary [summary $rows $corners $candidate]
        append text "| [dict get $candidate id] | [join [dict values [dict get $candidate widths]] { | }] | [format %.4f [dict get $candidate area]] |"
        foreach {name figure} $figures {
            if {[dict exists $summary rows $name]} {
                set entry [dict get $summary rows $name]
                append text " [shown $entry [dict get $rows $name unit]] ([dict get $entry corner]) |"
            } else {
                append text " |"
            }
        }
        append text " [dict get $verdicts [dict get $candidate id]] |\n"
    }
    set channel [open [file join $folder report.md] w]
    puts -nonewline $channel $text
    close $channel
}
