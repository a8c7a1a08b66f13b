Bit-line capacitance of the 8x8 array by a small-signal current
.param vdd=1.8
.param bias={vdd - 0.15}

* supplies, word lines low, bit lines near the supply
VDD vdd 0 {vdd}
VSS vss 0 0
VWL wl 0 0
VBL0 bl0 0 {bias} AC 1
VBLB0 blb0 0 {bias}
VBL3 bl3 0 {bias}
VBLB3 blb3 0 {bias} AC 1
VREST rest 0 {bias}
xarray bl0 blb0 rest rest rest rest bl3 blb3 rest rest rest rest rest rest rest rest
+ wl wl wl wl wl wl wl wl vdd vss sram6t_array

* BL0 and BLB3 carry the signal, so neither sees the other's charge
.control
ac lin 1 100meg 100meg
let bl0_ff = 1e15 * abs(imag(i(vbl0))) / (2 * pi * 100e6)
let blb3_ff = 1e15 * abs(imag(i(vblb3))) / (2 * pi * 100e6)
print bl0_ff blb3_ff
.endc
.end
