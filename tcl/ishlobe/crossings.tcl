# Corner crossing verdicts

package require Tcl 8.6
package require ishlobe::sim
package require ishlobe::snm
package provide ishlobe::crossings 0.1

namespace eval ishlobe::crossings {
    namespace export specs rows folder verdict judge
}

# Read the rows of a limits file, as name to entry
proc ishlobe::crossings::specs {path} {
    set table [ishlobe::sim::toml $path]
    if {![dict exists $table spec]} {
        error "$path has no rows"
    }
    set result [dict create]
    foreach entry [dict get $table spec] {
        foreach key {name figure} {
            if {![dict exists $entry $key]} {
                error "a row of $path has no $key"
            }
        }
        dict set result [dict get $entry name] $entry
    }
    return $result
}

# Read the row lines that signoff sim prints, as name to verdict, figure and text
#
# A row line that none of the known forms fits is kept as unparsed, so that
# it counts as a miss.
proc ishlobe::crossings::rows {output} {
    set result [dict create]
    foreach line [split $output \n] {
        set line [string trim $line]
        if {![string match "row *" $line]} {
            continue
        }
        if {[regexp {^row (\w+), (met|missed): (\S+) } $line -> name verdict figure]
                && [string is double -strict $figure]} {
            dict set result $name [dict create verdict $verdict figure $figure text $line]
        } elseif {[regexp {^row (\w+), not measured: } $line -> name]} {
            dict set result $name [dict create verdict "not measured" figure "" text $line]
        } else {
            set name [string trimright [lindex [split $line] 1] ,]
            if {$name eq "" || [dict exists $result $name]} {
                set name $line
            }
            dict set result $name [dict create verdict unparsed figure "" text $line]
        }
    }
    return $result
}

# Find a bench's run folder at a corner from the folder that signoff sim names
proc ishlobe::crossings::folder {output bench corner} {
    if {![regexp -line {runs in (\S+)\s*$} $output -> runs]} {
        error "signoff sim named no run folder"
    }
    return [file join $runs $bench $corner]
}

# Judge a figure against a row's bounds
proc ishlobe::crossings::verdict {value entry} {
    if {![string is double -strict $value]} {
        error "figure '$value' is not a number"
    }
    set bounds {}
    set met 1
    if {[dict exists $entry min]} {
        lappend bounds "at least [dict get $entry min]"
        if {$value < [dict get $entry min]} {
            set met 0
        }
    }
    if {[dict exists $entry max]} {
        lappend bounds "at most [dict get $entry max]"
        if {$value > [dict get $entry max]} {
            set met 0
        }
    }
    if {![llength $bounds]} {
        error "row [dict get $entry name] has no bound"
    }
    return [list [expr {$met ? "met" : "missed"}] [join $bounds " and "]]
}

# Judge one crossing's run from what signoff sim printed and its exit status
#
# A row of the snm bench that signoff could not measure is taken again from
# the curves in the run folder, one case at a time. The bench's post step
# stops at the first case that fails to extract, so a read butterfly with five
# crossings would otherwise leave the hold row without a figure too.
proc ishlobe::crossings::judge {bench corner vdd output status specs} {
    set rows [rows $output]
    set problems {}
    if {![dict size $rows]} {
        lappend problems "signoff sim exited with status $status and judged no row"
    }

    # Miss every row of the bench that signoff left out. Sampled rows are
    # skipped here, because only the retention bench runs its samples at the
    # crossings, and signoff prints its row whenever the bench runs.
    dict for {name entry} $specs {
        if {[string match "$bench.*" [dict get $entry figure]] && ![dict exists $entry samples]
                && ![dict exists $rows $name]} {
            dict set rows $name [dict create verdict "not printed" figure "" text "row $name, not printed at $corner"]
        }
    }

    dict for {name row} $rows {
        if {[dict get $row verdict] ne "not measured" || ![dict exists $specs $name]} {
            continue
        }
        set entry [dict get $specs $name]
        if {$bench ne "snm" || ![regexp {^snm\.(hold|read)_snm$} [dict get $entry figure] -> case]} {
            continue
        }

        # extract the case from its curves
        if {[catch {folder $output $bench $corner} run]} {
            dict set rows $name [dict create verdict missed figure error \
                text "row $name from the curves, missed: $run at $corner"]
            continue
        }
        try {
            set result [ishlobe::snm::from_run $run $case $vdd]
        } trap SNM {message options} {
            set code [lrange [dict get $options -errorcode] 1 end]
            dict set rows $name [dict create verdict missed figure $code \
                text "row $name from the curves in $run, missed: $message at $corner"]
            continue
        }
        set value [dict get $result snm]
        lassign [verdict $value $entry] outcome bounds
        set unit [expr {[dict exists $entry unit] ? " [dict get $entry unit]" : ""}]
        dict set rows $name [dict create verdict $outcome figure [format %.3f $value] \
            text [format "row %s from the curves in %s, %s: %.3f%s (%s) at %s" \
                $name $run $outcome $value $unit $bounds $corner]]
    }

    # Count a failed run as a miss even when every row it printed was met
    set missed 0
    dict for {name row} $rows {
        if {[dict get $row verdict] ne "met"} {
            incr missed
        }
    }
    if {$status != 0 && $missed == 0 && [dict size $rows]} {
        lappend problems "signoff sim exited with status $status although no row missed"
    }
    return [dict create rows $rows problems $problems misses [expr {$missed + [llength $problems]}]]
}
