# Corner crossings

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ishlobe::sim
package require ishlobe::crossings

set bench ""
set list_only 0
set samples 0
set config signoff/sram6t.toml
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        --list { set list_only 1 }
        --config { set config [lindex $argv [incr index]] }
        --samples { set samples [lindex $argv [incr index]] }
        default { set bench $word }
    }
}
if {$bench eq "" || $config eq "" || ![string is integer -strict $samples] || $samples < 0} {
    puts stderr "usage: tclsh tools/crossings.tcl BENCH \[--list\] \[--config CONFIG\] \[--samples N\]"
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

# read the rows that the crossings are judged by
if {[catch {ishlobe::crossings::specs $limits} specs]} {
    puts stderr "crossings: $specs"
    exit 1
}

# run the bench at each crossing
set failed 0
set results {}
foreach crossing $crossings {
    lassign $crossing name process supply temperature
    puts "$bench at $name ($process, $supply V, $temperature C)"
    flush stdout
    set status 0
    try {
        set output [exec signoff sim $scratch $bench --corner $name --samples $samples 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    } on error message {
        puts "$name: signoff sim did not run: $message"
        lappend results $name [dict create rows {} problems [list $message] misses 1]
        incr failed
        continue
    }

    # print the bench's lines and judge its rows
    foreach line [split $output \n] {
        if {[string match "$bench $name*" $line]} {
            puts $line
        }
    }
    set result [ishlobe::crossings::judge $bench $name $supply $output $status $specs]
    dict for {row entry} [dict get $result rows] {
        puts [dict get $entry text]
    }
    foreach problem [dict get $result problems] {
        puts "$name: $problem"
        puts $output
    }
    lappend results $name $result
    incr failed [dict get $result misses]
    flush stdout
}

# tabulate every row at every crossing
set columns {}
dict for {name result} $results {
    foreach row [dict keys [dict get $result rows]] {
        if {$row ni $columns} {
            lappend columns $row
        }
    }
}
puts ""
puts [string trimright [format "%-14s %-7s %-5s %-5s" crossing process vdd temp][join [lmap row $columns {format " %-24s" $row}] ""]]
foreach crossing $crossings {
    lassign $crossing name process supply temperature
    set result [dict get $results $name]
    set line [format "%-14s %-7s %-5s %-5s" $name $process $supply $temperature]
    foreach row $columns {
        if {[dict exists $result rows $row]} {
            set entry [dict get $result rows $row]
            set figure [dict get $entry figure]
            set cell [string trim "$figure [dict get $entry verdict]"]
        } else {
            set cell "not run"
        }
        append line [format " %-24s" $cell]
    }
    if {[llength [dict get $result problems]]} {
        append line " run failed"
    }
    puts [string trimright $line]
}
puts "[llength $crossings] crossings run with the $bench bench, $failed missed or failed"
exit [expr {$failed > 0}]
