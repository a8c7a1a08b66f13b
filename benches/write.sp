Write margin of the 6T cell (bit-line trip)
.param vdd=1.8
.csparam supply={vdd}
.param write_step=1m
.csparam write_down={-write_step}

* supplies and word line
VDD vdd 0 {vdd}
VSS vss 0 0
VWL_W wl_w 0 {vdd}

* xa holds a 1 on Q and is written through BL
VBL_A bl_a 0 {vdd}
VBLB_A blb_a 0 {vdd}
xa bl_a blb_a wl_w vdd vss sram6t_cell

* xb holds a 1 on QB and is written through BLB
VBL_B bl_b 0 {vdd}
VBLB_B blb_b 0 {vdd}
xb bl_b blb_b wl_w vdd vss sram6t_cell

.nodeset v(xa.q)={vdd} v(xa.qb)=0 v(xb.q)=0 v(xb.qb)={vdd}

* Sweep each cell in a run of its own. In one shared sweep the flip of one
* cell drags the other through a false crossing, which overstates an unequal cell.
.control
dc VBL_A $&supply 0 $&write_down
let trip_q = -1
meas dc trip_q find v(bl_a) when v(xa.q)=v(xa.qb)
set found_q = $&trip_q

dc VBLB_B $&supply 0 $&write_down
let trip_qb = -1
meas dc trip_qb find v(blb_b) when v(xb.q)=v(xb.qb)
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
