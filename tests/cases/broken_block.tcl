# 6T block with a pull-down model that no kit has, hand-written

source [file join [file dirname [info script]] .. .. tcl ishlobe blocks sram6t.tcl]

namespace eval ishlobe::blocks::broken_block {
    variable block $ishlobe::blocks::sram6t::block
    dict set block name broken_block
    dict set block template [string map {"XPD0 Q QB VSS VSS sky130_fd_pr__nfet_01v8" "XPD0 Q QB VSS VSS nokit_nfet"} \
        [dict get $block template]]
}
