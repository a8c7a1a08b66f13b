# 8T block on two candidates, three seeds and one corner, hand-written

source [file join [file dirname [info script]] .. .. tcl ishlobe blocks sram8t.tcl]

namespace eval ishlobe::blocks::sram8t_tiny_block {
    variable block $ishlobe::blocks::sram8t::block
    dict set block name sram8t_tiny_block
    dict set block limits tests/cases/sram8t_tiny.limits.toml
    dict set block report build/tests/size/sram8t_tiny
    dict set block mismatch {{row read_current samples 3} {row hold_snm samples 3}}
    dict set block widths {
        {wpd pull-down {XPD0 XPD1} 0.42 1.26 0.035 {0.42}}
        {wpu pull-up {XPU0 XPU1} 0.42 0.84 0.035 {0.42}}
        {wax access {XAX0 XAX1} 0.42 1.26 0.035 {0.42}}
        {wrd read {XRD XRA} 0.42 0.84 0.035 {0.42 0.665}}
    }
}
