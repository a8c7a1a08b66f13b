* 6T cell whose Q label was lost, so extraction names the net itself, hand-written
.subckt sram6t_cell BL BLB WL VDD VSS
X0 a_25_41# qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 a_25_41# qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 qb WL BLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 VDD a_25_41# qb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4 VSS a_25_41# qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 BL WL a_25_41# VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends sram6t_cell
