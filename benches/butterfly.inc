* Butterfly recipe of the snm benches, for every cell of the project
*
* The deck that includes it instantiates the cell as xdut with its supplies,
* lines and word lines, and names VREAD, the word line that is low for the
* hold curves and raised to the supply for the read curves.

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
alter VREAD $&supply
dc VFQB 0 $&supply 5m
wrdata read_qb.dat v(xdut.qb) v(xdut.q)
alter RFQB 1e12
alter RFQ 1m
dc VFQ 0 $&supply 5m
wrdata read_q.dat v(xdut.q) v(xdut.qb)
.endc
