# Mismatch spread tests

package require ishlobe::spread
package require ishlobe::sim

namespace eval spread_tests {}

# Write a signoff sim folder with one post.log a sample
proc spread_tests::run_folder {name values {first 1}} {
    set folder [ishlobe::sim::folder spread/$name]
    file delete -force $folder
    set number $first
    foreach value $values {
        set sample [file join $folder spec snm ff_hot_sample_$number]
        file mkdir $sample
        set channel [open [file join $sample post.log] w]
        puts $channel "hold lobes: upper 650.000 mV, lower 700.000 mV"
        puts $channel "hold_snm = 650.000"
        puts $channel "read_snm = $value"
        close $channel
        incr number
    }
    return $folder
}

# signoff sim printed 156.0026526561424 mV as read_snm_mc for these three ff_hot
# samples (seeds 1 to 3). By hand: mean 203.5027, squared deviations 131.11,
# 326.48 and 43.80 over 2 give a sigma of 15.8333 mV. A sigma over n instead of
# n - 1 would give 164.72 mV.
case spread statistics_match_signoff {
    set result [ishlobe::spread::statistics {214.953 185.434 210.121}]
    expect_near mean [dict get $result mean] 203.502667 1e-6
    expect_near sigma [dict get $result sigma] 15.83334 1e-4
    expect_near "mean - 3 sigma" [dict get $result low] 156.0026526561424 1e-6
    note "[format %.4f [dict get $result low]] mV"
}

case spread least_in_both_orders {
    foreach values {{5.0 1.0 3.0} {3.0 1.0 5.0} {1.0 5.0 3.0} {3.0 5.0 1.0}} {
        set least [dict get [ishlobe::spread::statistics $values] least]
        if {$least != 1.0} {
            error "least of $values is $least"
        }
    }
}

case spread sets_in_order {
    set results [ishlobe::spread::sets {1 2 3 10 20 30} 3]
    if {[llength $results] != 3} {
        error "[llength $results] results, expected two sets and all"
    }
    foreach result $results mean {2.0 20.0 11.0} count {3 3 6} {
        expect_near mean [dict get $result mean] $mean 1e-12
        if {[dict get $result count] != $count} {
            error "count [dict get $result count], expected $count"
        }
    }
}

case spread bad_values_fail {
    expect_error {ishlobe::spread::statistics {1.0}} "1 values*"
    expect_error {ishlobe::spread::statistics {1.0 abc}} "value 'abc'*"
    expect_error {ishlobe::spread::statistics {1.0 nan}} "value 'nan'*"
    expect_error {ishlobe::spread::statistics {1.0 inf}} "value 'inf'*"
    expect_error {ishlobe::spread::sets {1 2 3 4 5} 2} "5 values do not split*"
    expect_error {ishlobe::spread::sets {} 2} "0 values do not split*"
    expect_error {ishlobe::spread::sets {1 2 3 4} 1} "set size '1'*"
}

case spread reads_run_folder {
    set folder [spread_tests::run_folder good {214.953 185.434 210.121 200.0} 410001]
    lassign [ishlobe::spread::samples $folder snm ff_hot read_snm] first values
    if {$first != 410001 || $values ne {214.953 185.434 210.121 200.0}} {
        error "read $first: $values"
    }
    lassign [run_command tclsh tools/mismatch_spread.tcl $folder ff_hot read_snm 2] status output
    if {$status != 0 || ![regexp -line {^all\s+seeds 410001 to 410004\s} $output]} {
        error "exit $status: [first_line $output]"
    }
}

case spread bad_run_folders_fail {
    set problems {}
    foreach {label action pattern} {
        gap {file delete -force [file join $folder spec snm ff_hot_sample_2]} "sample 2 of ff_hot is missing*"
        no_log {file delete [file join $folder spec snm ff_hot_sample_3 post.log]} "sample 3 has no post.log"
        garbled {
            set channel [open [file join $folder spec snm ff_hot_sample_1 post.log] a]
            puts $channel "read_snm = abc"
            close $channel
        } "sample 1: figure read_snm has no number*"
        no_figure {
            set channel [open [file join $folder spec snm ff_hot_sample_2 post.log] w]
            puts $channel "hold_snm = 650.000"
            close $channel
        } "sample 2 gives no read_snm"
        no_samples {file delete -force [file join $folder spec snm]} "no samples of ff_hot*"
    } {
        set folder [spread_tests::run_folder $label {1.0 2.0 3.0 4.0}]
        eval $action
        if {![catch {ishlobe::spread::samples $folder snm ff_hot read_snm} message]} {
            lappend problems "$label: no error"
        } elseif {![string match $pattern $message]} {
            lappend problems "$label: $message"
        }
        lassign [run_command tclsh tools/mismatch_spread.tcl $folder ff_hot read_snm 2] status output
        if {$status == 0} {
            lappend problems "$label: the tool exited 0"
        }
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
}
