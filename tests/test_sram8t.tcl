# 8T cell tests: the read bench, its second simulations and the read-port fault

package require ishlobe::sim

namespace eval sram8t_tests {
    variable cell cells/sram8t_cell.spice
    variable bench benches/sram8t_read.sp
    variable limits signoff/sram8t.limits.toml

    # The nodeset that stores Q = 0, and the one that stores Q = 1
    variable held {v(xdut.q)=0 v(xdut.qb)={vdd}}
    variable flipped {v(xdut.q)={vdd} v(xdut.qb)=0}
}

# Read a corner of the 8T table with its name
proc sram8t_tests::corner {name} {
    variable limits
    set corner [ishlobe::sim::corner $name $limits]
    dict set corner name $name
    return $corner
}

# Run the read bench, or a copy with its stored state flipped, and return its
# figures with the stored levels that it prints, in mV
proc sram8t_tests::read_run {name corner {state held}} {
    variable cell
    variable bench
    variable held
    variable flipped
    set text [ishlobe::sim::deck $corner [list $cell] $bench]
    if {$state eq "flipped"} {
        set at [string first $held $text]
        if {$at < 0 || [string first $held $text [expr {$at + 1}]] >= 0} {
            error "the read bench does not hold the nodeset '$held' once"
        }
        set text [string replace $text $at [expr {$at + [string length $held] - 1}] $flipped]
    }
    set output [ishlobe::sim::run $name $text]
    set result [dict create]
    foreach figure {read_current read_leakage} {
        dict set result $figure [ishlobe::sim::figure $output $figure]
    }
    foreach word {low high} {
        if {![regexp -line "^stored levels with RWL $word: Q (\\S+) mV, QB (\\S+) mV\\s*$" $output -> q qb]} {
            error "the read bench printed no stored levels with RWL $word"
        }
        dict set result q_$word $q
        dict set result qb_$word $qb
    }
    return $result
}

case sram8t read_bench_holds_q_low {
    set corner [sram8t_tests::corner tt]
    set figures [sram8t_tests::read_run sram8t/held_tt $corner]
    set vdd [expr {1000.0 * [dict get $corner vdd]}]
    foreach word {low high} {
        set q [dict get $figures q_$word]
        set qb [dict get $figures qb_$word]
        if {$q > 10 || $qb < $vdd - 10} {
            error "with RWL $word the cell stores Q $q mV and QB $qb mV, not Q = 0"
        }
    }
    if {[dict get $figures read_current] < 65} {
        error "read_current [dict get $figures read_current] uA at tt is under the limit"
    }
    note [format "%.2f uA, %.5f nA" [dict get $figures read_current] [dict get $figures read_leakage]]
}

# A bench whose stored state is flipped must read no current and leak less,
# so that a swapped state cannot pass for a read. At tt the drain junction of
# the read access device carries most of the leakage, which the state does not
# change, so the leakage is compared at ff_hot, where the channel carries it.
case sram8t flipped_state_reads_nothing {
    foreach name {tt ff_hot} {
        set corner [sram8t_tests::corner $name]
        set held [sram8t_tests::read_run sram8t/held_$name $corner]
        set flipped [sram8t_tests::read_run sram8t/flipped_$name $corner flipped]
        if {[dict get $flipped q_high] < 1000.0 * [dict get $corner vdd] - 10} {
            error "the flipped copy stores Q [dict get $flipped q_high] mV at $name, not Q = 1"
        }
        if {[dict get $flipped read_current] > 0.01} {
            error "the flipped cell reads [dict get $flipped read_current] uA at $name"
        }
        if {[dict get $flipped read_leakage] > [dict get $held read_leakage]} {
            error "the flipped cell leaks [dict get $flipped read_leakage] nA at $name, more than\
                [dict get $held read_leakage] nA with Q = 0"
        }
    }
    if {[dict get $flipped read_leakage] > [dict get $held read_leakage] / 5.0} {
        error "the flipped cell leaks [dict get $flipped read_leakage] nA at ff_hot, not under a fifth of\
            [dict get $held read_leakage] nA"
    }
    note [format "ff_hot %.4f against %.4f nA" [dict get $flipped read_leakage] [dict get $held read_leakage]]
}

