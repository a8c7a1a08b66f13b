Retention of the 6T cell through a supply ramp and hold
.param vdd=1.8
.param level=0.5
.param stored=1
.param hold=2m
.param check=500u
.param step_limit=1u

* timing
.param ramp_start=100n
.param ramp_end={ramp_start + 2u}
.param stop={ramp_end + hold}

* supply and word line
VDD vdd 0 PWL(0 {vdd} {ramp_start} {vdd} {ramp_end} {level})
VSS vss 0 0
VWL wl 0 PWL(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)

* bit lines, one low for the write
VBL bl 0 PWL(0 {vdd} 10n {vdd} 10.1n {vdd*stored} 50n {vdd*stored} 50.1n {vdd} {ramp_start} {vdd} {ramp_end} {level})
VBLB blb 0 PWL(0 {vdd} 10n {vdd} 10.1n {vdd*(1 - stored)} 50n {vdd*(1 - stored)} 50.1n {vdd} {ramp_start} {vdd} {ramp_end} {level})
xdut bl blb wl vdd vss sram6t_cell

* Limit the step to 1 us, because the default limit of one print step makes a 2 ms hold take two
* million points. Run 10 ns past the hold, because a measure at the last time point can fall outside the run.
.tran 1n {stop + 10n} 0 {step_limit}

* written state, end state and settling
.meas tran written find par('v(xdut.q) - v(xdut.qb)') at=60n
.meas tran q_end find v(xdut.q) at={stop}
.meas tran qb_end find v(xdut.qb) at={stop}
.meas tran split_high max par('v(xdut.q) - v(xdut.qb)') from={stop - check} to={stop}
.meas tran split_low min par('v(xdut.q) - v(xdut.qb)') from={stop - check} to={stop}
.end
