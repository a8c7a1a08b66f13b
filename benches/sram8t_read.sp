Read current and read leakage of the 8T cell with Q holding 0
.param vdd=1.8
.csparam supply={vdd}

* supplies and write lines; the write word line stays low, so the core holds its state
VDD vdd 0 {vdd}
VSS vss 0 0
VWWL wwl 0 0
VBL bl 0 {vdd}
VBLB blb 0 {vdd}

* the read bit line at the supply, and the read word line, which the sweep raises
VRBL rbl 0 {vdd}
VRWL rwl 0 0
xdut bl blb wwl rbl rwl vdd vss sram8t_cell

* Q holds 0. A nodeset only guides the first operating point, which then
* settles in the state that the cell itself holds, and on an extracted net
* the other pieces follow the labelled one through their resistors, as in the
* write benches on the extracted 6T leaf (an .ic would fix one piece only).
* The levels are printed to show the state.
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

* One sweep of two points: the read word line low, then at the supply. The
* second point starts from the first, so the state carries over.
.control
dc VRWL 0 $&supply $&supply
let read_leakage = -1e9*i(vrbl)[0]
let read_current = -1e6*i(vrbl)[1]
let q_low = 1000*v(xdut.q)[0]
let q_high = 1000*v(xdut.q)[1]
let qb_low = 1000*v(xdut.qb)[0]
let qb_high = 1000*v(xdut.qb)[1]
echo "stored levels with RWL low: Q $&q_low mV, QB $&qb_low mV"
echo "stored levels with RWL high: Q $&q_high mV, QB $&qb_high mV"
echo "read_leakage = $&read_leakage"
echo "read_current = $&read_current"
.endc
.end
