Recipe with the word line low, hand-written
VDD vdd 0 {vdd}
VWL wl 0 0
.control
op
.endc
.end
