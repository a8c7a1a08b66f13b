Read current of the 8T cell from the discharge of a known capacitor on RBL
* Second simulation of the read bench's read_current: RBL starts at the
* supply on CRBL, the read word line rises in 1 ps at 20 ps, and the time to
* fall by 200 mV gives the mean current CRBL * 200 mV / time.
.param vdd=1.8
.param crbl=100f
.csparam half={vdd/2}
.csparam target={vdd-0.2}
.csparam capacitance={crbl}

VDD vdd 0 {vdd}
VSS vss 0 0
VWWL wwl 0 0
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
VRWL rwl 0 pwl(0 0 20p 0 21p {vdd})
CRBL rbl 0 {crbl}
xdut bl blb wwl rbl rwl vdd vss sram8t_cell
.ic v(rbl)={vdd} v(xdut.q)=0 v(xdut.qb)={vdd}

.control
tran 0.2p 600p
meas tran rise_at when v(rwl)=$&half rise=1
meas tran fall_at when v(rbl)=$&target fall=1
let fall_time = fall_at - rise_at
let tran_current = 1e6*capacitance*0.2/fall_time
let fall_ps = 1e12*fall_time
let q_end = 1000*v(xdut.q)[length(v(xdut.q))-1]
echo "fall_ps = $&fall_ps"
echo "tran_current = $&tran_current"
echo "q_end = $&q_end"
.endc
.end
