Write trips of the 6T cell under a slow bit-line ramp
* supplies and word line
VDD vdd 0 {vdd}
VSS vss 0 0
VWL wl 0 {vdd}
VHI bhi 0 {vdd}

* BL of xq and BLB of xqb share the ramp
* The ramp lasts 100 us (16.2 mV/us at 1.62 V). A ramp ten times faster trips 0.35 mV lower, and the lag
* behind a fold grows as the rate to the power 2/3, so the lag here is 0.35/(10^(2/3) - 1) = 0.1 mV.
VRAMP bramp 0 PWL(0 {vdd} 10n {vdd} 100.01u 0)
xq bramp bhi wl vdd vss sram6t_cell
xqb bhi bramp wl vdd vss sram6t_cell

* xq holds a 1 on Q and xqb a 1 on QB
.ic v(xq.q)={vdd} v(xq.qb)=0 v(xqb.q)=0 v(xqb.qb)={vdd}

.control
tran 10n 100.01u 0 10n
meas tran trip_q find v(bramp) when v(xq.q)=v(xq.qb)
meas tran trip_qb find v(bramp) when v(xqb.q)=v(xqb.qb)
.endc
.end
