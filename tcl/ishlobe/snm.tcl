# Static noise margin

package require Tcl 8.6
package provide ishlobe::snm 0.1

namespace eval ishlobe::snm {
    namespace export extract load from_run

    # End-level window, as a share of the supply
    variable near 0.1

    # Sweep ends must lie this close to 0 and VDD, as a share of the supply
    variable span 0.01

    # Crossings closer than this are one crossing (V)
    variable merge 1e-6

    # Rounding allowance on segment bounds (V)
    variable slack 1e-9

    # decimal number, as ngspice writes it
    variable number {^\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*$}
}

# Raise an extractor error whose message starts with its code
proc ishlobe::snm::fail {code detail} {
    return -code error -errorcode [list SNM {*}$code] "$code: $detail"
}

# Test for a decimal number of finite size
proc ishlobe::snm::finite {value} {
    variable number
    if {![regexp $number $value]} {
        return 0
    }
    return [expr {abs($value) < 1e30}]
}

# Split a curve into Vin and Vout lists, or fail with SNM_INPUT
proc ishlobe::snm::curve {name points} {
    if {[llength $points] < 3} {
        if {[llength $points] == 0} {
            fail SNM_INPUT "curve $name is missing"
        }
        fail SNM_INPUT "curve $name has [llength $points] points, at least 3 are needed"
    }
    set inputs {}
    set outputs {}
    set index 0
    foreach point $points {
        if {[llength $point] != 2} {
            fail SNM_INPUT "point $index of curve $name is '$point', not a (Vin, Vout) pair"
        }
        lassign $point input output
        if {![string is double -strict $input] || ![string is double -strict $output]
                || !($input == $input && $output == $output && abs($input) < 1e30 && abs($output) < 1e30)} {
            fail SNM_INPUT "point $index of curve $name is '$point', not two numbers"
        }
        if {$index > 0 && $input <= [lindex $inputs end]} {
            fail SNM_INPUT "Vin of curve $name does not rise at point $index ([lindex $inputs end] V, then $input V)"
        }
        lappend inputs [expr {double($input)}]
        lappend outputs [expr {double($output)}]
        incr index
    }
    return [list $inputs $outputs]
}

# Check the sweep span and, where asked, the output levels at both ends of a curve
proc ishlobe::snm::levels {name inputs outputs case vdd ends} {
    variable near
    variable span
    set first [lindex $inputs 0]
    set last [lindex $inputs end]
    if {abs($first) > $span * $vdd || abs($last - $vdd) > $span * $vdd} {
        fail SNM_INPUT "curve $name sweeps Vin from $first V to $last V, not from 0 to $vdd V"
    }
    if {!$ends} {
        return
    }

    # Start near VDD in every case
    set high [lindex $outputs 0]
    if {$high < (1.0 - $near) * $vdd} {
        fail SNM_RANGE "curve $name gives [format %.4f $high] V at Vin = 0, under [format %.4f [expr {(1.0 - $near) * $vdd}]] V"
    }

    # End near 0 in hold, and under VDD/2 in read, where the access device holds the low node up
    set low [lindex $outputs end]
    if {$case eq "hold" && $low > $near * $vdd} {
        fail SNM_RANGE "hold curve $name gives [format %.4f $low] V at Vin = VDD, over [format %.4f [expr {$near * $vdd}]] V"
    }
    if {$case eq "read" && $low >= 0.5 * $vdd} {
        fail SNM_RANGE "read curve $name gives [format %.4f $low] V at Vin = VDD, not under VDD/2"
    }
}

# Clamp each value to 0 and VDD
proc ishlobe::snm::rails {values vdd} {
    return [lmap value $values {
        expr {$value < 0.0 ? 0.0 : $value > $vdd ? double($vdd) : $value}
    }]
}

# Distance of each point from the 45 degree line through the origin, which must fall along the curve
proc ishlobe::snm::diagonals {name xs ys} {
    set offsets {}
    foreach x $xs y $ys {
        set offset [expr {$y - $x}]
        if {[llength $offsets] && $offset >= [lindex $offsets end]} {
            fail SNM_INPUT "curve $name rises at 45 degrees or steeper near ([format %.4f $x] V, [format %.4f $y] V), so it is no inverter curve"
        }
        lappend offsets $offset
    }
    return $offsets
}

