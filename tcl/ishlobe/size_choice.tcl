# Choice of cells from the sizing figures

package require Tcl 8.6
package require ishlobe::size::grid
package require ishlobe::spread
package provide ishlobe::size::choice 0.1

# Pick the worst corner of a row from a dict of corner to {value X} or {error CODE}
#
# An error is worse than any figure, and the first error in corner order is kept.
proc ishlobe::size::worst {row values} {
    set worst {}
    dict for {corner entry} $values {
        lassign $entry kind figure
        if {$kind eq "error"} {
            if {$worst eq "" || [lindex $worst 1] ne "error"} {
                set worst [list $corner error $figure]
            }
            continue
        }
        if {$worst ne "" && [lindex $worst 1] eq "error"} {
            continue
        }
        if {$worst eq ""} {
            set worst [list $corner value $figure]
        } elseif {[dict exists $row min] && $figure < [lindex $worst 2]} {
            set worst [list $corner value $figure]
        } elseif {[dict exists $row max] && $figure > [lindex $worst 2]} {
            set worst [list $corner value $figure]
        }
    }
    if {$worst eq ""} {
        fail SIZE_FIGURE "no corner gives a figure"
    }
    return $worst
}

# Judge a figure against a row, as {met margin}, the margin counted in the row's unit
proc ishlobe::size::judge {row kind figure} {
    if {$kind eq "error"} {
        return {0 {}}
    }
    if {[dict exists $row min]} {
        set margin [expr {$figure - [dict get $row min]}]
    } else {
        set margin [expr {[dict get $row max] - $figure}]
    }
    return [list [expr {$margin >= 0}] $margin]
}

# Sum up one candidate against the rows
#
# The result holds, for each row, its worst corner, kind, figure, met and
# margin, and whether every corner has been simulated and every row met.
proc ishlobe::size::summary {rows corners candidate} {
    set result [dict create complete 1 met 1 rows {}]
    dict for {name row} $rows {
        set figure [measure $row]
        if {[area_row $row]} {
            set worst [list "" value [dict get $candidate area]]
        } else {
            set values [dict create]
            foreach corner $corners {
                if {[dict exists $candidate figures $corner $figure]} {
                    dict set values $corner [dict get $candidate figures $corner $figure]
                } else {
                    dict set result complete 0
                }
            }
            if {![dict size $values]} {
                dict set result complete 0
                dict set result met 0
                continue
            }
            set worst [worst $row $values]
        }
        lassign $worst corner kind value
        lassign [judge $row $kind $value] met margin
        if {!$met} {
            dict set result met 0
        }
        dict set result rows $name [dict create corner $corner kind $kind figure $value met $met margin $margin]
    }
    if {![dict get $result complete]} {
        dict set result met 0
    }
    return $result
}

# Choose Cell A, the smallest candidate that meets every row at every corner
proc ishlobe::size::choose {rows corners candidates} {
    return [smallest $rows $corners $candidates {}]
}

# Choose the smallest candidate that meets every row and a further condition
#
# The condition is a command prefix that takes a candidate and returns 1 where
# it holds, or empty for none. Areas within 1e-6 um2 tie, and a tie goes to
# the largest worst-case margin over the rows counted in mV. Returns the
# candidate, or an empty string.
proc ishlobe::size::smallest {rows corners candidates condition} {
    set best {}
    foreach candidate $candidates {
        set summary [summary $rows $corners $candidate]
        if {![dict get $summary met]} {
            continue
        }
        if {[llength $condition] && ![{*}$condition $candidate]} {
            continue
        }
        set margin Inf
        dict for {name entry} [dict get $summary rows] {
            if {[dict get $rows $name unit] eq "mV" && [dict get $entry margin] < $margin} {
                set margin [dict get $entry margin]
            }
        }
        set area [dict get $candidate area]
        if {$best eq ""} {
            set better 1
        } elseif {$area < [lindex $best 0] - 1e-6} {
            set better 1
        } elseif {$area <= [lindex $best 0] + 1e-6 && $margin > [lindex $best 1]} {
            set better 1
        } else {
            set better 0
        }
        if {$better} {
            set best [list $area $margin $candidate]
        }
    }
    return [lindex $best 2]
}

