* 6T bit cell with static noise sources at both gates, for tests
* The Q-side gate sits v(VN) above QB and the QB-side gate v(VN) below Q, so a
* positive VN pushes a stored 1 on Q towards a flip and a negative VN a stored 0.
.subckt sram6t_cell_noise BL BLB WL VDD VSS VN access_q=0.42 pulldown=0.42
ENQB QBG QB VN 0 1
ENQ Q QG VN 0 1

* Q side
XPU0 Q QBG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD0 Q QBG VSS VSS sky130_fd_pr__nfet_01v8 w={pulldown} l=0.15
XAX0 BL WL Q VSS sky130_fd_pr__nfet_01v8 w={access_q} l=0.15

* QB side
XPU1 QB QG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD1 QB QG VSS VSS sky130_fd_pr__nfet_01v8 w={pulldown} l=0.15
XAX1 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends sram6t_cell_noise
