# 8T block whose read recipe names a device that the template lacks, hand-written

source [file join [file dirname [info script]] .. .. tcl ishlobe blocks sram8t.tcl]

namespace eval ishlobe::blocks::misnamed_device_block {
    variable block $ishlobe::blocks::sram8t::block
    dict set block name misnamed_device_block
    dict set block devices read {XRD XRB}
}
