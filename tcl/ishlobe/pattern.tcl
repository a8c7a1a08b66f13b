# Pattern test of the 8x8 array

package require Tcl 8.6
package provide ishlobe::pattern 0.1

namespace eval ishlobe::pattern {
    variable rows 8
    variable columns 8
    variable patterns {zeros ones checkerboard inverse}

    # Slot timing in ns, from the start of each slot. A slot precharges both
    # bit lines of every column and then raises one word line for a write or
    # a read. Each pair is when a pulse starts to switch and how long it
    # holds its level after the edge. The first slot starts after a quiet
    # time in which the bench measures the bit lines.
    variable quiet 1.0
    variable slot 1.5
    variable edge 0.05
    variable precharge {0.05 0.45}
    variable wordline {0.6 0.7}
    variable drive {0.55 0.8}
    variable strobe 0.25
}

# Give the bit that a pattern stores in a row and column
proc ishlobe::pattern::bit {pattern row column} {
    switch -- $pattern {
        zeros { return 0 }
        ones { return 1 }
        checkerboard { return [expr {($row + $column) % 2}] }
        inverse { return [expr {1 - ($row + $column) % 2}] }
        default { error "no pattern '$pattern'" }
    }
}

# List the slots in time order as {kind pattern pass row}
#
# Each pattern writes rows 0 to 7 and then reads them all twice, so a read
# that upsets a cell after its strobe shows on the second pass.
proc ishlobe::pattern::slots {} {
    variable rows
    variable patterns
    set result {}
    foreach pattern $patterns {
        for {set row 0} {$row < $rows} {incr row} {
            lappend result [list write $pattern 0 $row]
        }
        foreach pass {1 2} {
            for {set row 0} {$row < $rows} {incr row} {
                lappend result [list read $pattern $pass $row]
            }
        }
    }
    return $result
}

# Give the start of a slot in ns
proc ishlobe::pattern::start {index} {
    variable quiet
    variable slot
    return [expr {$quiet + $index * $slot}]
}

# List the reads in time order as {pattern pass row strobe}, strobe in ns
proc ishlobe::pattern::reads {} {
    variable wordline
    variable edge
    variable strobe
    set result {}
    set index 0
    foreach entry [slots] {
        lassign $entry kind pattern pass row
        if {$kind eq "read"} {
            set time [expr {[start $index] + [lindex $wordline 0] + $edge / 2.0 + $strobe}]
            lappend result [list $pattern $pass $row $time]
        }
        incr index
    }
    return $result
}

# Give the end of the last slot in ns
proc ishlobe::pattern::stop {} {
    return [start [llength [slots]]]
}

# Read the lines of a file that the bench wrote, as {number words} each
#
# Blank lines are skipped, and so are lines that start with # where comments
# are allowed.
proc ishlobe::pattern::lines {path what comments} {
    if {![file isfile $path]} {
        error "$what file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || ($comments && [string index $line 0] eq "#")} {
            continue
        }
        lappend result [list $number [regexp -all -inline {\S+} $line]]
    }
    return $result
}

