#!/usr/bin/env tclsh
# Pattern bench writer
#
# Usage: tclsh benches/pattern_deck.tcl [OUTPUT]
# Types out benches/pattern.sp from the sequence and timing of ishlobe::pattern.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ishlobe::pattern

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh benches/pattern_deck.tcl \[OUTPUT\]"
    exit 2
}
set output [lindex $argv 0]
if {$output eq ""} {
    set output [file join $root benches pattern.sp]
}

namespace eval deck {
    namespace upvar ::ishlobe::pattern rows rows columns columns edge edge \
        precharge precharge wordline wordline drive drive slot slot patterns patterns

    # bench devices, widths in um
    variable precharge_width 8
    variable driver_width 2

    # column ramp: current, the window under the supply (V), and the run (ns)
    #
    # The slowest line leaves the window by 0.103 ns (8.17 fF at ss_hot), and
    # every step after that costs as much as a step of the pattern run.
    variable ramp_current 20u
    variable ramp_window {0.05 0.25}
    variable ramp_stop 0.14

    # longest step of the pattern run (ns)
    #
    # A bit line that a write pulled to 0 is precharged again in 0.5 ns, and a
    # longer step leaves its level at the next strobe a few mV off: at ss_cold,
    # 0.4 ns put the first read after a write 5.75 mV off a run in 10 ps steps,
    # and 0.1 ns kept every strobe within 0.05 mV of the deck with pulse and
    # PWL sources.
    variable step_limit 0.1

    # cells of a column that the array does not hold
    variable column_cells 128
}

# Format a time in ns
proc deck::ns {value} {
    return [format %.3fn $value]
}

# List every bit line, BL before BLB in each column
proc deck::bitlines {} {
    variable columns
    set result {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend result bl$column blb$column
    }
    return $result
}

# Give the parity of a bit line's column
proc deck::parity {line} {
    regexp {([0-9]+)$} $line -> column
    return [expr {$column % 2 ? "odd" : "even"}]
}

# Format a waveform from its value at 0 and its later corners as pwl() arguments
#
# pwl() carries the last segment's slope on past its last point, so the
# waveform is held flat to the end of the run.
proc deck::points {initial pairs} {
    set fields [list 0 $initial]
    set value $initial
    foreach {time value} $pairs {
        lappend fields [ns $time] $value
    }
    lappend fields [ns [ishlobe::pattern::stop]] $value
    return [join $fields {, }]
}

# Give the source of one word line
proc deck::wordline_source {row} {
    variable edge
    variable wordline
    set pairs {}
    set index 0
    foreach entry [ishlobe::pattern::slots] {
        if {[lindex $entry 3] == $row} {
            set rise [expr {[ishlobe::pattern::start $index] + [lindex $wordline 0]}]
            set fall [expr {$rise + $edge + [lindex $wordline 1]}]
            lappend pairs $rise 0 [expr {$rise + $edge}] {{vdd}} $fall {{vdd}} [expr {$fall + $edge}] 0
        }
        incr index
    }
    return "BWL$row wl$row 0 V=pwl(time, [points 0 $pairs])"
}

# Give the source of one write-driver gate
#
# The driver of BL pulls it low where the row's bit is 0, and the driver of
# BLB where it is 1.
proc deck::driver_source {line} {
    variable drive
    variable edge
    regexp {^(blb?)([0-9]+)$} $line -> side column
    set pairs {}
    set index 0
    foreach entry [ishlobe::pattern::slots] {
        lassign $entry kind pattern pass row
        if {$kind eq "write"} {
            set bit [ishlobe::pattern::bit $pattern $row $column]
            if {($side eq "bl") == ($bit == 0)} {
                set rise [expr {[ishlobe::pattern::start $index] + [lindex $drive 0]}]
                set fall [expr {$rise + $edge + [lindex $drive 1]}]
                lappend pairs $rise 0 [expr {$rise + $edge}] {{vdd}} $fall {{vdd}} [expr {$fall + $edge}] 0
            }
        }
        incr index
    }
    return "BWR_[string toupper $line] wr_$line 0 V=pwl(time, [points 0 $pairs])"
}

# Give the source whose corners force the time points of the word lines' rise
#
# A read's difference at the strobe follows the precharged level and the rise
# of the word line, so those corners get a time point each. The precharge
# clock is a pulse source and gets them by itself.
proc deck::timing_source {} {
    variable edge
    variable wordline
    set fields {0 0}
    for {set index 0} {$index < [llength [ishlobe::pattern::slots]]} {incr index} {
        set rise [expr {[ishlobe::pattern::start $index] + [lindex $wordline 0]}]
        lappend fields [ns $rise] 0 [ns [expr {$rise + $edge}]] 1
    }
    return "VRISE rise 0 PWL([join $fields])"
}

