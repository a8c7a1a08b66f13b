# no hold SNM row, hand-written
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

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
name = "cell_area"
figure = "sram6t_cell.area_um2"
max = 8.0
unit = "um2"