# Sum up the mismatch samples of one corner
#
# Samples are a dict of seed to {value X} or {error CODE}, of which seeds 1 to
# count are taken. The result is {value LOW} with the count, mean, sigma, mean
# minus and plus 3 sigma, least and greatest, or {error WHY} where a sample has
# an error code or a seed is missing, because such a sample is a miss and never
# a skipped one.
proc ishlobe::size::spread {samples count} {
    set values {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        if {![dict exists $samples $seed]} {
            return [dict create kind error figure "seed $seed not simulated"]
        }
        lassign [dict get $samples $seed] kind figure
        if {$kind ne "value"} {
            return [dict create kind error figure "$figure at seed $seed"]
        }
        lappend values $figure
    }
    if {[catch {ishlobe::spread::statistics $values} result]} {
        return [dict create kind error figure $result]
    }
    dict set result kind value
    dict set result figure [dict get $result low]
    return $result
}

# Give a row's figure at one corner from its mismatch samples, as {value X} or {error WHY}
#
# A row with the 3sigma statistic takes mean minus 3 sigma against a lower
# bound and mean plus 3 sigma against an upper one. A row without one must
# hold for every sample, so it takes the least or the greatest.
proc ishlobe::size::sampled_figure {row samples} {
    set spread [spread $samples [dict get $row samples]]
    if {[dict get $spread kind] eq "error"} {
        return [list error [dict get $spread figure]]
    }
    set lower [dict exists $row min]
    if {[dict get $row statistic] eq "3sigma"} {
        return [list value [dict get $spread [expr {$lower ? "low" : "high"}]]]
    }
    return [list value [dict get $spread [expr {$lower ? "least" : "greatest"}]]]
}

# Judge a candidate's samples against one Cell M condition
#
# With scope all every corner must be sampled and pass; with scope sampled
# every corner sampled must pass (the quick grid samples one). A corner counts
# as sampled once it holds the condition's last seed, because a table row over
# fewer seeds of the same recipe leaves the first ones at every corner. Returns
# met, the worst corner with its spread, and the corners missed with their
# reasons.
proc ishlobe::size::mismatch_verdict {candidate condition corners scope} {
    set needed {}
    set name [dict get $condition row]
    set samples [expr {[dict exists $candidate mismatch $name] ? [dict get $candidate mismatch $name] : {}}]
    foreach corner $corners {
        if {$scope eq "all" || [dict exists $samples $corner [dict get $condition samples]]} {
            lappend needed $corner
        }
    }
    set result [dict create met 1 worst {} missed {}]
    if {![llength $needed]} {
        return [dict create met 0 worst {} missed [list "" "not sampled"]]
    }
    foreach corner $needed {
        if {![dict exists $samples $corner]} {
            dict set result met 0
            dict lappend result missed $corner "not sampled"
            continue
        }
        set spread [spread [dict get $samples $corner] [dict get $condition samples]]
        set worst [dict get $result worst]
        if {[dict get $spread kind] eq "error"} {
            dict set result met 0
            dict lappend result missed $corner [dict get $spread figure]
            if {$worst eq "" || [dict get [lindex $worst 1] kind] ne "error"} {
                dict set result worst [list $corner $spread]
            }
            continue
        }
        if {[dict get $spread low] < [dict get $condition min]} {
            set unit [dict get $condition unit]
            dict set result met 0
            dict lappend result missed $corner [format "%.[digits $unit]f %s" [dict get $spread low] $unit]
        }
        if {$worst eq "" || ([dict get [lindex $worst 1] kind] eq "value"
                && [dict get $spread low] < [dict get [lindex $worst 1] low])} {
            dict set result worst [list $corner $spread]
        }
    }
    return $result
}

