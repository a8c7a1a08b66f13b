# ngspice runs

package require Tcl 8.6
package require json
package provide ishlobe::sim 0.1

namespace eval ishlobe::sim {
    variable limits signoff/sram6t.limits.toml
    variable runs build/tests
    variable minutes 10

    # Lines that void a run. A failed measure is one of them, so a figure that rests on it is never read.
    variable errors {
        {^\s*(Error|ERROR|Fatal|FATAL)\M}
        {error:}
        {failed!?\s*$}
        {checkvalid}
        {no such command}
        {simulation\(s\) aborted}
        {Timestep too small}
        {Could not find}
        {Unable to open}
        {^\s*Undefined parameter}
        {unknown subckt}
        {^\s*Too (few|many) parameters}
    }
}

# Read a TOML file into a dict
proc ishlobe::sim::toml {path} {
    if {![file isfile $path]} {
        error "no limits file $path"
    }

    # Convert TOML to JSON, because tcllib reads no TOML
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    if {[catch {exec python3 -c $script $path 2>@1} text]} {
        set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] "child process exited abnormally"]
        error "cannot read $path: [lindex $lines end]"
    }
    if {[catch {json::json2dict $text} table]} {
        error "cannot parse the JSON of $path: $table"
    }
    return $table
}

# Read the corners of a limits file
proc ishlobe::sim::corners {{path ""}} {
    variable limits
    if {$path eq ""} {
        set path $limits
    }
    set table [toml $path]

    if {![dict exists $table corner]} {
        error "$path has no corners"
    }
    set result [dict create]
    foreach entry [dict get $table corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} {
                error "a corner of $path has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $entry $key]]} {
                error "corner [dict get $entry name] of $path has $key [dict get $entry $key], not a number"
            }
        }
        dict set result [dict get $entry name] [dict filter $entry key name process vdd temp]
    }
    return $result
}

# Read one corner
proc ishlobe::sim::corner {name {path ""}} {
    variable limits
    if {$path eq ""} {
        set path $limits
    }
    set all [corners $path]
    if {![dict exists $all $name]} {
        error "no corner $name in $path"
    }
    return [dict get $all $name]
}

# Find the kit's model library
proc ishlobe::sim::library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        error "no model library $path"
    }
    return $path
}

