* 6T cell with the storage labels swapped, hand-written
.subckt sram6t_cell BL BLB WL VDD VSS
X0 qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 q WL BLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 VDD qb q VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4 VSS qb q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 BL WL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends sram6t_cell