# Read the strobe file that the bench wrote
#
# Each line is a strobe time in s and the bit-line difference BL - BLB of
# every column in mV, one line a read in the order of the sequence. The bench
# stops after the first pattern that reads a bit wrong, and then the file
# holds the reads up to the end of that pattern and a last line "stopped
# after PATTERN". Returns one list of column values a read.
proc ishlobe::pattern::strobes {path} {
    variable columns
    variable patterns
    set reads [reads]
    set entries [lines $path strobe 0]

    # take off the stop line
    set stopped ""
    lassign [lindex $entries end] number words
    if {[lindex $words 0] eq "stopped"} {
        if {[llength $words] != 3 || [lindex $words 1] ne "after" || [lindex $words 2] ni $patterns} {
            error "line $number of $path is not \"stopped after\" and a pattern: [join $words]"
        }
        set stopped [lindex $words 2]
        set entries [lrange $entries 0 end-1]
    }

    # read the strobes in the order of the sequence
    set values {}
    foreach entry $entries {
        lassign $entry number words
        if {[llength $words] != $columns + 1} {
            error "line $number of $path has [llength $words] fields, not [expr {$columns + 1}]"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "line $number of $path holds '$word', which is not a number"
            }
        }
        if {[llength $values] == [llength $reads]} {
            error "$path holds more than the [llength $reads] reads of the sequence"
        }
        set due [lindex $reads [llength $values] 3]
        if {abs([lindex $words 0] * 1e9 - $due) > 1e-3} {
            error "line $number of $path is strobed at [lindex $words 0] s where read\
                [llength $values] is due at $due ns"
        }
        lappend values [lrange $words 1 end]
    }
    if {$stopped eq ""} {
        if {[llength $values] != [llength $reads]} {
            error "$path holds [llength $values] of the [llength $reads] reads"
        }
        return $values
    }

    # a stopped run holds its last pattern whole, and a bit read wrong
    if {$stopped eq [lindex $patterns end]} {
        error "$path says the run stopped after $stopped, the last pattern"
    }
    set due [expr {[lindex [lsearch -all -index 0 $reads $stopped] end] + 1}]
    if {[llength $values] != $due} {
        error "$path says the run stopped after $stopped, but holds [llength $values] reads, not $due"
    }
    if {[dict get [count $values] errors] == 0} {
        error "$path says the run stopped after $stopped, but no bit read wrong"
    }
    return $values
}

# Count the bits read back wrong and find the least difference
#
# The values are the reads of one or more whole patterns from the start of
# the sequence. A bit reads 1 where BL is above BLB. The margin of a read is
# the difference in the direction of the stored bit, so a wrong bit has a
# negative margin. Returns a dict of errors, read_dv (mV) and worst
# {pattern pass row column}.
proc ishlobe::pattern::count {values} {
    variable columns
    set reads [reads]
    set total [llength $values]
    if {$total == 0 || $total > [llength $reads]
            || ($total < [llength $reads] && [lindex $reads $total-1 0] eq [lindex $reads $total 0])} {
        error "$total reads given, which do not end a pattern of the [llength $reads] of the sequence"
    }
    set errors 0
    set least ""
    set worst {}
    foreach read [lrange $reads 0 $total-1] measured $values {
        lassign $read pattern pass row
        if {[llength $measured] != $columns} {
            error "read of $pattern pass $pass row $row has [llength $measured] columns"
        }
        for {set column 0} {$column < $columns} {incr column} {
            set difference [lindex $measured $column]
            set margin [expr {[bit $pattern $row $column] ? $difference : -$difference}]
            if {$margin <= 0} {
                incr errors
            }
            if {$least eq "" || $margin < $least} {
                set least $margin
                set worst [list $pattern $pass $row $column]
            }
        }
    }
    return [dict create errors $errors read_dv $least worst $worst]
}

# Read the column file that the bench wrote
#
# A bit line's row holds its ramp figure with the bench's periphery, the
# 8-cell bit line alone and the capacitor that stands for the other cells,
# each in fF, and the periphery row holds the periphery's own figure.
# Returns a dict by bit line of {line array load}, and periphery.
proc ishlobe::pattern::column {path} {
    variable columns
    set result [dict create]
    foreach entry [lines $path column 1] {
        lassign $entry number words
        set name [lindex $words 0]
        if {!(([regexp {^blb?[0-9]+$} $name] && [llength $words] == 4)
                || ($name eq "periphery" && [llength $words] == 2))} {
            error "line $number of $path is not a bit line or the periphery with its capacitances: [join $words]"
        }
        foreach word [lrange $words 1 end] {
            if {![string is double -strict $word] || $word <= 0} {
                error "line $number of $path holds '$word', which is not a positive number"
            }
        }
        if {[dict exists $result $name]} {
            error "line $number of $path repeats $name"
        }
        dict set result $name [lrange $words 1 end]
    }
    set names periphery
    for {set index 0} {$index < $columns} {incr index} {
        lappend names bl$index blb$index
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "$path has no line for $name"
        }
    }
    return $result
}
