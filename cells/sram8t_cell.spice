* 8T bit cell, hand-written: the 6T core and a read port of two nfets on RBL
.subckt sram8t_cell BL BLB WWL RBL RWL VDD VSS
* Q side
XPU0 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD0 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAX0 BL WWL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* QB side
XPU1 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD1 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAX1 BLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* read port: the driver's gate is QB, so RBL falls when Q holds 0
XRD RN QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.595 l=0.15
XRA RBL RWL RN VSS sky130_fd_pr__nfet_01v8 w=0.595 l=0.15
.ends sram8t_cell
