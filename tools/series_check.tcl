# Series resistance check

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ishlobe::mesh
package require ishlobe::sim
package require ishlobe::snm

set settings [dict create netlist build/extracted/sram6t_cell.spice schematic cells/sram6t_cell.spice \
    corner ff_hot nets "" reduce "" out build/mesh tolerance 1.0]
foreach {name value} $argv {
    set key [string range $name 2 end]
    if {![string match --* $name] || ![dict exists $settings $key] || $value eq ""} {
        puts stderr "usage: tclsh tools/series_check.tcl \[--netlist FILE\] \[--schematic FILE\] \[--corner NAME\]"
        puts stderr "       \[--nets \"VDD VSS\"|none\] \[--reduce \"Q QB\"|none\] \[--out FOLDER\] \[--tolerance MV\]"
        exit 2
    }
    dict set settings $key $value
}
dict with settings {}

# Solve the paths of the extracted leaf
if {[catch {
    set extracted [ishlobe::mesh::read $netlist]
    set drawn [ishlobe::mesh::read $schematic]
    set rows [ishlobe::mesh::table $extracted $drawn]
    set corners [ishlobe::sim::corner $corner]
} message]} {
    puts stderr "series_check: $message"
    exit 1
}

# Put the ports in series and reduce the labelled nets, unless told otherwise
set ports [string tolower [dict get $drawn ports]]
set labelled [lsort -unique [lmap row $rows {dict get $row net}]]
if {$nets eq ""} {
    set nets $ports
}
if {$reduce eq ""} {
    set reduce {}
    foreach net $labelled {
        if {$net ni $ports} {
            lappend reduce $net
        }
    }
}
foreach name {nets reduce} {
    set chosen {}
    foreach net [string tolower [set $name]] {
        if {$net eq "none"} {
            continue
        }
        if {$net ni $labelled} {
            puts stderr "series_check: net [string toupper $net] has no path in $netlist"
            exit 1
        }
        lappend chosen $net
    }
    set $name $chosen
}
puts "series_check: [llength $rows] paths in $netlist, in series on [string toupper [join [concat $nets] {, }]]"
foreach row $rows {
    if {[dict get $row net] in $nets} {
        puts [format "series_check:   %s %s.%s %.0f ohm" [string toupper [dict get $row net]] \
            [string toupper [dict get $row device]] [dict get $row role] [dict get $row ohms]]
    }
}

# Reduce the meshes of the nets asked for to their terminals
set networks [dict create]
foreach net $reduce {
    set nodes {}
    foreach row $rows {
        if {[dict get $row net] eq $net} {
            lappend nodes [dict get $row node]
        }
    }
    if {[catch {ishlobe::mesh::reduce $extracted $net $nodes} network]} {
        puts stderr "series_check: $network"
        exit 1
    }
    dict set networks $net $network
    puts "series_check: [string toupper $net] reduced to [llength $network] resistors between [llength $nodes] terminals and its label"
}

# Write the schematic leaf with the paths in series
file mkdir $out
set cell [file join $out [dict get $drawn name]_series.spice]
set channel [open $cell w]
puts -nonewline $channel [ishlobe::mesh::series $drawn $rows $nets $networks]
close $channel

# Run the SNM bench on both netlists, one ngspice run at a time
set ishlobe::sim::runs $out
set figures [dict create]
foreach {label path} [list extracted $netlist series $cell] {
    puts "series_check: running benches/snm.sp at $corner on $path"
    flush stdout
    if {[catch {
        ishlobe::sim::simulate $label $corners [list $path] benches/snm.sp
        set result [ishlobe::snm::from_run [ishlobe::sim::folder $label] read [dict get $corners vdd]]
    } message]} {
        puts stderr "series_check: $label: $message"
        exit 1
    }
    dict set figures $label [dict get $result snm]
}

set difference [expr {[dict get $figures series] - [dict get $figures extracted]}]
puts [format "read_snm_extracted = %.3f" [dict get $figures extracted]]
puts [format "read_snm_series = %.3f" [dict get $figures series]]
puts [format "difference = %.3f" $difference]
if {abs($difference) > $tolerance} {
    puts stderr [format "series_check: the read SNMs differ by %.3f mV, more than %s mV" $difference $tolerance]
    exit 1
}
puts "series_check: the read SNMs agree within $tolerance mV"
