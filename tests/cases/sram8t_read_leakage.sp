Read leakage of the 8T cell with Q holding 0, with no read current printed
.param vdd=1.8
.csparam supply={vdd}

VDD vdd 0 {vdd}
VSS vss 0 0
VWWL wwl 0 0
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
VRBL rbl 0 {vdd}
VRWL rwl 0 0
xdut bl blb wwl rbl rwl vdd vss sram8t_cell
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

* The read word line stays low, so only the leakage is printed
.control
op
let read_leakage = -1e9*i(vrbl)
echo "read_leakage = $&read_leakage"
.endc
.end
