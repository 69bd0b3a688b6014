* Schematic of the esilro tile, written by snevo.netlist from {{ sizing_path }}; do not edit
* Each spiral is its cell, whose shield is its VSS port. D1 and D2 are inner nets. l1b and l2b are wired N to P
* against their mirrored neighbours, so that each pair's mutual inductance adds in the differential mode.
.subckt esilro VDD VSS G1 G2
xcore D1 D2 G1 G2 VSS esilro_core
xl1a VDD D1 VSS spiral_l1
xl1b D2 VDD VSS spiral_l1
xl2a D1 G2 VSS spiral_l2
xl2b G1 D2 VSS spiral_l2
.ends esilro
