# Series resistance check

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ishlobe::mesh
package require ishlobe::sim
package require ishlobe::snm

# Unit, default tolerance and plural of the figures known here
#
# The read_current tolerance holds at ss_hot only. There the series leaf of
# the 8T misses the extracted figure by 0.009 uA, and the least change that
# halves or doubles a path of the read stack (RBL at half) moves it by 0.031 uA.
set known {
    read_snm {unit mV tolerance 1.0 words "read SNMs"}
    hold_snm {unit mV tolerance 1.0 words "hold SNMs"}
    read_current {unit uA tolerance 0.02 words "read currents"}
}

set settings [dict create netlist build/extracted/sram6t_cell.spice schematic cells/sram6t_cell.spice \
    corner ff_hot nets "" reduce "" out build/mesh bench benches/snm.sp figure read_snm tolerance ""]
foreach {name value} $argv {
    set key [string range $name 2 end]
    if {![string match --* $name] || ![dict exists $settings $key] || $value eq ""} {
        puts stderr "usage: tclsh tools/series_check.tcl \[--netlist FILE\] \[--schematic FILE\] \[--corner NAME\]"
        puts stderr "       \[--nets \"VDD VSS\"|none\] \[--reduce \"Q QB\"|none\] \[--out FOLDER\]"
        puts stderr "       \[--bench FILE\] \[--figure NAME\] \[--tolerance NUMBER\]"
        exit 2
    }
    dict set settings $key $value
}
dict with settings {}

# Take the figure's unit and tolerance
set figure [string tolower $figure]
if {![regexp {^[a-z_]\w*$} $figure]} {
    puts stderr "series_check: figure '$figure' is not a name"
    exit 2
}
set unit ""
set words "$figure figures"
if {[dict exists $known $figure]} {
    set unit [dict get $known $figure unit]
    set words [dict get $known $figure words]
    if {$tolerance eq ""} {
        set tolerance [dict get $known $figure tolerance]
    }
}
if {$tolerance eq ""} {
    puts stderr "series_check: figure $figure has no default tolerance, give --tolerance"
    exit 2
}
if {![ishlobe::snm::finite $tolerance] || $tolerance <= 0} {
    puts stderr "series_check: tolerance '$tolerance' is not a number above zero"
    exit 2
}
set shown [expr {$unit eq "" ? $tolerance : "$tolerance $unit"}]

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
    set terminals [dict create $net label]
    foreach row $rows {
        if {[dict get $row net] eq $net} {
            lappend nodes [dict get $row node]
            dict lappend terminals [dict get $row node] [string toupper [dict get $row device]].[dict get $row role]
        }
    }
    if {[catch {ishlobe::mesh::reduce $extracted $net $nodes} network]} {
        puts stderr "series_check: $network"
        exit 1
    }
    dict set networks $net $network
    puts "series_check: [string toupper $net] reduced to [llength $network] resistors between [llength $nodes] terminals and its label"
    foreach resistor $network {
        lassign $resistor first second ohms
        puts [format "series_check:   %s %s to %s %.0f ohm" [string toupper $net] \
            [join [dict get $terminals $first] /] [join [dict get $terminals $second] /] $ohms]
    }
}

# Write the schematic leaf with the paths in series
file mkdir $out
set cell [file join $out [dict get $drawn name]_series.spice]
set channel [open $cell w]
puts -nonewline $channel [ishlobe::mesh::series $drawn $rows $nets $networks]
close $channel

# Run the bench on both netlists, one ngspice run at a time
#
# An SNM is taken from the butterfly curves that the bench writes, as
# snm-post takes it, and any other figure from the bench's own printed line.
set ishlobe::sim::runs $out
set figures [dict create]
foreach {label path} [list extracted $netlist series $cell] {
    puts "series_check: running $bench at $corner on $path"
    flush stdout
    if {[catch {
        set log [ishlobe::sim::simulate $label $corners [list $path] $bench]
        if {[regexp {^(hold|read)_snm$} $figure -> case]} {
            set value [dict get [ishlobe::snm::from_run [ishlobe::sim::folder $label] $case [dict get $corners vdd]] snm]
        } elseif {[catch {ishlobe::sim::figure $log $figure} value]} {
            error "$value, see [file join [ishlobe::sim::folder $label] run.log]"
        }
        if {![ishlobe::snm::finite $value]} {
            error "figure $figure is $value, not a finite number"
        }
    } message]} {
        puts stderr "series_check: $label: $message"
        exit 1
    }
    dict set figures $label $value
}

# Compare the two figures
set difference [expr {[dict get $figures series] - [dict get $figures extracted]}]
puts [format "%s_extracted = %.3f" $figure [dict get $figures extracted]]
puts [format "%s_series = %.3f" $figure [dict get $figures series]]
puts [format "difference = %.3f" $difference]
if {abs($difference) > $tolerance} {
    puts stderr "series_check: the $words differ by [string trim "[format %.3f $difference] $unit"], more than $shown"
    exit 1
}
puts "series_check: the $words agree within $shown"
