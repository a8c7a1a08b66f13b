Static noise sources that flip the 6T cell, for tests
.param vdd=1.8 wordline=1 access_q=0.42 pulldown=0.42
.csparam supply={vdd}

VDD vdd 0 {vdd}
VSS vss 0 0
VWL wl 0 {wordline*vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}

* xa holds a 1 on Q and flips under a rising noise source, xb holds a 0
VNA vna 0 0
xa bl blb wl vdd vss vna sram6t_cell_noise access_q={access_q} pulldown={pulldown}
VNB vnb 0 0
xb bl blb wl vdd vss vnb sram6t_cell_noise access_q={access_q} pulldown={pulldown}
.nodeset v(xa.q)={vdd} v(xa.qb)=0 v(xb.q)=0 v(xb.qb)={vdd}

* Sweep each cell in a run of its own, so that one flip cannot drag the other.
* A 5 mV sweep finds each flip, then a 0.1 mV sweep within 10 mV of it.
.control
let half = 0.5*$&supply
dc VNA 0 $&half 5m
meas dc coarse_one find v(vna) when v(xa.q)=v(xa.qb)
let from = coarse_one - 10m
let to = coarse_one + 10m
dc VNA $&from $&to 0.1m
meas dc flip_one find v(vna) when v(xa.q)=v(xa.qb)
let margin_one = 1000*flip_one
set found_one = $&margin_one

let stop = -half
dc VNB 0 $&stop -5m
meas dc coarse_zero find v(vnb) when v(xb.q)=v(xb.qb)
let from = coarse_zero + 10m
let to = coarse_zero - 10m
dc VNB $&from $&to -0.1m
meas dc flip_zero find v(vnb) when v(xb.q)=v(xb.qb)
let margin_zero = -1000*flip_zero
echo "flip_one = $found_one"
echo "flip_zero = $&margin_zero"
.endc
.end
