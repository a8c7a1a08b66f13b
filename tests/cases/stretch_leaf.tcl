# Stretched 6T leaf for the tile tests
#
# Run once from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       tests/cases/stretch_leaf.tcl
# It wrote tests/cases/sram6t_cell_stretched.mag from the leaf of the same commit.
# Each cut runs through one n strip where only the strip, its gates and
# horizontal wires cross it, so both strips grow by 0.07 um (pull-downs and
# access devices at 0.49 um) and the leaf grows by 0.05 um in y between the
# lower gates and the storage-node contacts.

snap internal
addpath layout
load sram6t_cell

# widen the Q-side n strip on its right edge
box values 145 -200 2000 600
select area
stretch e 14
select clear

# widen the QB-side n strip on its left part, clear of its contact pad
box values 677 -200 2000 600
select area
stretch e 14
select clear

# stretch in y above the lower gates
box values -200 77 2000 600
select area
stretch n 10
select clear

# set the new abutment box and write the leaf
property FIXED_BBOX "0 0 826 214"
drc catchup
save tests/cases/sram6t_cell_stretched
quit -noprompt