# Intersect the lines of two segments by the ten cases of the note
#
# Cases are numbered as in the note's text (Data Reduction Procedure). Its
# pseudo-code comments swap cases 1 and 2, calling both-vertical case 1.
# The note writes every intercept as [(Y1 X2) - (Y1 X2)] / (X2 - X1), which is
# always zero. The line through both points has (Y1 X2 - Y2 X1) / (X2 - X1).
proc ishlobe::snm::intercept {bitx0 bity0 bitx1 bity1 barx0 bary0 barx1 bary1} {
    set bit_flat [expr {$bity0 == $bity1}]
    set bit_upright [expr {$bitx0 == $bitx1}]
    set bar_flat [expr {$bary0 == $bary1}]
    set bar_upright [expr {$barx0 == $barx1}]

    # case 1: both horizontal
    if {$bit_flat && $bar_flat} {
        return {}
    }

    # case 2: both vertical
    if {$bit_upright && $bar_upright} {
        return {}
    }

    # case 3: bit horizontal, bitbar vertical
    if {$bit_flat && $bar_upright} {
        return [list $barx0 $bity0]
    }

    # case 4: bit vertical, bitbar horizontal
    if {$bit_upright && $bar_flat} {
        return [list $bitx0 $bary0]
    }

    # slopes and intercepts of the sloped lines
    if {!$bit_flat && !$bit_upright} {
        set bit_slope [expr {double($bity1 - $bity0) / ($bitx1 - $bitx0)}]
        set bit_offset [expr {double($bity0 * $bitx1 - $bity1 * $bitx0) / ($bitx1 - $bitx0)}]
    }
    if {!$bar_flat && !$bar_upright} {
        set bar_slope [expr {double($bary1 - $bary0) / ($barx1 - $barx0)}]
        set bar_offset [expr {double($bary0 * $barx1 - $bary1 * $barx0) / ($barx1 - $barx0)}]
    }

    # case 5: bit horizontal, bitbar sloped
    if {$bit_flat} {
        return [list [expr {($bity0 - $bar_offset) / $bar_slope}] $bity0]
    }

    # case 6: bitbar horizontal, bit sloped
    if {$bar_flat} {
        return [list [expr {($bary0 - $bit_offset) / $bit_slope}] $bary0]
    }

    # case 7: bit vertical, bitbar sloped
    if {$bit_upright} {
        return [list $bitx0 [expr {$bar_slope * $bitx0 + $bar_offset}]]
    }

    # case 8: bitbar vertical, bit sloped
    if {$bar_upright} {
        return [list $barx0 [expr {$bit_slope * $barx0 + $bit_offset}]]
    }

    # case 9: parallel
    if {$bit_slope == $bar_slope} {
        return {}
    }

    # case 10: sloped, not parallel
    set denominator [expr {$bit_slope - $bar_slope}]
    return [list [expr {($bar_offset - $bit_offset) / $denominator}] \
        [expr {($bit_slope * $bar_offset - $bar_slope * $bit_offset) / $denominator}]]
}

# Test a value against a range in either order, with the rounding allowance
proc ishlobe::snm::within {value end0 end1} {
    variable slack
    if {$end0 > $end1} {
        lassign [list $end1 $end0] end0 end1
    }
    return [expr {$value >= $end0 - $slack && $value <= $end1 + $slack}]
}

