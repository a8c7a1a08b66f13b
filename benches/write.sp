Write margin of the 6T cell (bit-line trip)
.param vdd=1.8
.csparam supply={vdd}

* supplies and word line
VDD vdd 0 {vdd}
VSS vss 0 0
VWL wl 0 {vdd}

* xa holds a 1 on Q and is written through BL
VBLA bla 0 {vdd}
VBLBA blba 0 {vdd}
xa bla blba wl vdd vss sram6t_cell

* xb holds a 1 on QB and is written through BLB
VBLB blb 0 {vdd}
VBLBB blbb 0 {vdd}
xb blb blbb wl vdd vss sram6t_cell

.nodeset v(xa.q)={vdd} v(xa.qb)=0 v(xb.q)=0 v(xb.qb)={vdd}

* Sweep each cell in a run of its own. In one shared sweep the flip of one
* cell drags the other through a false crossing, which overstates an unequal cell.
.control
dc VBLA $&supply 0 -1m
let trip_q = -1
meas dc trip_q find v(bla) when v(xa.q)=v(xa.qb)
set found_q = $&trip_q

dc VBLBB $&supply 0 -1m
let trip_qb = -1
meas dc trip_qb find v(blbb) when v(xb.q)=v(xb.qb)
let trip_q = $found_q

* print the smaller trip only when both cells flipped
if trip_q >= 0 & trip_qb >= 0
  let margin = 1000*trip_q
  if trip_qb < trip_q
    let margin = 1000*trip_qb
  end
  echo "write_margin = $&margin"
end
.endc
.end
