* Schematic of the spiral cell spiral_{{ spiral_name }}, written by snevo.netlist from {{ sizing_path }}; do not edit
* The shield under the spiral is the VSS port itself. The benches use spiral_model_{{ spiral_name }}, not this cell.
.subckt spiral_{{ spiral_name }} P N VSS
L1 P N {{ '%.6g' % values.inductance_nh }}n
.ends spiral_{{ spiral_name }}
