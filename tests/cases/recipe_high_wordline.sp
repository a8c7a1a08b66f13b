Recipe with the word line high, hand-written
VDD vdd 0 {vdd}
VWL wl 0 {vdd}
.control
op
.endc
.end
