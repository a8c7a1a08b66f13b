# Sizing decks and batches

package require Tcl 8.6
package require ishlobe::sim
package require ishlobe::size::grid
package provide ishlobe::size::batch 0.1

namespace eval ishlobe::size {
    # Lines of a measure that finds no trip, which the write recipe prints for a cell that never flips
    variable expected {{^\s*Error: measure\s} {^\s*meas\s.*\sfailed!\s*$}}

    # A warning on the way to a converged operating point: ngspice falls back
    # from dynamic to true gmin stepping, as one write deck did at sf_cold_1v62
    variable tolerated {{^\s*Warning: Dynamic gmin stepping failed\s*$}}

    # Bumped when a batch ends
    variable wake 0
}

# Split a recipe deck into netlist lines and control lines
proc ishlobe::size::recipe {path} {
    if {![file isfile $path]} {
        fail SIZE_RECIPE "no recipe deck $path"
    }
    if {[catch {ishlobe::sim::lines $path} lines]} {
        fail SIZE_RECIPE $lines
    }
    set lines [lrange $lines 1 end]
    set netlist {}
    set control {}
    set inside 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.control\s*$} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\s*\.endc\s*$} $line]} {
            set inside 0
        } elseif {[regexp -nocase {^\s*\.end\s*$} $line]} {
            break
        } elseif {$inside} {
            lappend control $line
        } else {
            lappend netlist $line
        }
    }
    return [list $netlist $control]
}

# Merge the netlists of the recipes into one, and gather their control lines
#
# A line repeated word for word is kept once. An element or parameter that two
# recipes define differently is an error, because one would silently win.
proc ishlobe::size::merge {recipes} {
    set seen [dict create]
    set merged {}
    set controls {}
    foreach {bench path} $recipes {
        lassign [recipe $path] netlist control
        lappend controls {*}$control
        foreach line $netlist {
            set text [string trim $line]
            if {$text eq "" || [string index $text 0] eq "*"} {
                lappend merged $line
                continue
            }
            set words [regexp -all -inline {\S+} $text]
            set first [string tolower [lindex $words 0]]
            if {$first in {.param .csparam}} {
                set key "$first [lindex [split [lindex $words 1] =] 0]"
            } elseif {[string index $first 0] eq "."} {
                set key $text
            } else {
                set key $first
            }
            if {[dict exists $seen $key]} {
                lassign [dict get $seen $key] other previous
                if {$previous ne $text} {
                    fail SIZE_RECIPE "recipes $other and $bench both define $key, differently"
                }
                continue
            }
            dict set seen $key [list $bench $text]
            lappend merged $line
        }
    }
    return [list $merged $controls]
}

# Write the deck of one batch at one corner
#
# One ngspice process loops over the batch with alterparam and reset, writes
# each candidate's curves to its own folder, and destroys the plots, so that
# memory stays flat over the batch.
proc ishlobe::size::deck {block corner candidates step {header ""}} {
    set recipes [dict get $block recipes]
    set parameters [lmap entry [dict get $block widths] {lindex $entry 0}]

    set text "* [dict get $block name] sizing batch of [llength $candidates] at [dict get $corner name],\
        [dict get $corner vdd] V, [dict get $corner temp] C\n"
    if {$header eq ""} {
        set header [ishlobe::sim::header $corner]
    }
    append text $header
    set first [dict get [lindex $candidates 0] widths]
    append text ".param [join [lmap parameter $parameters {format %s=%s $parameter [dict get $first $parameter]}]]\n"
    append text [string trim [dict get $block template]]\n
    lassign [merge $recipes] netlist controls
    append text [join $netlist \n]\n
    append text ".param vdd=[dict get $corner vdd]\n"
    append text ".param [dict get $block step parameter]=$step\n"

    # Loop over the candidates
    append text ".control\n"

    # Pad a batch of one, because ngspice cannot index a vector of one value
    foreach parameter $parameters {
        set widths [lmap candidate $candidates {dict get $candidate widths $parameter}]
        if {[llength $widths] == 1} {
            lappend widths [lindex $widths 0]
        }
        append text "compose ${parameter}_values values [join $widths]\n"
    }
    append text "let candidate = 0\n"
    append text "while candidate < [llength $candidates]\n"
    foreach parameter $parameters {
        append text "let width = ${parameter}_values\[candidate\]\n"
        append text "alterparam $parameter = \$&width\n"
    }
    append text "reset\n"
    append text "echo \"sizing candidate \$&candidate\"\n"
    foreach line $controls {
        append text [regsub {^(\s*wrdata\s+)(\S+)} $line {\1c{$\&candidate}/\2}]\n
    }
    append text "destroy all\n"
    append text "let candidate = candidate + 1\n"
    append text "end\n"
    append text "echo \"sizing batch end\"\n"
    append text ".endc\n.end\n"
    return $text
}

