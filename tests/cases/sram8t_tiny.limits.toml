# 8T rows at one corner over three seeds, hand-written for a short study
kind = "analog"
kit = "sky130"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125

[[spec]]
name = "hold_snm"
figure = "snm.hold_snm"
min = 450
unit = "mV"

[[spec]]
name = "read_snm"
figure = "snm.read_snm"
min = 150
unit = "mV"

[[spec]]
name = "write_margin"
figure = "write.write_margin"
min = 250
unit = "mV"

[[spec]]
name = "read_current"
figure = "read.read_current"
samples = 3
statistic = "3sigma"
min = 65
unit = "uA"

[[spec]]
name = "read_leakage"
figure = "read.read_leakage"
samples = 3
max = 4
unit = "nA"

[[spec]]
name = "cell_area"
figure = "sram8t_cell.area_um2"
max = 10.5
unit = "um2"
