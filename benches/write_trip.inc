* Write-trip recipe of the write benches, for every cell of the project
*
* The deck that includes it instantiates two copies of the cell with the word
* line high: xa, which holds a 1 on Q and is written through BL from VBL_A,
* and xb, which holds a 1 on QB and is written through BLB from VBLB_B. That
* deck also defines the supply in the parameter supply and the sweep step in
* write_down.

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