# Write a block's template with a candidate's widths in place of the parameters
#
# An optional list of {device width} pairs sets devices on their own, as a
# planted fault does.
proc ishlobe::size::literal {block widths {overrides {}}} {
    set map {}
    dict for {parameter width} $widths {
        lappend map "{$parameter}" $width
    }
    set text [string map $map [string trim [dict get $block template]]]
    if {[regexp {\{\w+\}} $text unknown]} {
        fail SIZE_BLOCK "the template keeps $unknown after the widths are set"
    }
    foreach override $overrides {
        if {[llength $override] != 2} {
            fail SIZE_BLOCK "override '$override' is not a device and a width"
        }
        lassign $override name width
        set pattern "^(\\s*$name\\s\[^\n\]*\\sw=)\\S+"
        if {![regsub -line -nocase $pattern $text "\\1$width" text]} {
            fail SIZE_BLOCK "the template has no device $name with a width"
        }
    }
    return $text
}

# Write the deck of one candidate at one corner, its widths written out
#
# A width given as a parameter draws another mismatch stream than the same
# width written out (205.7 against 225.3 mV of read SNM for the all-minimum
# cell, seed 1, ff_hot), so a sample deck holds one candidate and draws as
# the schematic does in signoff.
proc ishlobe::size::single {block corner candidate step header {overrides {}}} {
    set text "* [dict get $block name] sizing run of candidate [dict get $candidate id] at [dict get $corner name],\
        [dict get $corner vdd] V, [dict get $corner temp] C\n"
    append text $header
    append text [literal $block [dict get $candidate widths] $overrides]\n
    lassign [merge [dict get $block recipes]] netlist controls
    append text [join $netlist \n]\n
    append text ".param vdd=[dict get $corner vdd]\n"
    append text ".param [dict get $block step parameter]=$step\n"
    append text ".control\necho \"sizing candidate 0\"\n"
    foreach line $controls {
        append text [regsub {^(\s*wrdata\s+)(\S+)} $line {\1c0/\2}]\n
    }
    append text "echo \"sizing batch end\"\n.endc\n.end\n"
    return $text
}

# Split a batch's log into the printed figures of each candidate
#
# Each entry is a dict of figure to {value X} or {error CODE}. A write sweep
# that never trips prints a failed measure and no margin, which is the code
# WRITE_NO_TRIP. Any other figure left out is an error.
proc ishlobe::size::parse {output count printed} {
    variable expected
    set segments {}
    set index -1
    set ended 0
    foreach line [split $output \n] {
        if {[regexp {^\s*sizing candidate (\S+)\s*$} $line -> number]} {
            if {![string is integer -strict $number] || $number != $index + 1} {
                fail SIZE_BATCH "candidate '$number' follows candidate $index in the log"
            }
            incr index
            lappend segments {}
        } elseif {[regexp {^\s*sizing batch end\s*$} $line]} {
            set ended 1
        } elseif {$index >= 0 && !$ended} {
            lset segments $index [list {*}[lindex $segments $index] $line]
        }
    }
    if {[llength $segments] != $count || !$ended} {
        set how [expr {$ended ? "" : ", and no end of batch"}]
        fail SIZE_BATCH "the batch returned figures of [llength $segments] candidates out of $count$how"
    }

    set result {}
    set index 0
    foreach lines $segments {
        set figures [dict create]
        set missed 0
        foreach line $lines {
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
                if {![string is double -strict $value]} {
                    fail SIZE_BATCH "candidate $index printed $name '$value', not a number"
                }
                dict set figures $name [list value $value]
            }
            foreach pattern $expected {
                if {[regexp $pattern $line]} {
                    set missed 1
                }
            }
        }
        foreach name $printed {
            if {[dict exists $figures $name]} {
                continue
            }
            if {!$missed} {
                fail SIZE_FIGURE "candidate $index printed no $name and no failed measure"
            }
            dict set figures $name {error WRITE_NO_TRIP}
        }
        lappend result $figures
        incr index
    }
    return $result
}

# Start one batch in the background
proc ishlobe::size::start {task} {
    variable state
    set folder [ishlobe::sim::prepare [dict get $task name] [dict get $task deck]]
    for {set index 0} {$index < [llength [dict get $task candidates]]} {incr index} {
        file mkdir [file join $folder c$index]
    }
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list {*}[ishlobe::sim::command $folder] 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0 -translation auto
    dict set task folder $folder
    dict set task output ""
    dict set state running $channel $task
    fileevent $channel readable [list ishlobe::size::collect $channel]
}