# Give the time in ns at which the run stops after a pattern
#
# ngspice puts a breakpoint at the time of a stop given before the run, so
# the stop falls on the precharge clock's first corner in the next pattern,
# where the run has a time point already, and the steps stay those of a run
# without stops. The deck asks for time > T, since the point that lands on T
# can differ from it in the last bits and time = T would then never hold.
proc deck::pattern_end {pattern} {
    variable precharge
    set index 0
    foreach entry [ishlobe::pattern::slots] {
        incr index
        if {[lindex $entry 1] eq $pattern} {
            set next $index
        }
    }
    return [expr {[ishlobe::pattern::start $next] + [lindex $precharge 0]}]
}

# Give the control lines that sample a pattern's reads and judge them
#
# A resume with no run stopped starts the transient again from 0, so a run
# that went past a stop ends the pattern run with an error.
proc deck::pattern_sample {pattern} {
    variable columns
    variable patterns
    variable slot
    set reads [lsearch -all -inline -index 0 [ishlobe::pattern::reads] $pattern]
    set last [expr {$pattern eq [lindex $patterns end]}]

    # check the stop
    #
    # A stopped run ends within a step of its stop time. The check looks a
    # slot past that and not for the end of the run, whose last point can
    # fall short of the set end in the last bits.
    set lines [list "setplot \$pattern_run"]
    if {!$last} {
        set stop [pattern_end $pattern]
        lappend lines "if vecmax(time) gt [ns [expr {$stop + $slot}]]" \
            "  echo \"Error: the pattern run went on past [ns $stop] without stopping\"" \
            "  set halted = 1" \
            "end"
    }

    # sample the strobes
    for {set column 0} {$column < $columns} {incr column} {
        lappend lines "let dv$column = 1000 * (v(bl$column) - v(blb$column))"
    }
    lappend lines "compose strobe values [join [lmap read $reads {ns [lindex $read 3]}]]" \
        "setplot new" \
        "let times = {\$pattern_run}.strobe" \
        "setscale times"
    set fields {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend lines "let strobe$column = interpolate({\$pattern_run}.dv$column)"
        lappend fields strobe$column
    }
    lappend lines "wrdata strobes.txt [join $fields]"
    if {$pattern eq [lindex $patterns 0]} {
        lappend lines "set appendwrite"
    }
    if {$last} {
        return $lines
    }

    # judge the reads
    for {set column 0} {$column < $columns} {incr column} {
        set signs [lmap read $reads {
            expr {[ishlobe::pattern::bit $pattern [lindex $read 2] $column] ? "1" : "(-1)"}
        }]
        lappend lines "compose sign$column values [join $signs]"
    }
    lappend lines "let wrong = 0"
    for {set column 0} {$column < $columns} {incr column} {
        lappend lines "let wrong = wrong + (vecmin(sign$column * strobe$column) le 0)"
    }
    lappend lines "if wrong > 0" \
        "  echo \"stopped after $pattern\" >> strobes.txt" \
        "  set halted = 1" \
        "end"
    return $lines
}

