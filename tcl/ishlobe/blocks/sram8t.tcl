# 8T bit cell block

package require ishlobe::area

# The 8T snm bench writes the curves of the 6T recipe, so the 6T post step reads them
source [file join [file dirname [info script]] sram6t.tcl]

namespace eval ishlobe::blocks::sram8t {
    variable block [dict create \
        name sram8t \
        cell sram8t_cell \
        schematic cells/sram8t_cell.spice \
        layout layout/sram8t_cell.mag \
        tile {columns {BL BLB RBL} rows {WWL RWL}} \
        limits signoff/sram8t.limits.toml \
        report build/sizing/sram8t \
        rows {hold_snm read_snm write_margin read_current read_leakage cell_area} \
        area ishlobe::area::sram8t \
        post ishlobe::blocks::sram6t::post \
        derived {hold_snm read_snm}]

    # Widths as {parameter name devices least most step quick}
    dict set block widths {
        {wpd pull-down {XPD0 XPD1} 0.42 1.26 0.035 {0.42 0.49}}
        {wpu pull-up {XPU0 XPU1} 0.42 0.84 0.035 {0.42}}
        {wax access {XAX0 XAX1} 0.42 1.26 0.035 {0.42}}
        {wrd read {XRD XRA} 0.42 0.84 0.035 {0.56 0.595 0.63}}
    }

    # Recipes as {bench deck}, the devices that each one measures, and the
    # write sweep's step when screening and confirming (V). The read driver's
    # gate loads QB with no DC current, so the core recipes leave the read port
    # out, and the read recipe sees the core only through QB at the supply.
    dict set block recipes {snm benches/sram8t_snm.sp write benches/sram8t_write.sp read benches/sram8t_read.sp}
    dict set block devices {
        snm {XPU0 XPD0 XAX0 XPU1 XPD1 XAX1}
        write {XPU0 XPD0 XAX0 XPU1 XPD1 XAX1}
        read {XRD XRA}
    }
    dict set block step {parameter write_step screen 0.005 confirm 0.001 figures write_margin}

    # Ask the schematic for 5% more read current than the specification, which
    # covers the extraction loss of the drawn leaf at ss_hot
    dict set block bars {
        read_current {factor 1.05 reason "the drawn 8T leaf loses 3.77% of its read current to extraction at ss_hot, where the row binds (68.796 uA on the schematic, 66.202 uA extracted, mean minus 3 sigma of seeds 1 to 40, signoff run at commit 222a330)"}
    }

    # Cell M conditions: mean minus 3 sigma over fixed-seed samples on the
    # schematic, each against its row's own bound
    dict set block mismatch {{row read_current samples 200} {row hold_snm samples 200}}

    # Planted faults as signoff plants them, as {name devices width row}
    dict set block faults {
        {read_port_narrowed {XRD XRA} 0.42 read_current}
    }

    dict set block template {
.subckt sram8t_cell BL BLB WWL RBL RWL VDD VSS
XPU0 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w={wpu} l=0.15
XPD0 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w={wpd} l=0.15
XAX0 BL WWL Q VSS sky130_fd_pr__nfet_01v8 w={wax} l=0.15
XPU1 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w={wpu} l=0.15
XPD1 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w={wpd} l=0.15
XAX1 BLB WWL QB VSS sky130_fd_pr__nfet_01v8 w={wax} l=0.15
XRD RN QB VSS VSS sky130_fd_pr__nfet_01v8 w={wrd} l=0.15
XRA RBL RWL RN VSS sky130_fd_pr__nfet_01v8 w={wrd} l=0.15
.ends sram8t_cell
}
}
