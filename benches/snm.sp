Butterfly curves of the 6T cell in hold and read
.param vdd=1.8
.csparam supply={vdd}

* supplies, bit lines and the word line, which the read curves raise
VDD vdd 0 {vdd}
VSS vss 0 0
VREAD wl 0 0
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
xdut bl blb wl vdd vss sram6t_cell

.include butterfly.inc
.end
