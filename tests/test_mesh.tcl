# Mesh resistance tests

package require ishlobe::mesh
package require ishlobe::sim

namespace eval mesh_tests {
    variable extracted tests/cases/mesh_inverter.spice
    variable schematic tests/cases/mesh_inverter_schematic.spice
    variable tech tests/cases/mesh_contacts.tech
    variable scratch build/tests/mesh

    # The VSS bridge has 100 and 200 ohm from VSS, 400 and 500 ohm to the
    # source and 300 ohm across. With R1..R5 in that order,
    # R = (R1 R2 (R3 + R4) + R3 R4 (R1 + R2) + R5 (R1 + R3) (R2 + R4))
    #     / ((R1 + R2) (R3 + R4) + R5 (R1 + R2 + R3 + R4))
    #   = (18e6 + 60e6 + 105e6) / (270e3 + 360e3) = 290.476 ohm.
    variable bridge [expr {183000.0 / 630.0}]

    # Net, device, terminal, ohm, contact of the test technology file
    variable expected [list \
        a xn gate 150.0 50.0 \
        a xp gate 150.0 50.0 \
        vdd xp bulk 500.0 100.0 \
        vdd xp source 1300.0 300.0 \
        vss xn bulk 1000.0 300.0 \
        vss xn source $bridge 100.0 \
        y xn drain 200.0 100.0 \
        y xp drain 350.0 300.0]
}

# Compare two resistances in ohm
proc mesh_tests::near {label value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "$label is [format %.6f $value] ohm, expected [format %.6f $expected] ohm within $tolerance"
    }
}

