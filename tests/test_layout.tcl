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