# Collect the cards of one library section, with whole paths
proc ishlobe::sim::section {path name} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    # Find the section start
    set start [lsearch -regexp $lines "^\\.lib\\s+[regsub -all {\W} $name {\\&}]\\s*$"]
    if {$start < 0} {
        error "no section $name in $path"
    }
    set cards {}
    set folder [file dirname $path]
    foreach line [lrange $lines $start+1 end] {
        set words [regexp -all -inline {\S+} [regsub -all {["']} $line {}]]
        if {[regexp {^\.endl} $line]} {
            return $cards
        } elseif {[regexp {^\.lib\s} $line]} {
            lappend cards {*}[section [file join $folder [lindex $words 1]] [lindex $words 2]]
        } elseif {[regexp {^\.include\s} $line]} {
            lappend cards ".include [file join $folder [lindex $words 1]]"
        } elseif {[regexp {^\.param\s} $line]} {
            lappend cards [string trim $line]
        }
    }
    error "section $name of $path has no .endl"
}

# Write the model header of a corner, with the mismatch section of its process where asked
proc ishlobe::sim::header {corner {seed 1} {mismatch 0}} {
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {
            error "the corner has no $key"
        }
    }
    set process [dict get $corner process]
    if {![regexp {^\w+$} $process]} {
        error "process name '$process' is not a word"
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed '$seed' is not a whole number of at least 1"
    }
    if {$mismatch} {
        append process _mm
    }
    set cards [section [library] $process]
    if {[lsearch -regexp $cards {^\.include}] < 0} {
        error "section $process of [library] includes no models"
    }
    lappend cards ".option seed=$seed" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return [join $cards \n]\n
}

# List the crossings that the corners leave out, as name to corner
#
# Each process of the kit is taken at the lowest and highest supply and
# temperature of the corners, and a combination that is a corner is left out.
proc ishlobe::sim::crossings {corners} {
    set supplies {}
    set temperatures {}
    set known {}
    dict for {name corner} $corners {
        lappend supplies [dict get $corner vdd]
        lappend temperatures [dict get $corner temp]
        lappend known [list [dict get $corner process] [expr {double([dict get $corner vdd])}] \
            [expr {double([dict get $corner temp])}]]
    }
    if {![llength $supplies]} {
        error "no corners to cross"
    }
    set supplies [lsort -real -unique $supplies]
    set temperatures [lsort -real -unique $temperatures]
    set cold [lindex $temperatures 0]
    set hot [lindex $temperatures end]

    set result [dict create]
    foreach process {ss ff sf fs} {
        foreach supply [list [lindex $supplies 0] [lindex $supplies end]] {
            foreach temperature [list $cold $hot] {
                if {[list $process [expr {double($supply)}] [expr {double($temperature)}]] in $known} {
                    continue
                }
                set name [format "%s_%s_%s" $process [expr {$temperature == $cold ? "cold" : "hot"}] \
                    [string map {. v} [format %.2f $supply]]]
                dict set result $name [dict create name $name process $process vdd $supply temp $temperature]
            }
        }
    }
    return $result
}

# Read a deck's lines with the project's own included files read in
#
# A relative .include names a file beside the file that includes it, where
# signoff looks first, so that a recipe shared by the benches of both cells
# runs the same in the tool and in the sign-off. An absolute path is left to
# ngspice.
proc ishlobe::sim::lines {path {parents {}}} {
    if {![file isfile $path]} {
        if {[llength $parents]} {
            error "no file $path, included by [lindex $parents end]"
        }
        error "no deck or netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.inc(?:lude)?(\s.*)?$} $line -> name]} {
            lappend result $line
            continue
        }
        set name [string trim [string trim $name] {"'}]
        if {$name eq "" || [regexp {\s} $name]} {
            error "cannot read the included file of '[string trim $line]' in $path"
        }
        if {[file pathtype $name] ne "relative"} {
            lappend result $line
            continue
        }
        set other [file normalize [file join [file dirname $path] $name]]
        if {$other in [list {*}$parents [file normalize $path]]} {
            error "$path includes $name, which includes it again"
        }
        lappend result {*}[lines $other [list {*}$parents [file normalize $path]]]
    }
    return $result
}

# Assemble a deck from the header, cell netlists and a bench
proc ishlobe::sim::deck {corner cells bench} {
    foreach path [list {*}$cells $bench] {
        if {![file isfile $path]} {
            error "no deck or netlist $path"
        }
    }
    set lines [lines $bench]

    # Drop the title line and .end, as signoff does
    set title [lindex $lines 0]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {![regexp -nocase {^\s*\.end\s*$} $line]} {
            lappend body $line
        }
    }

    set header [header $corner]
    set label [expr {[dict exists $corner name] ? [dict get $corner name] : [dict get $corner process]}]
    set text "* $title at $label, [dict get $corner vdd] V, [dict get $corner temp] C\n"
    append text $header
    foreach path $cells {
        append text ".include [file normalize $path]\n"
    }
    append text [join $body \n]\n

    # Repeat the supply and any corner parameters after the body, because a
    # bench's own default .param would override the header.
    append text ".param vdd=[dict get $corner vdd]\n"
    if {[dict exists $corner params]} {
        dict for {name value} [dict get $corner params] {
            if {![regexp {^[A-Za-z_]\w*$} $name] || ![string is double -strict $value]} {
                error "corner parameter '$name = $value' is not a name and a number"
            }
            append text ".param $name=$value\n"
        }
    }
    append text ".end\n"
    return $text
}

# Name the run folder
proc ishlobe::sim::folder {name} {
    variable runs
    if {![regexp {^[\w.-]+(/[\w.-]+)*$} $name] || [lsearch [split $name /] ..] >= 0} {
        error "run name '$name' is not a plain relative path"
    }
    return [file join $runs $name]
}

# Write a deck and its start-up file into a fresh run folder
proc ishlobe::sim::prepare {name text} {
    set folder [file normalize [folder $name]]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
    return $folder
}

# Command line of one ngspice run on one thread, from inside its folder
proc ishlobe::sim::command {folder} {
    variable minutes
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    return [list env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$folder \
        timeout [expr {60 * $minutes}] stdbuf -oL ngspice -b run.sp]
}

# Check a run's log and exit status
#
# Lines matching a pattern of allowed are left to the caller, which judges
# them itself (a measure that a sweep expects to fail).
proc ishlobe::sim::check {name output status {allowed {}}} {
    variable minutes
    variable errors
    set shown [file join [folder $name] run.log]
    if {$status == 124} {
        error "ngspice timed out after $minutes min, see $shown"
    }
    foreach line [split $output \n] {
        set excused 0
        foreach pattern $allowed {
            if {[regexp $pattern $line]} {
                set excused 1
                break
            }
        }
        if {$excused} {
            continue
        }
        foreach pattern $errors {
            if {[regexp $pattern $line]} {
                error "ngspice: [string trim $line] (see $shown)"
            }
        }
    }
    if {$status != 0} {
        error "ngspice exited with status $status, see $shown"
    }
    return $output
}

# Run a deck in its own folder and return the log
proc ishlobe::sim::run {name text} {
    set folder [prepare $name $text]
    set line [command $folder]

    # Run ngspice on one thread
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set status 0
    try {
        exec {*}$line >& $log
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    return [check $name $output $status]
}

# Parse name = number lines
proc ishlobe::sim::figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "figure $name has no number: [string trim $line]"
            }
            dict set result [string tolower $name] $value
        }
    }
    return $result
}

# Read one figure
proc ishlobe::sim::figure {output name} {
    set all [figures $output]
    if {![dict exists $all $name]} {
        error "no figure $name in the output"
    }
    return [dict get $all $name]
}

# Run a bench at a corner
proc ishlobe::sim::simulate {name corner cells bench} {
    return [run $name [deck $corner $cells $bench]]
}
