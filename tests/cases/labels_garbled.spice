* 6T cell netlist cut off in a device line, hand-written
.subckt sram6t_cell BL BLB WL VDD VSS
X0 q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 q qb
.ends sram6t_cell
