# one corner and a read SNM row that no cell meets, hand-written
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[spec]]
name = "hold_snm"
figure = "snm.hold_snm"
min = 450
unit = "mV"

[[spec]]
name = "read_snm"
figure = "snm.read_snm"
min = 900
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
