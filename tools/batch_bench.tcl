#!/usr/bin/env tclsh
# Batched sizing deck against one process a candidate

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require ishlobe::size

set block [ishlobe::size::block sram6t]
set corner [ishlobe::sim::corner ff_hot]
dict set corner name ff_hot
set table [ishlobe::size::table [dict get $block limits] [dict get $block rows]]
set candidates [lrange [lindex [ishlobe::size::grid $block 0 8.0] 1] 0 7]
set printed [ishlobe::size::printed $block [dict get $table rows] [dict get $block derived]]
set step [dict get $block step confirm]
set ishlobe::sim::runs build/bench

# Time the batch, models as explicit includes
set started [clock milliseconds]
set batched [ishlobe::size::batch $block $corner $candidates $step batched $printed]
set batch_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
puts [format "bench: one process, %d candidates, models included: %.2f s" [llength $candidates] $batch_seconds]

# Time one process a candidate, models through .lib
#
# A deck of one candidate already holds its widths in .param, so its reset
# is dropped, because a reset would load the library a second time.
set header ".lib \"[ishlobe::sim::library]\" [dict get $corner process]\n.option seed=1\n"
append header ".temp [dict get $corner temp]\n.param vdd=[dict get $corner vdd]\n"
set started [clock milliseconds]
set single {}
set index 0
foreach candidate $candidates {
    set text [regsub -line {^reset$} [ishlobe::size::deck $block $corner [list $candidate] $step $header] "* no reset"]
    lappend single [lindex [ishlobe::size::batch $block $corner [list $candidate] $step single_[incr index] $printed $text] 0]
}
set single_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
puts [format "bench: one process a candidate, models through .lib: %.2f s" $single_seconds]
puts [format "bench: ratio %.2f" [expr {$single_seconds / $batch_seconds}]]

# Compare the figures of both paths
set worst 0.0
foreach first $batched second $single {
    dict for {name entry} $first {
        set other [dict get $second $name]
        if {[lindex $entry 0] ne "value" || [lindex $other 0] ne "value"} {
            if {$entry ne $other} {
                puts "bench: $name differs, $entry against $other"
                exit 1
            }
            continue
        }
        set worst [expr {max($worst, abs([lindex $entry 1] - [lindex $other 1]))}]
    }
}
puts [format "bench: largest difference between the paths %.4f mV" $worst]
