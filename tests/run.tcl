#!/usr/bin/env tclsh
# Test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]

set cases {}
set notes {}

proc case {suite name body} {
    global cases
    foreach entry $cases {
        if {[lrange $entry 0 1] eq [list $suite $name]} {
            error "case $suite:$name is registered twice"
        }
    }
    lappend cases [list $suite $name $body]
}

# Attach figures to the progress line of the running case
proc note {text} {
    lappend ::notes $text
}

# Require a script to fail with a message matching a glob pattern
proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error raised"
    }
    if {![string match $pattern $message]} {
        error "wrong error: [lindex [split $message \n] 0]"
    }
    return $message
}

# Compare two values in mV
proc expect_near {label value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "$label is [format %.4f $value] mV, expected [format %.4f $expected] mV within $tolerance"
    }
}

# Run a command and return its exit status and output
proc run_command {args} {
    set status 0
    try {
        set output [exec {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

# Read a whole file
proc read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc first_line {text} {
    set text [string trim $text]
    if {$text eq ""} {
        return "error with no message"
    }
    return [lindex [split $text \n] 0]
}

# Read the listed misses
set listed [dict create]
if {[file exists signoff/pending]} {
    set channel [open signoff/pending]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set key [lindex [regexp -inline {^\S+} $line] 0]
        if {[string match tests:* $key]} {
            dict set listed $key [string trim [string range $line [string length $key] end]]
        }
    }
    close $channel
}

set passed 0
set failed 0
set status 0

# Load the test files
foreach path [lsort [glob -nocomplain tests/test_*.tcl]] {
    if {[catch {uplevel #0 [list source $path]} message]} {
        puts "FAIL $path: [first_line $message]"
        incr failed
        set status 1
    }
}

# Pick the suites
set suites [lsort -unique [lmap entry $cases {lindex $entry 0}]]
set chosen $argv
if {[llength $chosen] == 0} {
    set chosen $suites
}

# Take SUITE:CASE as a pattern of cases
set patterns {}
foreach word $chosen {
    if {[string match *:* $word]} {
        lappend patterns $word
    }
}
set chosen [lsearch -all -inline -not -glob $chosen *:*]
foreach pattern $patterns {
    set found [lsearch -all -inline -glob [lmap entry $cases {join [lrange $entry 0 1] :}] $pattern]
    if {![llength $found]} {
        puts "FAIL $pattern: no such case"
        incr failed
        set status 1
    }
}
foreach suite $chosen {
    if {$suite ni $suites} {
        puts "FAIL $suite: no such suite"
        incr failed
        set status 1
    }
}

# Match a case against the rows, which may hold * as signoff/pending allows
proc rows_for {key} {
    global listed
    set rows {}
    dict for {row reason} $listed {
        if {[string match $row $key]} {
            lappend rows $row
        }
    }
    return $rows
}

# Run the cases
set failed_rows {}
set matched_rows {}
foreach entry $cases {
    lassign $entry suite name body
    set picked [expr {$suite in $chosen}]
    foreach pattern $patterns {
        if {[string match $pattern $suite:$name]} {
            set picked 1
        }
    }
    if {!$picked} {
        continue
    }
    set key tests:$suite:$name
    set rows [rows_for $key]
    lappend matched_rows {*}$rows
    set notes {}
    set code [catch {apply [list {} $body ::]} message]
    set detail [expr {[llength $notes] ? ": [join $notes {, }]" : ""}]
    if {$code == 3 || $code == 4} {
        set code 1
        set message "break or continue outside a loop"
    }

    if {$code == 1} {
        incr failed
        if {[llength $rows]} {
            lappend failed_rows {*}$rows
            puts "MISS (listed) $suite:$name: [first_line $message]"
        } else {
            puts "FAIL $suite:$name: [first_line $message]"
            set status 1
        }
    } else {
        incr passed
        if {[dict exists $listed $key]} {
            puts "PASS $suite:$name$detail (listed in signoff/pending, remove the row)"
            set status 1
        } else {
            puts "PASS $suite:$name$detail"
        }
    }
    flush stdout
}

# Flag rows with nothing failing under them, on a full run only
if {[llength $argv] == 0} {
    dict for {row reason} $listed {
        set exact [expr {[string first * $row] < 0}]
        if {$row ni $failed_rows && !($exact && $row in $matched_rows)} {
            puts "STALE $row: nothing under it fails, remove the row"
            set status 1
        }
    }
}

puts "$passed passed, $failed failed"
exit $status