# Find every crossing of the two aligned curves, as sorted, merged {x y} pairs
#
# The note pairs every bit segment with every bitbar segment. The bitbar Y
# falls strictly with its index, so only the bitbar segments whose Y range
# meets the bit segment's are tried, and their first and last index move
# along with the bit segment. The note's pseudo-code resets its crossing
# counter inside that loop. Here every crossing is collected first and
# counted once, after the loop.
proc ishlobe::snm::crossings {bitx bity barx bary} {
    variable slack
    variable merge
    set last [expr {[llength $barx] - 2}]
    set count [expr {[llength $bitx] - 1}]
    set start 0
    set stop 0
    set found {}

    # Keep min(), max() and index arithmetic out of these loops, because in
    # Tcl 8.6 they cost about five times the rest of the loop body.
    for {set i 0} {$i < $count} {incr i} {
        set next [expr {$i + 1}]
        set x0 [lindex $bitx $i]
        set x1 [lindex $bitx $next]
        set y0 [lindex $bity $i]
        set y1 [lindex $bity $next]
        if {$y0 < $y1} {
            set low [expr {$y0 - $slack}]
            set high [expr {$y1 + $slack}]
        } else {
            set low [expr {$y1 - $slack}]
            set high [expr {$y0 + $slack}]
        }

        # first bitbar segment that reaches down to high
        while {$start > 0 && [lindex $bary $start] <= $high} {
            incr start -1
        }
        while {$start <= $last && [lindex $bary [expr {$start + 1}]] > $high} {
            incr start
        }

        # last bitbar segment that starts at or over low
        while {$stop < $last && [lindex $bary [expr {$stop + 1}]] >= $low} {
            incr stop
        }
        while {$stop >= 0 && [lindex $bary $stop] < $low} {
            incr stop -1
        }

        for {set j $start} {$j <= $stop} {incr j} {
            set following [expr {$j + 1}]
            set u0 [lindex $barx $j]
            set u1 [lindex $barx $following]
            if {($u0 < $x0 - $slack && $u1 < $x0 - $slack) || ($u0 > $x1 + $slack && $u1 > $x1 + $slack)} {
                continue
            }
            set v0 [lindex $bary $j]
            set v1 [lindex $bary $following]
            set point [intercept $x0 $y0 $x1 $y1 $u0 $v0 $u1 $v1]
            if {![llength $point]} {
                continue
            }
            lassign $point x y

            # Bounds are inclusive, so a crossing on a shared data point is found
            # up to four times. The merge below keeps one.
            if {[within $x $x0 $x1] && [within $x $u0 $u1] && [within $y $y0 $y1] && [within $y $v0 $v1]} {
                lappend found [list $x $y]
            }
        }
        if {$stop < 0} {
            set stop 0
        }
    }

    # merge crossings within 1 uV
    set merged {}
    foreach point [lsort -real -index 0 $found] {
        lassign $point x y
        if {[llength $merged]} {
            lassign [lindex $merged end] previous_x previous_y
            if {abs($x - $previous_x) <= $merge && abs($y - $previous_y) <= $merge} {
                continue
            }
        }
        lappend merged $point
    }
    return $merged
}

# Longest diagonal from the points of one curve inside a lobe to the other curve, in V
#
# A point is inside when its key (X for the bit curve, Y for the bitbar curve)
# lies strictly between low and high. Its 45 degree line y = x + offset meets
# the other curve on the segment whose end offsets hold it. The offsets fall
# along each curve, so the segment is searched onward from the last one found.
# The intercept is the note's, with its vertical-segment branch. The length
# is sense * (x - reach), and a negative one lands on the wrong side.
proc ishlobe::snm::longest {name which keys xs ys offsets low high other_xs other_ys other_offsets sense} {
    variable slack
    set last [expr {[llength $other_xs] - 2}]
    set top [lindex $other_offsets 0]
    set bottom [lindex $other_offsets end]
    set j 0
    set longest 0.0
    foreach key $keys x $xs y $ys offset $offsets {
        if {$key <= $low || $key >= $high} {
            continue
        }
        if {$offset > $top || $offset < $bottom} {
            fail SNM_SIDE "the diagonal from $name point ([format %.4f $x] V, [format %.4f $y] V) misses the other curve"
        }

        # segment j holds the offset between its ends
        while {$j > 0 && [lindex $other_offsets $j] < $offset} {
            incr j -1
        }
        while {$j < $last && [lindex $other_offsets [expr {$j + 1}]] > $offset} {
            incr j
        }
        set next [expr {$j + 1}]
        set x0 [lindex $other_xs $j]
        set x1 [lindex $other_xs $next]
        set y0 [lindex $other_ys $j]
        set y1 [lindex $other_ys $next]

        # intercept with the segment's line
        if {$x0 == $x1} {
            set reach $x0
        } else {
            set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
            set line_offset [expr {$y0 - $x0 * $slope}]
            set reach [expr {($line_offset - $offset) / (1.0 - $slope)}]
        }
        set meeting_y [expr {$reach + $offset}]
        if {($reach < $x0 - $slack && $reach < $x1 - $slack) || ($reach > $x0 + $slack && $reach > $x1 + $slack)
                || ($meeting_y < $y0 - $slack && $meeting_y < $y1 - $slack)
                || ($meeting_y > $y0 + $slack && $meeting_y > $y1 + $slack)} {
            fail SNM_SIDE "the diagonal from $name point ([format %.4f $x] V, [format %.4f $y] V) meets no segment of the other curve"
        }

        set length [expr {$sense * ($x - $reach)}]
        if {$length < -$slack} {
            fail SNM_SIDE "in the $which lobe the diagonal from $name point ([format %.4f $x] V, [format %.4f $y] V) lands on the wrong side"
        }
        if {$length > $longest} {
            set longest $length
        }
    }
    return $longest
}

