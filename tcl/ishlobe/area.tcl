# Bit cell area model

package require Tcl 8.6
package provide ishlobe::area 0.1

namespace eval ishlobe::area {
    # Drawing grid (um)
    variable grid 0.005

    # Across the lone 6T cell, left to right, as {size why}. The names
    # pulldown, pullup and access stand for device widths (um).
    variable across {
        {0.125 "psdm that Magic grows around the p tap"}
        {0.17 "p tap, as wide as its contact (licon.1)"}
        {0.27 "p tap to n diffusion (diff/tap.3)"}
        {qstrip "Q-side n strip, the widest of pull-down, access and source end"}
        {0.34 "n diffusion to n-well (diff/tap.9)"}
        {0.18 "n-well past p diffusion (diff/tap.8)"}
        {pstrip "p strip, the wider of pull-up and source end"}
        {0.235 "p diffusion to the cross-couple poly contact (licon.9, psdm.5a)"}
        {0.17 "cross-couple poly contacts, stacked in y (licon.1)"}
        {0.235 "poly contact to p diffusion (licon.9, psdm.5a)"}
        {pstrip "p strip"}
        {0.18 "n-well past p diffusion (diff/tap.8)"}
        {0.34 "n-well to n diffusion (diff/tap.9)"}
        {nstrip "QB-side n strip, whose source end lies beside the upper gate row, clear of the word-line contact"}
        {0.19 "n diffusion to the word-line poly contact (licon.14)"}
        {0.17 "word-line poly contact (licon.1)"}
        {0.1 "npc that Magic grows around the poly contact"}
    }

    # Down the lone cell, bottom to top, as {size why}
    variable down {
        {0.125 "psdm that Magic grows around the p tap"}
        {0.21 "lower half of the p tap, 0.42 um tall for the least tap area at 0.17 um wide (psd.10b)"}
        {0.13 "upper half of the metal1 pad under via1 on the lower pitch line"}
        {0.14 "metal1 space (m1.2)"}
        {0.48 "metal1 word-line band over both staggered word-line contacts"}
        {0.14 "metal1 space (m1.2)"}
        {0.13 "lower half of the metal1 pad on the upper pitch line"}
        {jog "jog of the n strip where pull-down and access differ"}
        {0.125 "upper half of the VDD contact with its p diffusion end (licon.5a)"}
        {0.18 "n-well past p diffusion (diff/tap.8)"}
    }

    # Where the n strip steps between two widths, the wider part must reach
    # 0.25 um past its gate (poly.7) and stay 0.075 um from the other gate
    # (poly.4), so the 0.32 um gap between the gates grows by 0.005 um and
    # every row above it moves up.
    variable jog 0.005

    # A source end with two contacts side by side, each under its own mcon:
    # two contacts (licon.1), the mcon space (mcon.2) and the diffusion
    # around them (licon.5a)
    variable source_end [expr {2 * 0.17 + 0.19 + 2 * 0.04}]

    # Across the 8T cell, what the read port adds after the Q-side n strip.
    # The QB poly that gates the pull-down crosses the read strip on its way
    # to the p strip, so XRD needs no poly of its own. The RWL poly contact
    # sits right of the read strip at the height of the RWL track, where the p
    # strip beside it has no diffusion, so it adds nothing across.
    variable read_across {
        {0.27 "Q-side n strip to the read strip (diff/tap.3)"}
        {rstrip "read strip, as wide as both read devices"}
    }

    # Down the 8T cell, what the RWL track adds between the word-line band and the upper pads
    variable read_down {
        {0.14 "metal1 space (m1.2)"}
        {0.14 "RWL metal1 track, widened for its mcon only beside the pads (m1.1)"}
    }
}

# Check one width (um)
proc ishlobe::area::width {name value} {
    variable grid
    if {![string is double -strict $value] || $value < 0.42} {
        error "$name width '$value' is not a number of at least 0.42 um"
    }
    if {abs($value / $grid - round($value / $grid)) > 1e-6} {
        error "$name width $value um is off the $grid um grid"
    }
    return [expr {double($value)}]
}

# Add up one chain of sizes
proc ishlobe::area::chain {terms sizes} {
    set total 0.0
    foreach term $terms {
        set size [lindex $term 0]
        if {[dict exists $sizes $size]} {
            set size [dict get $sizes $size]
        }
        set total [expr {$total + $size}]
    }
    return $total
}

# Bounding box of the lone 6T cell as a dict of width, height and area (um, um2)
#
# The contacts dict gives the diffusion contacts of each pull-down source (n)
# and pull-up source (p), one or two.
proc ishlobe::area::sram6t {pulldown pullup access {contacts {n 1 p 1}}} {
    variable across
    variable down
    variable jog
    variable source_end
    set pulldown [width pull-down $pulldown]
    set pullup [width pull-up $pullup]
    set access [width access $access]
    set ends [dict create n 0.0 p 0.0]
    if {[catch {dict keys $contacts} keys] || [llength $contacts] % 2} {
        error "source contacts '$contacts' are not a dict of n and p"
    }
    foreach key $keys {
        set count [dict get $contacts $key]
        if {$key ni {n p} || $count ni {1 2}} {
            error "source contacts '$contacts' must give n and p one or two each"
        }
        if {$count == 2} {
            dict set ends $key $source_end
        }
    }

    set nstrip [expr {max($pulldown, $access)}]
    set sizes [dict create \
        nstrip $nstrip \
        qstrip [expr {max($nstrip, [dict get $ends n])}] \
        pstrip [expr {max($pullup, [dict get $ends p])}] \
        jog [expr {abs($pulldown - $access) > 1e-9 ? $jog : 0.0}]]
    set width [chain $across $sizes]
    set height [chain $down $sizes]
    return [dict create width $width height $height area [expr {$width * $height}]]
}

# Bounding box of the lone 8T cell as a dict of width, height and area (um, um2)
#
# The core is the 6T cell, and both read devices share one strip at the read width.
proc ishlobe::area::sram8t {pulldown pullup access read {contacts {n 1 p 1}}} {
    variable across
    variable down
    variable read_across
    variable read_down
    set read [width read $read]
    set core [sram6t $pulldown $pullup $access $contacts]
    set extra [dict create rstrip $read]
    set width [expr {[dict get $core width] + [chain $read_across $extra]}]
    set height [expr {[dict get $core height] + [chain $read_down $extra]}]
    return [dict create width $width height $height area [expr {$width * $height}]]
}
