# Recipe tests: included files, and the recipes that both cells share

package require ishlobe::sim
package require ishlobe::size

namespace eval recipe_tests {
    variable folder tests/cases/include
}

# Lines of a deck that are neither blank nor comments
proc recipe_tests::cards {lines} {
    return [lsearch -all -inline -not -regexp $lines {^\s*(\*.*)?$}]
}

# Control lines of a deck, with its included files read in
proc recipe_tests::control {path} {
    return [lindex [ishlobe::size::recipe $path] 1]
}

case recipes include_read_in {
    set lines [recipe_tests::cards [ishlobe::sim::lines $recipe_tests::folder/top.sp]]
    set expected {{Deck with a nested include} {VTOP top 0 1} {VMIDDLE middle 0 1} {VLEAF leaf 0 1} .end}
    if {$lines ne $expected} {
        error "read [join $lines { | }]"
    }
}

case recipes include_missing_fails {
    expect_error {ishlobe::sim::lines $recipe_tests::folder/missing.sp} "no file */absent_recipe.inc, included by *missing.sp"
}

case recipes include_loop_fails {
    expect_error {ishlobe::sim::lines $recipe_tests::folder/loop.sp} "*loop_b.inc includes loop_a.inc, which includes it again"
}

case recipes include_without_a_name_fails {
    expect_error {ishlobe::sim::lines $recipe_tests::folder/no_name.sp} "cannot read the included file of '.include'*"
}

case recipes include_of_two_names_fails {
    expect_error {ishlobe::sim::lines $recipe_tests::folder/two_names.sp} "cannot read the included file of '.include leaf.inc middle.inc'*"
}

case recipes absolute_include_left_to_ngspice {
    set lines [recipe_tests::cards [ishlobe::sim::lines $recipe_tests::folder/absolute.sp]]
    if {[lindex $lines 1] ne ".include /nonexistent/models.spice"} {
        error "read [join $lines { | }]"
    }
}

case recipes missing_deck_fails {
    expect_error {ishlobe::sim::lines $recipe_tests::folder/absent.sp} "no deck or netlist */absent.sp"
}

# The sizing tool reads a recipe's included files as the sign-off does, and
# fails with its own code where one is missing
case recipes sizing_recipe_reads_include {
    set lines [recipe_tests::control benches/snm.sp]
    foreach wanted {{alter VREAD $&supply} {wrdata read_q.dat v(xdut.q) v(xdut.qb)}} {
        if {$wanted ni $lines} {
            error "the sizing tool's snm recipe has no control line '$wanted'"
        }
    }
    if {![catch {ishlobe::size::recipe $recipe_tests::folder/missing.sp} message options]} {
        error "a recipe with a missing include was read"
    }
    if {[dict get $options -errorcode] ne {SIZE SIZE_RECIPE}} {
        error "wrong error code [dict get $options -errorcode]: $message"
    }
}

# One recipe serves both cells: the benches of the 6T and the 8T cell run the
# same control lines and storage drivers, and differ only in the cell and its lines
case recipes snm_and_write_recipes_shared {
    foreach {six eight} {benches/snm.sp benches/sram8t_snm.sp benches/write.sp benches/sram8t_write.sp} {
        set first [recipe_tests::control $six]
        if {![llength $first] || $first ne [recipe_tests::control $eight]} {
            error "$six and $eight run different control lines"
        }
    }
    foreach bench {benches/snm.sp benches/sram8t_snm.sp} {
        set lines [recipe_tests::cards [lindex [ishlobe::size::recipe $bench] 0]]
        if {"RFQ fq xdut.q 1m" ni $lines || [lsearch -regexp $lines {^VREAD \S+ 0 0$}] < 0} {
            error "$bench lacks the storage drivers or a VREAD source at 0"
        }
    }
}
