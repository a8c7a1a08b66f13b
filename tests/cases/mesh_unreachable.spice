* inverter mesh whose nfet source hangs on a piece of VSS with no resistor to the port
.subckt inverter A Y VDD VSS
X0 Y__label1xt0 A__label0xt0 VSS__label3xt0 VSS__label3xt1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 VDD__label2xt0 A__label0xt1 Y__label1xt1 VDD__label2xt1 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Rw0 VSS__label3xn0 VSS__label3xt0 400
Rw1 VSS__label3xt1 VSS 1k
Rw2 VDD VDD__label2xt0 1.3k
Rw3 VDD VDD__label2xt1 500
Rw4 Y Y__label1xt0 200
Rw5 Y Y__label1xt1 350
Rw6 A A__label0xt0 150
Rw7 A A__label0xt1 150
.ends inverter
