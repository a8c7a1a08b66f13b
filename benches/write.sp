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

.include write_trip.inc
.end
