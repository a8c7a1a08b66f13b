Butterfly curves of the 6T cell in hold and read
.param vdd=1.8
.csparam supply={vdd}

* supplies, word line and bit lines
VDD vdd 0 {vdd}
VSS vss 0 0
VWL wl 0 0
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
xdut bl blb wl vdd vss sram6t_cell

* storage node drivers
VFQ fq 0 0
RFQ fq xdut.q 1m
VFQB fqb 0 0
RFQB fqb xdut.qb 1e12

.control
set wr_singlescale
set wr_vecnames

* hold
dc VFQ 0 $&supply 5m
wrdata hold_q.dat v(xdut.q) v(xdut.qb)
alter RFQ 1e12
alter RFQB 1m
dc VFQB 0 $&supply 5m
wrdata hold_qb.dat v(xdut.qb) v(xdut.q)

* read
alter VWL $&supply
dc VFQB 0 $&supply 5m
wrdata read_qb.dat v(xdut.qb) v(xdut.q)
alter RFQB 1e12
alter RFQ 1m
dc VFQ 0 $&supply 5m
wrdata read_q.dat v(xdut.q) v(xdut.qb)
.endc
.end
