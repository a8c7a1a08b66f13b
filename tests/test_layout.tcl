# Layout label tests
package require ishlobe::layout

# extract the drawn cell and check its storage labels
case layout storage_labels {
    set log [exec signoff extract signoff/sram6t.toml sram6t_cell 2>@1]
    if {![string match "*wrote build/extracted/sram6t_cell.spice*" $log]} {
        error "signoff extract wrote no netlist: $log"
    }
    ishlobe::layout::storage_nodes build/extracted/sram6t_cell.spice
}

case layout schematic_labels {
    ishlobe::layout::storage_nodes cells/sram6t_cell.spice
}

case layout swapped_labels_fail {
    expect_error {ishlobe::layout::storage_nodes tests/cases/labels_swapped.spice} \
        "BL reaches net qb*"
}

case layout missing_label_fails {
    expect_error {ishlobe::layout::storage_nodes tests/cases/labels_missing.spice} \
        "BL reaches net a_25_41#*"
}

case layout garbled_netlist_fails {
    expect_error {ishlobe::layout::storage_nodes tests/cases/labels_garbled.spice} \
        "short device line*"
}

case layout missing_netlist_fails {
    expect_error {ishlobe::layout::storage_nodes tests/cases/no_such_netlist.spice} \
        "netlist * is missing"
}

namespace eval fault_tests {}

# Apply a fault patch to copies of the files it touches and return the copy's folder
proc fault_tests::planted {name} {
    set folder [file normalize build/tests/faults/$name]
    file delete -force $folder
    foreach path {layout/sram6t_cell.mag cells/sram6t_cell.spice layout/sram8t_cell.mag cells/sram8t_cell.spice layout/array.tcl} {
        file mkdir [file join $folder [file dirname $path]]
        file copy $path [file join $folder $path]
    }
    set patch [file normalize tests/faults/$name.patch]
    # keep git from finding the project's repository above the copy, where it would skip every path
    set ::env(GIT_CEILING_DIRECTORIES) [file dirname $folder]
    lassign [run_command git -C $folder apply $patch] status output
    unset ::env(GIT_CEILING_DIRECTORIES)
    if {$status != 0} {
        error "tests/faults/$name.patch does not apply to the drawn leaf or the cells: [first_line $output]"
    }
    return $folder
}

# Read the gate widths of a leaf layout in um, sorted, as {nmos {...} pmos {...}}
proc fault_tests::gate_widths {path} {
    set widths [dict create nmos {} pmos {}]
    set layer ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[dict exists $widths $layer] && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend widths $layer [format %.3f [expr {($x2 - $x1) * 0.005}]]
        }
    }
    dict for {layer list} $widths {
        dict set widths $layer [lsort -real $list]
    }
    return $widths
}

# Read the device widths of the leaf schematic as a dict
proc fault_tests::device_widths {path} {
    set widths [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(X\S+) .* w=([0-9.]+) } $line -> device width]} {
            dict set widths $device [format %.3f $width]
        }
    }
    return $widths
}

# Check that a planted fault sets the named devices of a schematic to a
# width, as {device width ...}, and leaves every other device as drawn
proc fault_tests::schematic_widths {folder path changed} {
    set drawn [device_widths $path]
    set faulted [device_widths $folder/$path]
    dict for {other value} $drawn {
        set expected $value
        if {[dict exists $changed $other]} {
            set expected [dict get $changed $other]
        }
        if {[dict get $faulted $other] ne $expected} {
            error "$other is at [dict get $faulted $other] um in the faulted schematic, expected $expected um"
        }
    }
    return $drawn
}

# Check that a planted leaf fault changes one device, in layout and schematic alike
proc fault_tests::one_device {name device width nmos} {
    set folder [planted $name]
    set drawn [schematic_widths $folder cells/sram6t_cell.spice [list $device $width]]
    set gates [gate_widths $folder/layout/sram6t_cell.mag]
    if {[dict get $gates nmos] ne $nmos} {
        error "faulted layout has nmos gates [dict get $gates nmos] um, expected $nmos"
    }
    if {[dict get $gates pmos] ne [dict get [gate_widths layout/sram6t_cell.mag] pmos]} {
        error "faulted layout changes a pmos gate"
    }
    note "$device [dict get $drawn $device] -> $width um"
}

case layout drawn_leaf_is_cell_m {
    set gates [fault_tests::gate_widths layout/sram6t_cell.mag]
    if {$gates ne {nmos {0.420 0.420 0.490 0.490} pmos {0.420 0.420}}} {
        error "drawn gates are $gates"
    }
    set devices [fault_tests::device_widths cells/sram6t_cell.spice]
    if {$devices ne {XPU0 0.420 XPD0 0.490 XAX0 0.420 XPU1 0.420 XPD1 0.490 XAX1 0.420}} {
        error "schematic widths are $devices"
    }
}

case layout access_widened_patch {
    fault_tests::one_device access_widened XAX0 0.980 {0.420 0.490 0.490 0.980}
}

case layout pulldown_narrowed_patch {
    fault_tests::one_device pulldown_narrowed XPD0 0.420 {0.420 0.420 0.420 0.490}
}

case layout broken_cell_patch {
    set folder [fault_tests::planted broken_cell]
    foreach path {layout/sram6t_cell.mag cells/sram6t_cell.spice} {
        if {[read_text $folder/$path] ne [read_text $path]} {
            error "the broken-cell patch changes $path"
        }
    }

    # the strap must overlap the source pad and touch the Q row of the drawn leaf
    if {![regexp {slot_rect 5 2 (\d+) (-?\d+) (\d+) (\d+)\]} [read_text $folder/layout/array.tcl] -> x1 y1 x2 y2]} {
        error "the patched array script paints no strap in row 5, column 2"
    }
    set text [read_text layout/sram6t_cell.mag]
    foreach {what rect} {"source pad" "rect 137 -17 153 17" "Q row" "rect 137 69 298 103"} {
        if {![regexp "<< locali >>\n(rect \[^\n\]*\n)*$rect\n" $text]} {
            error "the drawn leaf has no local interconnect of the $what where the strap expects it ($rect)"
        }
    }
    if {!($x1 < 153 && $x2 > 137 && $y1 <= -17 && $y2 == 69 && $x1 < 298 && $x2 > 137)} {
        error "the strap $x1 $y1 $x2 $y2 misses the source pad or the Q row"
    }
}

case layout unknown_patch_fails {
    expect_error {fault_tests::planted nokit_fault} "tests/faults/nokit_fault.patch does not apply*"
}
