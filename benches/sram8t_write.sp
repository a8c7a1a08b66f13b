Write margin of the 8T cell (bit-line trip)
.param vdd=1.8
.csparam supply={vdd}
.param write_step=1m
.csparam write_down={-write_step}

* supplies, write word line high, read word line low, read bit line at the supply
VDD vdd 0 {vdd}
VSS vss 0 0
VWWL_W wwl_w 0 {vdd}
VRWL_W rwl_w 0 0
VRBL_W rbl_w 0 {vdd}

* xa holds a 1 on Q and is written through BL
VBL_A bl_a 0 {vdd}
VBLB_A blb_a 0 {vdd}
xa bl_a blb_a wwl_w rbl_w rwl_w vdd vss sram8t_cell

* xb holds a 1 on QB and is written through BLB
VBL_B bl_b 0 {vdd}
VBLB_B blb_b 0 {vdd}
xb bl_b blb_b wwl_w rbl_w rwl_w vdd vss sram8t_cell

.include write_trip.inc
.end