# Gather a batch's output, and close it at the end
proc ishlobe::size::collect {channel} {
    variable state
    set task [dict get $state running $channel]
    dict append task output [read $channel]
    if {![eof $channel]} {
        dict set state running $channel $task
        return
    }
    fconfigure $channel -blocking 1
    set log [open [file join [dict get $task folder] run.log] w]
    puts -nonewline $log [dict get $task output]
    close $log
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } on error {message} {
        set status 1
    }
    dict set task status $status
    dict unset state running $channel
    dict lappend state finished $task
    variable wake
    incr wake
}

# Run batches, up to jobs at once, and hand each finished one to a command
proc ishlobe::size::pool {tasks jobs finish} {
    variable state
    set state [dict create running {} finished {}]
    set queue $tasks
    set failure ""
    while {[llength $queue] || [dict size [dict get $state running]]} {
        while {$failure eq "" && [llength $queue] && [dict size [dict get $state running]] < $jobs} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        if {![dict size [dict get $state running]]} {
            break
        }
        vwait ishlobe::size::wake

        # Refill the free slots before reading the finished runs, so that ngspice works meanwhile
        set finished [dict get $state finished]
        dict set state finished {}
        while {$failure eq "" && [llength $queue] && [dict size [dict get $state running]] < $jobs} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        foreach task $finished {
            if {$failure eq "" && [catch {{*}$finish $task} message options]} {
                set failure [list $message $options]
            }
        }
    }
    if {$failure ne ""} {
        return -options [lindex $failure 1] [lindex $failure 0]
    }
}

# Read the figures of every candidate of a finished batch
proc ishlobe::size::harvest {block task printed vdd} {
    variable expected
    variable tolerated
    set allowed [list {*}$expected {*}$tolerated]
    if {[catch {ishlobe::sim::check [dict get $task name] [dict get $task output] [dict get $task status] $allowed} output]} {
        fail SIZE_RUN "batch [dict get $task name]: $output"
    }
    set candidates [dict get $task candidates]
    set result {}
    set index 0
    foreach candidate $candidates figures [parse $output [llength $candidates] $printed] {
        set folder [file join [dict get $task folder] c$index]
        incr index
        set arguments [list $folder $vdd]
        if {[dict exists $task wanted]} {
            lappend arguments [dict get $task wanted]
        }
        if {[dict exists $task post] && ![dict get $task post]} {
            set given {}
        } elseif {[catch {{*}[dict get $block post] {*}$arguments} given]} {
            fail SIZE_FIGURE "candidate [dict get $candidate id] of batch [dict get $task name]: $given"
        }
        lappend result [dict merge $figures $given]
    }
    return $result
}

# Run one batch at one corner and return each candidate's figures
#
# A caller may hand in its own deck text for the batch.
proc ishlobe::size::batch {block corner candidates step name printed {text ""}} {
    variable batch_result
    if {$text eq ""} {
        set text [deck $block $corner $candidates $step]
    }
    set task [dict create name $name corner [dict get $corner name] step $step candidates $candidates deck $text]
    set batch_result {}
    pool [list $task] 1 [list apply {{block printed vdd task} {
        set ishlobe::size::batch_result [ishlobe::size::harvest $block $task $printed $vdd]
    }} $block $printed [dict get $corner vdd]]
    return $batch_result
}

# Read one figure of a run of one candidate, as {value X} or {error WHY}
#
# A run that fails is an error of its own, so the caller goes on.
proc ishlobe::size::outcome {block task figure vdd} {
    if {[catch {lindex [harvest $block $task {} $vdd] 0} figures]} {
        return [list error [failure $task $figures]]
    }
    if {![dict exists $figures $figure]} {
        return [list error "no $figure"]
    }
    return [dict get $figures $figure]
}

# Say why a run failed, from the error lines of its log
proc ishlobe::size::failure {task message} {
    set lines {}
    set path [file join [dict get $task folder] run.log]
    if {[file isfile $path]} {
        set channel [open $path]
        foreach line [split [read $channel] \n] {
            if {[regexp -nocase {error|could not|interrupted} $line] && [llength $lines] < 3} {
                lappend lines [string trim $line " :"]
            }
        }
        close $channel
    }
    if {![llength $lines]} {
        return "run failed: [lindex [split $message \n] 0]"
    }
    return "run failed: [join $lines {; }]"
}