# Second simulation of read_current: the time that the read port takes to
# discharge 100 fF on RBL by 200 mV, against the DC figure, within 10%
case sram8t read_current_against_transient {
    set corner [sram8t_tests::corner tt]
    set dc [dict get [sram8t_tests::read_run sram8t/held_tt $corner] read_current]
    set output [ishlobe::sim::simulate sram8t/transient_tt $corner [list $::sram8t_tests::cell] \
        tests/cases/sram8t_read_tran.sp]
    set transient [ishlobe::sim::figure $output tran_current]
    if {abs([ishlobe::sim::figure $output q_end]) > 50} {
        error "Q rose to [ishlobe::sim::figure $output q_end] mV during the read"
    }
    set ratio [expr {$transient / $dc}]
    if {abs($ratio - 1.0) > 0.10} {
        error [format "the transient gives %.2f uA against %.2f uA from the bench" $transient $dc]
    }
    note [format "%.2f against %.2f uA, ratio %.4f" $transient $dc $ratio]
}

# Second simulation of read_leakage: with RWL low and Q = 0 the read driver
# holds RN at VSS, so the leakage is the off current of one read access
# device with its drain at the supply, simulated alone, within 1%
case sram8t read_leakage_against_lone_device {
    foreach name {tt ff_hot} {
        set corner [sram8t_tests::corner $name]
        set bench [dict get [sram8t_tests::read_run sram8t/held_$name $corner] read_leakage]
        set output [ishlobe::sim::simulate sram8t/lone_$name $corner {} tests/cases/read_port_off_current.sp]
        set lone [ishlobe::sim::figure $output off_current]
        if {$lone <= 0 || abs($bench / $lone - 1.0) > 0.01} {
            error [format "the lone device leaks %.6g nA at %s against %.6g nA from the bench" $lone $name $bench]
        }
        lappend shown [format "%s %.5f nA" $name $lone]
    }
    note [join $shown ", "]
}

# The lone device must have the read width of the schematic, or the check above compares other devices
case sram8t lone_device_has_the_read_width {
    set widths [fault_tests::device_widths $::sram8t_tests::cell]
    set lone [read_text tests/cases/read_port_off_current.sp]
    if {![regexp -line {^XRA .* w=([0-9.]+) } $lone -> width]} {
        error "tests/cases/read_port_off_current.sp has no XRA with a width"
    }
    foreach device {XRD XRA} {
        if {[dict get $widths $device] != $width} {
            error "$device is [dict get $widths $device] um in the schematic and the lone device $width um"
        }
    }
}

case sram8t schematic_is_the_sized_cell {
    set widths [fault_tests::device_widths $::sram8t_tests::cell]
    set expected {XPU0 0.420 XPD0 0.420 XAX0 0.420 XPU1 0.420 XPD1 0.420 XAX1 0.420 XRD 0.595 XRA 0.595}
    if {$widths ne $expected} {
        error "schematic widths are $widths"
    }
    # the read driver's gate is QB, so RBL falls when Q holds 0
    if {![regexp -line {^XRD RN QB VSS VSS } [read_text $::sram8t_tests::cell]]} {
        error "XRD is not the read driver from RN to VSS under QB"
    }
}

case sram8t drawn_leaf_is_the_sized_cell {
    set gates [fault_tests::gate_widths layout/sram8t_cell.mag]
    if {$gates ne {nmos {0.420 0.420 0.420 0.420 0.595 0.595} pmos {0.420 0.420}}} {
        error "drawn gates are $gates"
    }
}

