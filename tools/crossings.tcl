# Corner crossings

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ishlobe::sim

set bench ""
set list_only 0
set config signoff/sram6t.toml
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        --list { set list_only 1 }
        --config { set config [lindex $argv [incr index]] }
        default { set bench $word }
    }
}
if {$bench eq "" || $config eq ""} {
    puts stderr "usage: tclsh tools/crossings.tcl BENCH \[--list\] \[--config CONFIG\]"
    exit 2
}
set limits [file rootname $config].limits.toml

# read the locked corners
if {[catch {ishlobe::sim::corners $limits} corners]} {
    puts stderr "crossings: $corners"
    exit 1
}

# list every extreme combination not in the specification
if {[catch {ishlobe::sim::crossings $corners} listed]} {
    puts stderr "crossings: $listed"
    exit 1
}
set crossings [lmap {name corner} $listed {
    list $name [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
}]

if {$list_only} {
    foreach crossing $crossings {
        puts $crossing
    }
    exit 0
}

# write a scratch configuration with the crossings added
file mkdir build/crossings
set scratch build/crossings/[file tail $config]
set handle [open $config r]
set text [read $handle]
close $handle
foreach crossing $crossings {
    lassign $crossing name process supply temperature
    append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $supply\ntemp = $temperature\n"
}
set handle [open $scratch w]
puts -nonewline $handle $text
close $handle

# run the bench at each crossing
set failed 0
foreach crossing $crossings {
    set name [lindex $crossing 0]
    if {[catch {exec signoff sim $scratch $bench --corner $name 2>@1} output]} {
        puts "$name: run failed"
        puts $output
        incr failed
        continue
    }
    foreach line [split $output \n] {
        if {[string match "$bench $name*" $line] || [string match "row *" $line]} {
            puts $line
        }
        if {[string match "row *" $line] && ![string match "row *, met*" $line]} {
            incr failed
        }
    }
}
puts "[llength $crossings] crossings run, $failed missed or failed"
exit [expr {$failed > 0}]