# Type out the deck
proc deck::text {} {
    variable rows
    variable columns
    variable edge
    variable precharge
    variable wordline
    variable slot
    variable precharge_width
    variable driver_width
    variable ramp_current
    variable ramp_window
    variable ramp_stop
    variable step_limit
    variable column_cells
    variable patterns

    set lines [list "Write and read patterns of the 8x8 array" \
        "* Generated by benches/pattern_deck.tcl from the sequence of tcl/ishlobe/pattern.tcl, do not edit" \
        ".param vdd=1.8" \
        ".csparam supply={vdd}" \
        ".param ramp_current=$ramp_current" \
        ".csparam ramp={ramp_current}" \
        ".param ramp_even={ramp_current}" \
        ".param ramp_odd=0" \
        "* KLU, because the default Sparse solver spends most of a run factoring the extracted array's matrix" \
        ".option klu"]
    foreach line [bitlines] {
        lappend lines ".param load_$line=1a"
    }

    # array
    set ports [bitlines]
    for {set row 0} {$row < $rows} {incr row} {
        lappend ports wl$row
    }
    lappend lines "" "* supplies and the array" "VDD vdd 0 {vdd}" "VSS vss 0 0" \
        "xarray $ports vdd vss sram6t_array"

    # word lines
    lappend lines "" "* word lines, one slot in eight each" \
        "* Behavioural, because ngspice restarts the step at every corner of a pulse or PWL source."
    for {set row 0} {$row < $rows} {incr row} {
        lappend lines [wordline_source $row]
    }

    # precharge
    set delay [expr {[ishlobe::pattern::start 0] + [lindex $precharge 0]}]
    lappend lines "" "* precharge, low at the start of every slot" \
        "VPCB pcb 0 PULSE({vdd} 0 [ns $delay] [ns $edge] [ns $edge] [ns [lindex $precharge 1]] [ns $slot])"
    foreach line [bitlines] {
        lappend lines "XPRE_[string toupper $line] $line pcb vdd vdd sky130_fd_pr__pfet_01v8 w=$precharge_width l=0.15"
    }

    # write drivers
    lappend lines "" "* write drivers, behavioural as the word lines"
    foreach line [bitlines] {
        lappend lines [driver_source $line] \
            "XWR_[string toupper $line] $line wr_$line vss vss sky130_fd_pr__nfet_01v8 w=$driver_width l=0.15"
    }

    # timing
    lappend lines "" "* time points on the rise of every word line, on a node of its own" \
        [timing_source]

    # column loads and ramp sinks
    lappend lines "" "* the other cells of each column, set from the ramp" 
    foreach line [bitlines] {
        lappend lines "CLOAD_[string toupper $line] $line 0 {load_$line}"
    }
    lappend lines "" "* ramp sinks, on in the first two runs only"
    foreach line [bitlines] {
        lappend lines "IRAMP_[string toupper $line] $line 0 {ramp_[parity $line]}"
    }

    # periphery alone
    lappend lines "" "* a copy of one bit line's periphery, whose figure the ramp takes off" \
        "XPRE_PERIPHERY periphery pcb vdd vdd sky130_fd_pr__pfet_01v8 w=$precharge_width l=0.15" \
        "XWR_PERIPHERY periphery vss vss vss sky130_fd_pr__nfet_01v8 w=$driver_width l=0.15" \
        "IRAMP_PERIPHERY periphery 0 {ramp_even}"

    set held {}
    foreach line [list {*}[bitlines] periphery] {
        lappend held "v($line)={vdd}"
    }
    lappend lines "" "* bit lines start at the supply" ".ic [join $held]"

    # control: ramp
    lassign $ramp_window near far
    set scale [expr {$column_cells / double($rows) - 1}]
    lappend lines "" ".control" "set wr_singlescale" \
        "save [lmap line [list {*}[bitlines] periphery] {string cat v( $line )}]" \
        "let near = supply - $near" \
        "let far = supply - $far"
    # The sinks and loads are switched between runs by alter, which sets an
    # element of the circuit as it stands. alterparam needs a reset, which
    # expands the netlist again, about 4 s a run.
    foreach group {even odd} {
        set ramped [lsearch -all -inline -regexp [bitlines] [expr {$group eq "even" ? {[02468]$} : {[13579]$}}]]
        if {$group eq "even"} {
            lappend ramped periphery
            lappend lines "" "* ramp the bit lines of even columns down with a known current, word lines low"
        } else {
            lappend lines "" "* then those of odd columns, so that no neighbour moves with a ramped line"
            foreach line [list {*}[bitlines] periphery] {
                set current [expr {$line ne "periphery" && [parity $line] eq "odd" ? $ramp_current : 0}]
                lappend lines "alter iramp_$line = $current"
            }
        }
        lappend lines "tran 1p [ns $ramp_stop]"
        foreach line $ramped {
            lappend lines "meas tran fall_$line trig v($line) val=\$&near fall=1 targ v($line) val=\$&far fall=1" \
                "let line_$line = 1e15 * ramp * fall_$line / [expr {$far - $near}]"
        }

        # control: loads
        if {$group eq "even"} {
            lappend lines "" "* take off the periphery and scale each bit line to the cells that are not here" \
                "set periphery = \$&line_periphery" \
                "echo \"# bit line, ramp figure, 8-cell line, load (fF)\" > column.txt" \
                "echo \"periphery \$periphery\" >> column.txt"
            set ramped [lrange $ramped 0 end-1]
        }
        foreach line $ramped {
            lappend lines "let array_$line = line_$line - \$periphery" \
                "let cload_$line = $scale * array_$line" \
                "let farad_$line = 1e-15 * cload_$line" \
                "alter cload_$line = \$&farad_$line" \
                "echo \"$line \$&line_$line \$&array_$line \$&cload_$line\" >> column.txt"
        }
    }

    # control: pattern run
    lappend lines "" "* write and read every pattern, and stop after the first that reads a bit wrong"
    foreach line [bitlines] {
        if {[parity $line] eq "odd"} {
            lappend lines "alter iramp_$line = 0"
        }
    }
    set first [lindex $patterns 0]
    set last [lindex $patterns end]
    lappend lines "set halted = 0" "stop when time > [ns [pattern_end $first]]" \
        "tran 100p [ns [ishlobe::pattern::stop]] 0 [ns $step_limit]" \
        "set pattern_run = \$curplot" \
        "" "* sample the reads of $first at the strobes, linearly as meas does" \
        {*}[pattern_sample $first]
    # delete all takes off the save list too, which the run read when it
    # started and does not read again on a resume.
    foreach pattern [lrange $patterns 1 end] {
        set body [list "delete all"]
        if {$pattern ne $last} {
            lappend body "stop when time > [ns [pattern_end $pattern]]"
        }
        lappend body "resume" {*}[pattern_sample $pattern]
        lappend lines "" "* run on through $pattern and sample its reads, unless a pattern failed" \
            "if \$halted = 0" {*}[lmap line $body {string cat "  " $line}] "end"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

set channel [open $output w]
puts -nonewline $channel [deck::text]
close $channel
puts "pattern_deck.tcl: wrote $output"