# Run the read bench at tt on the extracted leaf, whose nets Q and QB keep their labels
case sram8t extracted_read_bench_holds_q_low {
    lassign [run_command signoff extract signoff/sram8t.toml sram8t_cell] status log
    if {$status != 0 || ![string match "*wrote build/extracted/sram8t_cell.spice*" $log]} {
        error "signoff extract wrote no netlist: [first_line $log]"
    }
    set corner [sram8t_tests::corner tt]
    set text [ishlobe::sim::deck $corner {build/extracted/sram8t_cell.spice} $::sram8t_tests::bench]
    set output [ishlobe::sim::run sram8t/extracted_tt $text]
    set vdd [expr {1000.0 * [dict get $corner vdd]}]
    foreach word {low high} {
        if {![regexp -line "^stored levels with RWL $word: Q (\\S+) mV, QB (\\S+) mV\\s*$" $output -> q qb]} {
            error "the read bench printed no stored levels with RWL $word"
        }
        if {$q > 10 || $qb < $vdd - 10} {
            error "with RWL $word the extracted leaf stores Q at $q mV and QB at $qb mV"
        }
    }
    set current [ishlobe::sim::figure $output read_current]
    note "Q [format %.3f $q] mV with RWL high, read_current [format %.2f $current] uA"
}

case sram8t read_port_narrowed_patch {
    set folder [fault_tests::planted read_port_narrowed]
    fault_tests::schematic_widths $folder cells/sram8t_cell.spice {XRD 0.420 XRA 0.420}
    set gates [fault_tests::gate_widths $folder/layout/sram8t_cell.mag]
    if {$gates ne {nmos {0.420 0.420 0.420 0.420 0.420 0.420} pmos {0.420 0.420}}} {
        error "the faulted leaf has gates $gates"
    }
    foreach path {layout/sram6t_cell.mag cells/sram6t_cell.spice layout/array.tcl} {
        if {[read_text $folder/$path] ne [read_text $path]} {
            error "the read-port patch changes $path"
        }
    }
}

# The strap must join the RN contact to the local interconnect of the RBL contacts
case sram8t read_port_bypassed_patch {
    set folder [fault_tests::planted read_port_bypassed]
    set faulted [read_text $folder/cells/sram8t_cell.spice]
    foreach line {"XRD RBL QB VSS VSS " "XRA RBL RWL RBL VSS "} {
        if {[string first $line $faulted] < 0} {
            error "the faulted schematic has no line starting '$line'"
        }
    }
    fault_tests::schematic_widths $folder cells/sram8t_cell.spice {}
    if {[fault_tests::gate_widths $folder/layout/sram8t_cell.mag] ne [fault_tests::gate_widths layout/sram8t_cell.mag]} {
        error "the bypass changes a gate of the leaf"
    }

    set drawn [split [read_text layout/sram8t_cell.mag] \n]
    set added {}
    foreach line [split [read_text $folder/layout/sram8t_cell.mag] \n] {
        if {$line ni $drawn} {
            lappend added $line
        }
    }
    if {[llength $added] != 1 || ![regexp {^rect (\d+) (\d+) (\d+) (\d+)$} [lindex $added 0] -> x1 y1 x2 y2]} {
        error "the bypass adds '$added', not one rectangle"
    }
    set text [read_text layout/sram8t_cell.mag]
    if {![regexp {rlabel locali (\d+) (\d+) (\d+) (\d+) 0 RN} $text -> nx1 ny1 nx2 ny2]} {
        error "the drawn leaf has no RN label on local interconnect"
    }
    if {![regexp "<< locali >>\n(rect \[^\n\]*\n)*rect 217 227 319 243\n" $text]} {
        error "the drawn leaf has no local interconnect under the RBL contacts where the strap expects it"
    }
    if {!($x1 < $nx2 && $x2 > $nx1 && $y1 == $ny2 && $y2 == 227 && $x1 >= 217 && $x2 <= 319)} {
        error "the strap $x1 $y1 $x2 $y2 misses the RN contact or the RBL contacts"
    }
    note "strap $x1 $y1 $x2 $y2 across XRA"
}