# Test every Cell M condition on one candidate
proc ishlobe::size::robust {conditions corners scope candidate} {
    foreach condition $conditions {
        if {![dict get [mismatch_verdict $candidate $condition $corners $scope] met]} {
            return 0
        }
    }
    return 1
}

# Test the Cell X condition: every row met at every crossing
proc ishlobe::size::crossed {rows crossings candidate} {
    return [dict get [summary $rows $crossings $candidate] met]
}

# Judge one planted fault on a candidate
#
# Faults are a dict of corner to {value X}, {error CODE} or {none WHY}. The
# fault is caught where a figure misses the specification's bound at one
# corner or more, as signoff judges it, and not only a sizing bar. An error
# code or a case not simulated is no catch.
proc ishlobe::size::catch_verdict {row entries} {
    set caught 0
    set least {}
    set reasons {}
    dict for {corner entry} $entries {
        lassign $entry kind figure
        if {$kind ne "value"} {
            lappend reasons "$corner: $figure"
            continue
        }
        lassign [judge [unbarred $row] value $figure] met margin
        if {!$met} {
            set caught 1
        }
        if {$least eq "" || $margin < [lindex $least 2]} {
            set least [list $corner $figure $margin]
        }
    }
    return [dict create caught $caught least $least reasons $reasons]
}

# Test the Cell T condition: every planted fault caught
proc ishlobe::size::testable {rows faults candidate} {
    foreach fault $faults {
        lassign $fault name device width row
        if {![dict exists $candidate faults $name]} {
            return 0
        }
        if {![dict get [catch_verdict [dict get $rows $row] [dict get $candidate faults $name]] caught]} {
            return 0
        }
    }
    return 1
}

# Choose the cell to draw, as {candidate rule}
#
# The smallest candidate that meets the rows and the Cell M and Cell X
# conditions is drawn. Where none does, Cell X's condition is dropped, and
# where none meets Cell M's either, Cell A is drawn.
proc ishlobe::size::to_draw {rows corners crossings candidates conditions scope} {
    set robust [list ishlobe::size::robust $conditions $corners $scope]
    set crossed [list ishlobe::size::crossed $rows $crossings]
    set both [list apply {{robust crossed candidate} {
        expr {[{*}$robust $candidate] && [{*}$crossed $candidate]}
    }} $robust $crossed]
    set chosen [smallest $rows $corners $candidates $both]
    if {$chosen ne ""} {
        return [list $chosen "it meets every row and the conditions of Cell M and Cell X"]
    }
    set chosen [smallest $rows $corners $candidates $robust]
    if {$chosen ne ""} {
        return [list $chosen "no candidate meets the conditions of Cell M and Cell X together, so Cell X's is dropped"]
    }
    set chosen [smallest $rows $corners $candidates {}]
    if {$chosen ne ""} {
        return [list $chosen "no candidate meets Cell M's condition, so Cell A is drawn"]
    }
    return [list "" "no candidate meets every row"]
}

# Pick the candidate closest to a condition that none meets
#
# The measure is a command prefix that gives a candidate a list of numbers,
# smaller nearer, or empty where it has no figures. Ties go to the smaller area.
proc ishlobe::size::closest {candidates measure} {
    set best {}
    foreach candidate $candidates {
        set key [{*}$measure $candidate]
        if {![llength $key]} {
            continue
        }
        lappend key [dict get $candidate area]
        if {$best eq "" || [before $key [lindex $best 0]]} {
            set best [list $key $candidate]
        }
    }
    return [lindex $best 1]
}

# Compare two lists of numbers, first element first
proc ishlobe::size::before {left right} {
    foreach a $left b $right {
        if {$a < $b} {
            return 1
        }
        if {$a > $b} {
            return 0
        }
    }
    return 0
}

