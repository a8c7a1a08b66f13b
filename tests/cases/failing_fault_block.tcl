# 6T block with a planted pull-down at a width that the kit does not model, hand-written

source [file join [file dirname [info script]] .. .. tcl ishlobe blocks sram6t.tcl]

namespace eval ishlobe::blocks::failing_fault_block {
    variable block $ishlobe::blocks::sram6t::block
    dict set block name failing_fault_block
    dict set block faults {
        {pulldown_unmodelled XPD0 0.36 read_snm}
        {access_widened XAX0 {2 * $wpd} read_snm}
    }
}
