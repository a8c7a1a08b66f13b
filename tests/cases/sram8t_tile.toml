# 2x2 tile of a leaf for DRC and LVS
kind = "analog"
kit = "sky130"
name = "${block}_tile"

# The tile suite sets -D block=sram6t for the 6T leaf
[vars]
block = "sram8t"

[library]
mag_path = ["layout"]

# Layout and netlist are built by the tile suite
[[cell]]
name = "${block}_array_2x2"
layout = "build/layout/${block}_array_2x2.mag"
schematic = ["build/tests/tile/${block}_array_2x2.spice", "cells/${block}_cell.spice"]
