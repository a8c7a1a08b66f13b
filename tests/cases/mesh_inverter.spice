* inverter mesh, named as Magic's extresist names the pieces of a net
.subckt inverter A Y VDD VSS
X0 Y__label1xt0 A__label0xt0 VSS__label3xt0 VSS__label3xt1 sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15
X1 VDD__label2xt0 A__label0xt1 Y__label1xt1 VDD__label2xt1 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* VSS to the nfet source is a bridge
Rw0 VSS VSS__label3xn0 100
Rw1 VSS VSS__label3xn1 200
Rw2 VSS__label3xn0 VSS__label3xn1 0.3k
Rw3 VSS__label3xn0 VSS__label3xt0 400.0
Rw4 VSS__label3xn1 VSS__label3xt0 5e2
Rw5 VSS__label3xt1 VSS 1K
* VDD to the pfet source is a series pair
Rw6 VDD VDD__label2xn0
+ 0.1k
Rw7 VDD__label2xn0 VDD__label2xt0 1.2kohm
Rw8 VDD VDD__label2xt1 500
* Y to the nfet drain is a parallel pair
Rw9 Y Y__label1xt0 300
Rw10 Y__label1xt0 Y 600
Rw11 Y Y__label1xt1 350
Rw12 A A__label0xt0 150
Rw13 A A__label0xt1 150
Cw0 Y VSS 1.5e-16
.ends inverter
