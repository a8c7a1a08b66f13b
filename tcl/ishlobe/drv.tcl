# Data retention voltage

package require Tcl 8.6
package require ishlobe::snm
package provide ishlobe::drv 0.1

namespace eval ishlobe::drv {
    namespace export judge supplies retention from_run

    # Search bounds and fine step (mV)
    variable top 800
    variable floor 100
    variable step 5
}

# Supplies, in mV, whose hold curves a run folder holds, highest first
proc ishlobe::drv::supplies {folder} {
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    set result {}
    foreach path [glob -nocomplain -directory $folder -tails hold_q_*.dat hold_qb_*.dat] {
        if {![regexp {^hold_qb?_(\d+)\.dat$} $path -> supply]} {
            error "curve file $path does not name its supply in mV"
        }
        lappend result [scan $supply %d]
    }
    return [lsort -integer -decreasing -unique $result]
}

# Judge one supply's hold pair as a dict of supply, holds and detail
#
# Only the top supply has its end levels checked. Below it a pair holds when
# its curves cross three times and both lobes are open, because near the
# retention voltage the low end of a holding pair rises far above 0.
proc ishlobe::drv::judge {folder supply} {
    variable top
    set vdd [expr {$supply / 1000.0}]
    set bit [ishlobe::snm::load [file join $folder hold_q_$supply.dat]]
    set bar [ishlobe::snm::load [file join $folder hold_qb_$supply.dat]]
    set ends [expr {$supply == $top}]

    # a crossing count other than three is a lost state; any other code is an error
    if {[catch {ishlobe::snm::extract $bit $bar hold $vdd $ends} result options]} {
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] ne {SNM SNM_CROSSINGS}} {
            error "at $supply mV: $result"
        }
        set verdict [dict create supply $supply holds 0 detail "lost, [lindex [split $result :] 0]"]
    } else {
        set upper [dict get $result upper]
        set lower [dict get $result lower]
        set holds [expr {$upper > 0.0 && $lower > 0.0}]
        set detail [format "%s, lobes %.3f and %.3f mV" [expr {$holds ? "holds" : "lost"}] $upper $lower]
        set verdict [dict create supply $supply holds $holds detail $detail]
    }
    if {$supply == $top && ![dict get $verdict holds]} {
        error "at $supply mV, the top of the search, the pair does not hold ([dict get $verdict detail])"
    }
    return $verdict
}

# Retention voltage in mV from a list of {supply holds} pairs in any order
#
# The DRV is one step above the highest supply that lost the state, and that
# supply must have been judged and must hold. A pair that never loses its
# state has no DRV in the search.
proc ishlobe::drv::retention {verdicts} {
    variable top
    variable floor
    variable step
    set known [dict create]
    foreach verdict $verdicts {
        if {[llength $verdict] != 2} {
            error "verdict '$verdict' is not a supply and a 0 or 1"
        }
        lassign $verdict supply holds
        if {![string is integer -strict $supply] || $holds ni {0 1}} {
            error "verdict '$verdict' is not a supply in mV and a 0 or 1"
        }
        if {[dict exists $known $supply] && [dict get $known $supply] != $holds} {
            error "$supply mV is judged both holding and lost"
        }
        dict set known $supply $holds
    }
    if {![dict size $known]} {
        error "no supply was judged"
    }
    if {![dict exists $known $top]} {
        error "no verdict at $top mV, the top of the search"
    }
    if {![dict get $known $top]} {
        error "the pair does not hold at $top mV, the top of the search"
    }

    # highest failure
    set failures [lsort -integer -decreasing [dict keys [dict filter $known value 0]]]
    if {![llength $failures]} {
        set lowest [lindex [lsort -integer [dict keys $known]] 0]
        if {$lowest <= $floor} {
            error "the pair still holds at $lowest mV, at or under the floor of $floor mV"
        }
        error "the search stopped at $lowest mV, where the pair still holds"
    }
    set failure [lindex $failures 0]
    set drv [expr {$failure + $step}]
    if {![dict exists $known $drv]} {
        error "no verdict at $drv mV, one step above the highest failure at $failure mV"
    }
    return $drv
}

# Judge every supply of a run folder and give the verdicts and the DRV
proc ishlobe::drv::from_run {folder} {
    set supplies [supplies $folder]
    if {![llength $supplies]} {
        error "no hold curves in $folder"
    }
    set verdicts [lmap supply $supplies {judge $folder $supply}]
    set drv [retention [lmap verdict $verdicts {list [dict get $verdict supply] [dict get $verdict holds]}]]
    return [dict create drv $drv verdicts $verdicts]
}