# Longest diagonal of one lobe, in V
#
# The upper lobe lies between the crossings at the smallest and the middle X,
# with the bit curve above and to the right of the bitbar curve. In the lower
# lobe the bitbar curve lies above.
proc ishlobe::snm::lobe {which outer middle bitx bity bit_offsets barx bary bar_offsets} {
    lassign $outer outer_x outer_y
    lassign $middle middle_x middle_y
    lassign [lsort -real [list $outer_x $middle_x]] low_x high_x
    lassign [lsort -real [list $outer_y $middle_y]] low_y high_y
    set sense [expr {$which eq "upper" ? 1 : -1}]

    # diagonals from bit points to the bitbar curve
    set from_bit [longest bit $which $bitx $bitx $bity $bit_offsets $low_x $high_x \
        $barx $bary $bar_offsets $sense]

    # Diagonals from bitbar points to the bit curve. The note's step 6.2 indexes
    # the bitbar point with the bit index; each point here uses its own.
    set from_bar [longest bitbar $which $bary $barx $bary $bar_offsets $low_y $high_y \
        $bitx $bity $bit_offsets [expr {-$sense}]]
    return [expr {$from_bit > $from_bar ? $from_bit : $from_bar}]
}

# SNM of a butterfly, in mV, as a dict of snm, upper, lower and crossings
#
# bit and bitbar are lists of {Vin Vout} pairs, Vin rising. The case is hold
# or read, and vdd the supply in V. With ends 0 the end levels are not
# checked, because near the retention voltage a pair that still holds has its
# low end far above 0.
proc ishlobe::snm::extract {bit bitbar case vdd {ends 1}} {
    if {$case ni {hold read}} {
        error "case '$case' is neither hold nor read"
    }
    if {![finite $vdd] || $vdd <= 0} {
        error "supply '$vdd' is not a positive number"
    }
    lassign [curve bit $bit] bit_in bit_out
    lassign [curve bitbar $bitbar] bar_in bar_out
    if {$ends ni {0 1}} {
        error "end check '$ends' is neither 0 nor 1"
    }
    levels bit $bit_in $bit_out $case $vdd $ends
    levels bitbar $bar_in $bar_out $case $vdd $ends

    # Clamp outputs to the rails after the level check. A hold curve can
    # overshoot VDD by tens of microvolts near Vin = 0, and the stable point
    # then lies just outside the swept square, where the curves miss each other.
    set bit_out [rails $bit_out $vdd]
    set bar_out [rails $bar_out $vdd]

    # Align: the bitbar curve is transposed and its index reversed
    set bitx $bit_in
    set bity $bit_out
    set barx [lreverse $bar_out]
    set bary [lreverse $bar_in]
    set bit_offsets [diagonals bit $bitx $bity]
    set bar_offsets [diagonals bitbar $barx $bary]

    # count crossings
    set points [crossings $bitx $bity $barx $bary]
    if {[llength $points] != 3} {
        set where [join [lmap point $points {format "(%.4f, %.4f)" {*}$point}] ", "]
        set count [llength $points]
        set times [expr {$count == 0 ? "nowhere" : $count == 1 ? "once at $where" : "$count times at $where"}]
        fail "SNM_CROSSINGS $count" "the curves cross $times, not three times"
    }
    lassign $points upper_crossing middle_crossing lower_crossing

    # measure both lobes
    set upper [lobe upper $upper_crossing $middle_crossing $bitx $bity $bit_offsets $barx $bary $bar_offsets]
    set lower [lobe lower $lower_crossing $middle_crossing $bitx $bity $bit_offsets $barx $bary $bar_offsets]
    return [dict create snm [expr {1000.0 * ($upper < $lower ? $upper : $lower)}] \
        upper [expr {1000.0 * $upper}] lower [expr {1000.0 * $lower}] crossings $points]
}

# SNM of one case (hold or read) from the curves that the butterfly recipe (benches/butterfly.inc) wrote into a folder
proc ishlobe::snm::from_run {folder case vdd} {
    return [extract [load [file join $folder ${case}_q.dat]] [load [file join $folder ${case}_qb.dat]] $case $vdd]
}

# Read a curve that ngspice's wrdata wrote: a header line, then sweep, Vin and Vout
proc ishlobe::snm::load {path} {
    if {![file isfile $path]} {
        fail SNM_INPUT "no curve file $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel

    # skip a header of names only
    set offset 1
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set numbers 0
    foreach word $names {
        incr numbers [finite $word]
    }
    if {[llength $names] && $numbers == 0} {
        set lines [lrange $lines 1 end]
        set offset 2
    }
    set points {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || ![finite [lindex $words 0]] || ![finite [lindex $words 1]] || ![finite [lindex $words 2]]} {
            fail SNM_INPUT "line $offset of $path is '[string trim $line]', not three numbers"
        }
        lappend points [lrange $words 1 2]
        incr offset
    }
    return $points
}
