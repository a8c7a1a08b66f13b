Butterfly curves of the 8T cell in hold and with the read port on
.param vdd=1.8
.csparam supply={vdd}

* supplies and write lines; the write word line stays low
VDD vdd 0 {vdd}
VSS vss 0 0
VWWL wwl 0 0
VBL bl 0 {vdd}
VBLB blb 0 {vdd}

* the read bit line at the supply, and the read word line, which the read curves raise
VRBL rbl 0 {vdd}
VREAD rwl 0 0
xdut bl blb wwl rbl rwl vdd vss sram8t_cell

.include butterfly.inc
.end
