# 6T bit cell block

package require ishlobe::area
package require ishlobe::snm

namespace eval ishlobe::blocks::sram6t {
    variable block [dict create \
        name sram6t \
        cell sram6t_cell \
        schematic cells/sram6t_cell.spice \
        layout layout/sram6t_cell.mag \
        tile {columns {BL BLB} rows {WL}} \
        limits signoff/sram6t.limits.toml \
        report build/sizing \
        rows {hold_snm read_snm write_margin cell_area} \
        area ishlobe::area::sram6t \
        post ishlobe::blocks::sram6t::post \
        derived {hold_snm read_snm}]

    # Widths as {parameter name devices least most step quick}
    dict set block widths {
        {wpd pull-down {XPD0 XPD1} 0.42 1.26 0.035 {0.42 0.525 0.63}}
        {wpu pull-up {XPU0 XPU1} 0.42 0.84 0.035 {0.42 0.525 0.63}}
        {wax access {XAX0 XAX1} 0.42 1.26 0.035 {0.42 0.525 0.63}}
    }

    # Recipes as {bench deck}, the devices that each one measures, and the
    # write sweep's step when screening and confirming (V)
    dict set block recipes {snm benches/snm.sp write benches/write.sp}
    dict set block devices {
        snm {XPU0 XPD0 XAX0 XPU1 XPD1 XAX1}
        write {XPU0 XPD0 XAX0 XPU1 XPD1 XAX1}
    }
    dict set block step {parameter write_step screen 0.005 confirm 0.001 figures write_margin}

    # Cell M condition: read SNM mean minus 3 sigma over fixed-seed samples on the schematic
    dict set block mismatch {{row read_snm min 100 samples 200}}

    # Planted faults as signoff plants them, as {name devices width row}, the
    # width in terms of the candidate's widths
    dict set block faults {
        {access_widened XAX0 {2 * $wpd} read_snm}
        {pulldown_narrowed XPD0 0.42 read_snm}
    }

    dict set block template {
.subckt sram6t_cell BL BLB WL VDD VSS
XPU0 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w={wpu} l=0.15
XPD0 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w={wpd} l=0.15
XAX0 BL WL Q VSS sky130_fd_pr__nfet_01v8 w={wax} l=0.15
XPU1 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w={wpu} l=0.15
XPD1 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w={wpd} l=0.15
XAX1 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w={wax} l=0.15
.ends sram6t_cell
}
}

# Read hold and read SNM, or those of them wanted, from the curves of one candidate's folder
#
# An extractor error is a figure of its own (its code), because a butterfly
# with five crossings is a cell that misses the row, not a broken run.
proc ishlobe::blocks::sram6t::post {folder vdd {wanted {hold_snm read_snm}}} {
    set figures [dict create]
    foreach case {hold read} {
        if {"${case}_snm" ni $wanted} {
            continue
        }
        if {[catch {ishlobe::snm::from_run $folder $case $vdd} result options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "SNM" || [lindex $code 1] eq "SNM_INPUT"} {
                return -options $options $result
            }
            dict set figures ${case}_snm [list error [lrange $code 1 end]]
        } else {
            dict set figures ${case}_snm [list value [dict get $result snm]]
        }
    }
    return $figures
}