# Distance from Cell M: the largest shortfall of mean minus 3 sigma as a share of its bound, an error counting as none
proc ishlobe::size::mismatch_distance {conditions corners scope candidate} {
    if {![dict exists $candidate mismatch] || ![dict size [dict get $candidate mismatch]]} {
        return {}
    }
    set distance -Inf
    foreach condition $conditions {
        set verdict [mismatch_verdict $candidate $condition $corners $scope]
        set worst [dict get $verdict worst]
        if {$worst eq "" || [dict get [lindex $worst 1] kind] eq "error"} {
            return [list Inf]
        }
        set scale [expr {[dict get $condition min] != 0 ? abs([dict get $condition min]) : 1.0}]
        set gap [expr {([dict get $condition min] - [dict get [lindex $worst 1] low]) / $scale}]
        set distance [expr {max($distance, $gap)}]
    }
    return [list $distance]
}

# List the rows that a candidate misses at some corners
proc ishlobe::size::misses {rows corners candidate} {
    set missed {}
    foreach corner $corners {
        dict for {name row} $rows {
            if {[area_row $row]} {
                continue
            }
            set figure [measure $row]
            if {![dict exists $candidate figures $corner $figure]} {
                lappend missed "$name at $corner not simulated"
                continue
            }
            lassign [dict get $candidate figures $corner $figure] kind value
            if {![lindex [judge $row $kind $value] 0]} {
                lappend missed "$name at $corner ([cell [list $kind $value]])"
            }
        }
    }
    return $missed
}

# Distance from Cell X: the rows missed at the crossings, counted, where it was simulated at one
proc ishlobe::size::crossing_distance {rows crossings candidate} {
    foreach crossing $crossings {
        if {[dict exists $candidate figures $crossing]} {
            return [list [llength [misses $rows $crossings $candidate]]]
        }
    }
    return {}
}

# Distance from Cell T: the faults not caught, then how far the nearest one missed its row
proc ishlobe::size::fault_distance {rows faults candidate} {
    if {![dict exists $candidate faults]} {
        return {}
    }
    set missed 0
    set gap Inf
    foreach fault $faults {
        lassign $fault name device width row
        if {![dict exists $candidate faults $name]} {
            incr missed
            continue
        }
        set verdict [catch_verdict [dict get $rows $row] [dict get $candidate faults $name]]
        if {[dict get $verdict caught]} {
            continue
        }
        incr missed
        set least [dict get $verdict least]
        if {$least ne "" && [lindex $least 2] < $gap} {
            set gap [lindex $least 2]
        }
    }
    return [list $missed $gap]
}

# Worst corners of the simulated rows on one candidate
proc ishlobe::size::screens {rows corners candidate} {
    set result {}
    dict for {name entry} [dict get [summary $rows $corners $candidate] rows] {
        if {[dict get $entry corner] ne "" && [dict get $entry corner] ni $result} {
            lappend result [dict get $entry corner]
        }
    }
    return $result
}

# Keep the candidates that screening does not rule out
#
# A printed figure swept at the coarse step may read low by up to one step,
# so it passes screening within one step of its limit.
proc ishlobe::size::screened {rows corners candidates allowance} {
    set kept {}
    set dropped [dict create]
    foreach candidate $candidates {
        set missed {}
        dict for {name entry} [dict get [summary $rows $corners $candidate] rows] {
            if {[dict get $entry met]} {
                continue
            }
            set row [dict get $rows $name]
            set figure [measure $row]
            if {[dict get $entry kind] eq "value" && [dict exists $allowance $figure]
                    && [dict get $entry margin] >= -[dict get $allowance $figure]} {
                continue
            }
            lappend missed "$name at [place $entry]"
        }
        if {[llength $missed]} {
            dict set dropped [dict get $candidate id] [join $missed {, }]
        } else {
            lappend kept $candidate
        }
    }
    return [list $kept $dropped]
}
