* 6T bit cell, hand-written
.subckt sram6t_cell BL BLB WL VDD VSS
* Q side
XPU0 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD0 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.49 l=0.15
XAX0 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* QB side
XPU1 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD1 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.49 l=0.15
XAX1 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends sram6t_cell
