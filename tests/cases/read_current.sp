Read current of the 6T cell with Q low
VDD vdd 0 {vdd}
VSS vss 0 0
VWL wl 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
xcell bl blb wl vdd vss sram6t_cell
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

.control
op
let read_current = -1e6 * i(vbl)
let other_current = -1e6 * i(vblb)
let q_level = 1000 * v(xcell.q)
print read_current other_current q_level
.endc
.end