# Write a changed copy of a case file into the scratch folder
proc mesh_tests::variant {name source changes} {
    variable scratch
    file mkdir $scratch
    set text [string map $changes [read_text $source]]
    if {$text eq [read_text $source]} {
        error "the changes leave $source as it is"
    }
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Solve the table of a netlist pair with the test technology file
proc mesh_tests::table {{extracted ""} {schematic ""}} {
    variable tech
    if {$extracted eq ""} {
        set extracted $mesh_tests::extracted
    }
    if {$schematic eq ""} {
        set schematic $mesh_tests::schematic
    }
    return [ishlobe::mesh::table [ishlobe::mesh::read $extracted] [ishlobe::mesh::read $schematic] $tech]
}

# Compare a table with the hand answers
proc mesh_tests::check_table {rows} {
    variable expected
    if {[llength $rows] != [llength $expected] / 5} {
        error "[llength $rows] rows, expected [expr {[llength $expected] / 5}]"
    }
    foreach row $rows {net device role ohms contact} $expected {
        set label [dict get $row net]:[dict get $row device].[dict get $row role]
        if {$label ne "$net:$device.$role"} {
            error "row $label, expected $net:$device.$role"
        }
        foreach {key value} [list ohms $ohms contact $contact rest [expr {$ohms - $contact}]] {
            if {abs([dict get $row $key] - $value) > 1e-6} {
                error "$label $key is [dict get $row $key], expected $value"
            }
        }
    }
}

# values and networks

case mesh values_in_engineering_notation {
    foreach {text expected} {10 10.0 1k 1e3 2.2K 2.2e3 1.5meg 1.5e6 100m 0.1 4.7kohm 4.7e3 1e3 1e3 .5 0.5 3u 3e-6} {
        set value [ishlobe::mesh::value $text]
        if {abs($value - $expected) > 1e-9 * $expected} {
            error "'$text' reads as $value, expected $expected"
        }
    }
    foreach text {abc 1x 1e400 {} 1.2.3 nan} {
        expect_error {ishlobe::mesh::value $text} "MESH_VALUE:*"
    }
}

case mesh series_pair {
    set netlist [ishlobe::mesh::read $mesh_tests::extracted]
    set ohms [ishlobe::mesh::resistance $netlist VDD [ishlobe::mesh::terminal $netlist X1 drain]]
    mesh_tests::near "VDD to X1.drain" $ohms 1300.0 1e-6
    note "[format %.1f $ohms] ohm"
}

case mesh parallel_pair_both_orders {
    set netlist [ishlobe::mesh::read $mesh_tests::extracted]
    set forward [ishlobe::mesh::resistance $netlist Y Y__label1xt0]
    set backward [ishlobe::mesh::resistance $netlist Y__label1xt0 Y]
    mesh_tests::near "Y to X0.drain" $forward 200.0 1e-9
    mesh_tests::near "X0.drain to Y" $backward 200.0 1e-9
}

case mesh bridge_is_no_one_resistor {
    set netlist [ishlobe::mesh::read $mesh_tests::extracted]
    set ohms [ishlobe::mesh::resistance $netlist VSS [ishlobe::mesh::terminal $netlist X0 source]]
    mesh_tests::near "VSS to X0.source" $ohms $mesh_tests::bridge 1e-6
    foreach resistor [dict get $netlist resistors] {
        if {abs([lindex $resistor 2] - $ohms) < 1.0} {
            error "the bridge gives [lindex $resistor 3]'s value"
        }
    }
    note "[format %.3f $ohms] ohm"
}

case mesh bridge_node_order {
    # Give every resistor with its nodes the other way round
    set text [read_text $mesh_tests::extracted]
    set lines [lmap line [split $text \n] {
        if {[regexp {^(Rw\d+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> name first second value]} {
            set line "$name $second $first $value"
        }
        set line
    }]
    set path [mesh_tests::variant reversed.spice $mesh_tests::extracted [list $text [join $lines \n]]]
    mesh_tests::check_table [mesh_tests::table $path]
}

case mesh inverter_table {
    set rows [mesh_tests::table]
    mesh_tests::check_table $rows
    note [join [lmap row $rows {format "%s %s.%s %.1f" [dict get $row net] [dict get $row device] \
        [dict get $row role] [dict get $row ohms]}] ", "]
}

case mesh drain_and_source_both_orders {
    # The case file has the pfet's drain and source the other way round from
    # the schematic, so this copy puts them in the schematic's order.
    set path [mesh_tests::variant ordered.spice $mesh_tests::extracted \
        {"X1 VDD__label2xt0 A__label0xt1 Y__label1xt1" "X1 Y__label1xt1 A__label0xt1 VDD__label2xt0"}]
    mesh_tests::check_table [mesh_tests::table $path]
    set matched [ishlobe::mesh::match [ishlobe::mesh::read $path] [ishlobe::mesh::read $mesh_tests::schematic]]
    if {[dict get $matched xp terminals source] ne "vdd__label2xt0"} {
        error "XP.source is [dict get $matched xp terminals source]"
    }
}

case mesh width_tolerance {
    # The limit is 1% of the larger width, 0.4242 um for 0.42 um
    set inside [mesh_tests::variant width_inside.spice $mesh_tests::extracted {"w=0.42 l" "w=0.4241 l"}]
    mesh_tests::check_table [mesh_tests::table $inside]
    set outside [mesh_tests::variant width_outside.spice $mesh_tests::extracted {"w=0.42 l" "w=0.4243 l"}]
    expect_error {mesh_tests::table $outside} "MESH_DEVICE: schematic device xn matches none*"
}

case mesh smallest_resistor {
    set small [mesh_tests::variant small.spice $mesh_tests::extracted {"Rw12 A A__label0xt0 150" "Rw12 A A__label0xt0 1m"}]
    set ohms [ishlobe::mesh::resistance [ishlobe::mesh::read $small] A A__label0xt0]
    mesh_tests::near "A to X0.gate" $ohms 1e-3 1e-12
}

# Kept VSS, n0 and the source, the inner node n1 is a star of 200 ohm to VSS,
# 300 ohm to n0 and 500 ohm to the source. With P = 200*300 + 300*500 +
# 500*200 = 310000, it becomes 620, 1033.333 and 1550 ohm between the kept
# nodes, in parallel with the 100 and 400 ohm resistors already there.
case mesh bridge_reduced {
    set netlist [ishlobe::mesh::read $mesh_tests::extracted]
    set network [ishlobe::mesh::reduce $netlist VSS {VSS__label3xn0 VSS__label3xt0}]
    set expected [list \
        vss vss__label3xn0 [expr {1.0 / (1.0 / 100 + 1.0 / 620)}] \
        vss vss__label3xt0 [expr {310000.0 / 300}] \
        vss__label3xn0 vss__label3xt0 [expr {1.0 / (1.0 / 400 + 1.0 / 1550)}]]
    if {[llength $network] != 3} {
        error "[llength $network] resistors: $network"
    }
    foreach resistor $network {first second ohms} $expected {
        if {[lrange $resistor 0 1] ne [list $first $second]} {
            error "resistor [lrange $resistor 0 1], expected $first $second"
        }
        mesh_tests::near "$first to $second" [lindex $resistor 2] $ohms 1e-6
    }

    # The whole bridge kept is the bridge as drawn
    set whole [ishlobe::mesh::reduce $netlist VSS {VSS__label3xn0 VSS__label3xn1 VSS__label3xt0}]
    set values [lsort -real [lmap resistor $whole {lindex $resistor 2}]]
    foreach value $values wanted {100 200 300 400 500} {
        mesh_tests::near "bridge resistor" $value $wanted 1e-6
    }

    # Two parallel resistors kept become one
    set pair [ishlobe::mesh::reduce $netlist Y {Y__label1xt0 Y__label1xt1}]
    if {[llength $pair] != 2} {
        error "the Y net reduces to [llength $pair] resistors"
    }
    mesh_tests::near "Y to X0.drain" [lindex $pair 0 2] 200.0 1e-9
    note "[join [lmap resistor $network {format %.3f [lindex $resistor 2]}] {, }] ohm"
}

# A floating pair of nodes leaves a zero pivot. solvePGauss stops with an
# ARITH error on the first right-hand side and returns Inf on the second.
case mesh singular_network_fails {
    set floating {{0.01 -0.01} {-0.01 0.01}}
    foreach vector {{1.0 -1.0} {1.0 0.0}} {
        expect_error {ishlobe::mesh::solve $floating $vector} "MESH_SINGULAR: *"
    }
    expect_error {ishlobe::mesh::solve {{1.0 2.0} {2.0 4.0}} {1.0 2.0}} "MESH_SINGULAR: *"
    expect_error {ishlobe::mesh::solve {{0.0}} {1.0}} "MESH_SINGULAR: *"

    # A grounded pair still solves
    set voltages [ishlobe::mesh::solve {{0.03 -0.01} {-0.01 0.01}} {0.0 1.0}]
    mesh_tests::near "far node" [lindex $voltages 1] 150.0 1e-9
}

case mesh reduce_unreachable {
    set netlist [ishlobe::mesh::read tests/cases/mesh_unreachable.spice]
    expect_error {ishlobe::mesh::reduce $netlist VSS {VSS__label3xt1 VSS__label3xt0}} \
        "MESH_UNREACHABLE: node vss__label3xt0 is not joined to vss*"
    expect_error {ishlobe::mesh::reduce $netlist nowhere {VSS__label3xt1}} "MESH_NODE: node nowhere*"
}

case mesh contacts_of_first_style {
    set contacts [ishlobe::mesh::contacts $mesh_tests::tech]
    foreach {type ohms} {ndc 100.0 nsc 100.0 pdc 300.0 psc 300.0 pc 50.0} {
        if {[dict get $contacts $type] != $ohms} {
            error "$type is [dict get $contacts $type] ohm, expected $ohms"
        }
    }
}

case mesh contacts_of_kit {
    set contacts [ishlobe::mesh::contacts]
    foreach type {ndc nsc pdc psc pc} {
        if {![string is double -strict [dict get $contacts $type]] || [dict get $contacts $type] <= 0} {
            error "kit contact $type is '[dict get $contacts $type]'"
        }
    }
    note "ndc [dict get $contacts ndc], pdc [dict get $contacts pdc], pc [dict get $contacts pc] ohm"
}

# bad inputs

case mesh missing_file {
    expect_error {ishlobe::mesh::read tests/cases/no_such_mesh.spice} "MESH_FILE: no netlist*"
    expect_error {ishlobe::mesh::contacts tests/cases/no_such.tech} "MESH_TECH: no technology file*"

    # A file that is no netlist
    expect_error {ishlobe::mesh::read tests/cases/mesh_contacts.tech} "MESH_SYNTAX:*"
    expect_error {ishlobe::mesh::read tests/cases/pattern_strobes.txt} "MESH_SYNTAX:*"
}

case mesh garbled_resistor_line {
    foreach {name line} {
        no_value "Rw4 VSS__label3xn1 VSS__label3xt0"
        two_values "Rw4 VSS__label3xn1 VSS__label3xt0 5e2 7"
    } {
        set path [mesh_tests::variant $name.spice $mesh_tests::extracted [list "Rw4 VSS__label3xn1 VSS__label3xt0 5e2" $line]]
        expect_error {ishlobe::mesh::read $path} "MESH_SYNTAX: line 11 is no resistor*"
    }
}

case mesh value_not_a_number {
    set path [mesh_tests::variant not_number.spice $mesh_tests::extracted {"Rw3 VSS__label3xn0 VSS__label3xt0 400.0" "Rw3 VSS__label3xn0 VSS__label3xt0 4OO"}]
    expect_error {ishlobe::mesh::read $path} "MESH_VALUE: line 10: resistor rw3 has value '4oo', not a number"
}

case mesh zero_and_negative_resistors {
    foreach value {0 -5 0.0k} {
        set path [mesh_tests::variant value.spice $mesh_tests::extracted [list "Rw8 VDD VDD__label2xt1 500" "Rw8 VDD VDD__label2xt1 $value"]]
        expect_error {ishlobe::mesh::read $path} "MESH_VALUE: line 17: resistor rw8 is $value ohm, not above zero"
    }
}

case mesh unknown_device_and_node {
    set netlist [ishlobe::mesh::read $mesh_tests::extracted]
    expect_error {ishlobe::mesh::terminal $netlist X7 source} "MESH_DEVICE: no device x7*"
    expect_error {ishlobe::mesh::terminal $netlist X0 emitter} "MESH_DEVICE: device x0 has no terminal emitter*"
    expect_error {ishlobe::mesh::resistance $netlist VSS nowhere} "MESH_NODE: node nowhere*"

    # A schematic device that the extraction lacks
    set path [mesh_tests::variant extra_device.spice $mesh_tests::schematic \
        {".ends" "XN2 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15\n.ends"}]
    expect_error {mesh_tests::table "" $path} "MESH_DEVICE: schematic device xn2 matches none*"
}

case mesh missing_port {
    set path [mesh_tests::variant no_port.spice $mesh_tests::schematic {"A Y VDD VSS" "A Y VDD VSS EN"}]
    expect_error {mesh_tests::table "" $path} "MESH_PORT: port en is on no resistor*"
}

case mesh unreachable_terminal {
    expect_error {mesh_tests::table tests/cases/mesh_unreachable.spice} \
        "MESH_UNREACHABLE: node vss__label3xt0 is not joined to vss*"
}

# command

case mesh command_prints_table {
    lassign [run_command tclsh bin/ishlobe resistance --netlist $mesh_tests::extracted \
        --schematic $mesh_tests::schematic --tech $mesh_tests::tech] status output
    if {$status != 0} {
        error "exit $status: [first_line $output]"
    }
    if {![regexp -line {^VSS\s+XN\.source\s+290\s+100\s+190\s*$} $output]} {
        error "no row 'VSS XN.source 290 100 190' in: [join [split $output \n] {; }]"
    }
}

case mesh command_fails_on_bad_input {
    set path [mesh_tests::variant command_zero.spice $mesh_tests::extracted {"Rw8 VDD VDD__label2xt1 500" "Rw8 VDD VDD__label2xt1 0"}]
    foreach netlist [list tests/cases/no_such_mesh.spice $path tests/cases/mesh_unreachable.spice] {
        lassign [run_command tclsh bin/ishlobe resistance --netlist $netlist \
            --schematic $mesh_tests::schematic --tech $mesh_tests::tech] status output
        if {$status == 0 || ![string match "resistance: MESH_*" $output]} {
            error "$netlist: exit $status, [first_line $output]"
        }
    }
}

# drawn leaf

# Give the last line that a script printed before its exit
proc mesh_tests::last_line {output} {
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [lindex $lines end]
}

# Run the series check and return both figures and the output, failing on a non-zero exit
proc mesh_tests::series_check {arguments {figure read_snm}} {
    lassign [run_command tclsh tools/series_check.tcl {*}$arguments] status output
    if {$status != 0} {
        error "series_check: exit $status, [mesh_tests::last_line $output]"
    }
    return [list [ishlobe::sim::figure $output ${figure}_extracted] [ishlobe::sim::figure $output ${figure}_series] $output]
}

# Require the series check to fail with its tolerance just under the difference that it printed
proc mesh_tests::fails_tighter {arguments output} {
    set difference [ishlobe::sim::figure $output difference]
    set tight [format %.4f [expr {abs($difference) - 0.001}]]
    if {$tight <= 0} {
        error "a difference of $difference is too small to show the check failing"
    }
    lassign [run_command tclsh tools/series_check.tcl {*}$arguments --tolerance $tight] status text
    if {$status != 1 || ![regexp {differ by} $text]} {
        error "series_check with a tolerance of $tight: exit $status, [mesh_tests::last_line $text]"
    }
    return $tight
}

# Extract the 8T leaf
proc mesh_tests::extract_sram8t {} {
    lassign [run_command signoff extract signoff/sram8t.toml sram8t_cell] status output
    if {$status != 0} {
        error "signoff extract: exit $status, [first_line $output]"
    }
    return build/extracted/sram8t_cell.spice
}

case mesh leaf_series_check {
    lassign [run_command signoff extract signoff/sram6t.toml sram6t_cell] status output
    if {$status != 0} {
        error "signoff extract: exit $status, [first_line $output]"
    }
    set netlist build/extracted/sram6t_cell.spice

    # Every pull-down and pull-up source has a path
    set rows [ishlobe::mesh::table [ishlobe::mesh::read $netlist] [ishlobe::mesh::read cells/sram6t_cell.spice]]
    set sources {}
    foreach row $rows {
        if {[dict get $row role] eq "source" && [dict get $row net] in {vdd vss}} {
            lappend sources "[dict get $row device] [format %.0f [dict get $row ohms]]"
        }
    }
    if {[llength $sources] != 4} {
        error "[llength $sources] supply source paths: $sources"
    }

    # Run both read SNMs, then again with the tolerance just under their difference
    set out [ishlobe::sim::folder mesh/series]
    lassign [mesh_tests::series_check [list --netlist $netlist --out $out]] extracted series output
    expect_near "series read SNM" $series $extracted 1.0
    mesh_tests::fails_tighter [list --netlist $netlist --out $out] $output
    note "sources [join $sources {, }] ohm, read SNM extracted [format %.2f $extracted], series [format %.2f $series] mV"
}

# The stretched leaf has 0.49 um pull-downs and access devices. It is
# extracted under a cell name of its own, so the default leaf's netlist stays,
# and renamed for the bench.
case mesh stretched_leaf_series_check {
    set folder [ishlobe::sim::folder mesh/stretched]
    file delete -force $folder
    file mkdir $folder
    file copy tests/cases/sram6t_cell_stretched.mag [file join $folder sram6t_stretched.mag]
    set channel [open [file join $folder sram6t_stretched.spice] w]
    puts -nonewline $channel [string map {sram6t_cell sram6t_stretched} [read_text tests/cases/sram6t_cell_stretched.spice]]
    close $channel
    set config [file join $folder stretched.toml]
    set channel [open $config w]
    puts $channel "include = \"signoff/sram6t.limits.toml\"\n\n\[library\]\nmag_path = \[\"$folder\"\]\n"
    puts $channel "\[\[cell\]\]\nname = \"sram6t_stretched\"\nlayout = \"$folder/sram6t_stretched.mag\""
    puts $channel "schematic = \"$folder/sram6t_stretched.spice\"\nports = \"BL BLB WL VDD VSS\"\nparasitics = \"rc\""
    close $channel
    lassign [run_command signoff extract $config sram6t_stretched] status output
    if {$status != 0} {
        error "signoff extract: exit $status, [first_line $output]"
    }
    set netlist [file join $folder sram6t_cell.spice]
    set channel [open $netlist w]
    puts -nonewline $channel [string map {sram6t_stretched sram6t_cell} [read_text build/extracted/sram6t_stretched.spice]]
    close $channel

    # Both pull-downs pair with their 0.49 um devices
    set extracted [ishlobe::mesh::read $netlist]
    set matched [ishlobe::mesh::match $extracted [ishlobe::mesh::read tests/cases/sram6t_cell_stretched.spice]]
    foreach name {xpd0 xpd1 xax0 xax1} {
        set width [dict get $extracted devices [dict get $matched $name device] parameters w]
        if {$width != 0.49} {
            error "$name pairs with a device of w=$width"
        }
    }

    lassign [mesh_tests::series_check [list --netlist $netlist --schematic tests/cases/sram6t_cell_stretched.spice \
        --out [file join $folder runs]]] extracted series
    expect_near "series read SNM" $series $extracted 1.0
    note "read SNM extracted [format %.2f $extracted], series [format %.2f $series] mV"
}

# read path of the 8T leaf

namespace eval mesh_tests {
    variable read_check {--schematic cells/sram8t_cell.spice --corner ss_hot --figure read_current}
}

# The read stack runs from RBL through XRA, RN and XRD to VSS. Each of its
# three paths is halved and doubled in the series leaf, and each change must
# move read_current out of the default tolerance.
case mesh read_path_series_check {
    set netlist [mesh_tests::extract_sram8t]
    set out [ishlobe::sim::folder mesh/read_path]
    set arguments [list --netlist $netlist {*}$mesh_tests::read_check --bench benches/sram8t_read.sp --out $out]

    # Compare the read currents, then again with the tolerance just under their difference
    lassign [mesh_tests::series_check $arguments read_current] extracted series output
    if {![regexp -line {agree within (\S+) uA$} $output -> tolerance]} {
        error "no tolerance in uA in: [mesh_tests::last_line $output]"
    }
    mesh_tests::fails_tighter $arguments $output

    # Find the three paths in the output
    set paths {}
    foreach label {"RBL XRA.drain" "VSS XRD.source" "RN XRA.source to XRD.drain"} {
        if {![regexp -line "^series_check:\\s+[string map {. \.} $label] (\\d+) ohm$" $output -> ohms]} {
            error "no path '$label' in the output"
        }
        lappend paths "$label $ohms"
    }

    # Scale each path in the series leaf and run the read bench on it
    set leaf [read_text [file join $out sram8t_cell_series.spice]]
    set corner [ishlobe::sim::corner ss_hot]
    set least ""
    foreach {path names} {rbl rxra_drain vss rxrd_source rn {rrn_1 rrn_2 rrn_3}} {
        foreach factor {0.5 2} {
            set lines {}
            set scaled 0
            foreach line [split $leaf \n] {
                set words [regexp -all -inline {\S+} $line]
                if {[lindex $words 0] in $names} {
                    lset words 3 [expr {$factor * [lindex $words 3]}]
                    set line [join $words]
                    incr scaled
                }
                lappend lines $line
            }
            if {$scaled != [llength $names]} {
                error "the series leaf has $scaled of the resistors $names"
            }
            set name mesh/read_path/${path}_x$factor
            set cell [ishlobe::sim::folder $name].spice
            set channel [open $cell w]
            puts -nonewline $channel [join $lines \n]
            close $channel
            set log [ishlobe::sim::simulate $name $corner [list $cell] benches/sram8t_read.sp]
            set moved [expr {abs([ishlobe::sim::figure $log read_current] - $extracted)}]
            if {$moved <= $tolerance} {
                error "[string toupper $path] at $factor times its resistance gives read_current [format %.3f $moved] uA\
                    from the extracted figure, within the $tolerance uA tolerance"
            }
            if {$least eq "" || $moved < [lindex $least 1]} {
                set least [list "[string toupper $path] x$factor" $moved]
            }
        }
    }

    # Flag the read strip's two cuts in the contact split
    lassign [run_command tclsh bin/ishlobe resistance --netlist $netlist --schematic cells/sram8t_cell.spice] status text
    if {$status != 0 || ![regexp -line {^note: the paths to XRA\.drain, XRD\.source are below one contact cut} $text]} {
        error "resistance: exit $status, no note on XRA.drain and XRD.source"
    }
    note "[join $paths {, }] ohm, read current extracted [format %.3f $extracted], series [format %.3f $series] uA,\
        least scaled path [lindex $least 0] off by [format %.3f [lindex $least 1]] uA"
}

case mesh read_path_figure_missing {
    set netlist [mesh_tests::extract_sram8t]
    set out [ishlobe::sim::folder mesh/read_path_missing]
    lassign [run_command tclsh tools/series_check.tcl --netlist $netlist {*}$mesh_tests::read_check \
        --bench tests/cases/sram8t_read_leakage.sp --out $out] status output
    if {$status != 1 || ![string match "*series_check: extracted: no figure read_current in the output*" $output]} {
        error "exit $status, [mesh_tests::last_line $output]"
    }
    if {[regexp -line {^(read_current_\w+|difference) = } $output]} {
        error "a figure was printed: [join [split $output \n] {; }]"
    }

    # The deck itself ran
    if {![regexp -line {^read_leakage = (\S+)} [read_text [file join $out extracted run.log]] -> leakage]} {
        error "the deck printed no read_leakage"
    }
    note "read_leakage $leakage nA, no read_current"
}

case mesh series_check_needs_tolerance {
    lassign [run_command tclsh tools/series_check.tcl --figure read_leakage] status output
    if {$status != 2 || ![string match "*read_leakage has no default tolerance*" $output]} {
        error "exit $status, [first_line $output]"
    }
    foreach tolerance {0 -1 nan} {
        lassign [run_command tclsh tools/series_check.tcl --tolerance $tolerance] status output
        if {$status != 2 || ![string match "*is not a number above zero*" $output]} {
            error "tolerance $tolerance: exit $status, [first_line $output]"
        }
    }
}
