* esilro_core schematic, written by snevo.netlist from {{ sizing_path }}; do not edit
.subckt esilro_core D1 D2 G1 G2 VSS

* STAGE 1
{% for k in range(sizing.fingers) -%}
XM1_{{ k }} D1 G1 VSS VSS {{ sizing.device }} w={{ sizing.finger_width_um }} l={{ sizing.length_um }}
{% endfor %}
* STAGE 2
{% for k in range(sizing.fingers) -%}
XM2_{{ k }} D2 G2 VSS VSS {{ sizing.device }} w={{ sizing.finger_width_um }} l={{ sizing.length_um }}
{% endfor %}
* DUMMY FINGERS
{% for stage in (1, 2) -%}
{% for k in range(2 * sizing.dummies) -%}
XD{{ stage }}_{{ k }} VSS VSS VSS VSS {{ sizing.device }} w={{ sizing.finger_width_um }} l={{ sizing.length_um }}
{% endfor -%}
{% endfor %}
* MIM BANKS, top plate on the gate
{% for stage in (1, 2) -%}
{% for k in range(sizing.mim.units) -%}
XC{{ stage }}_{{ k }} G{{ stage }} VSS sky130_fd_pr__cap_mim_m3_1 w={{ sizing.mim.width_um }} l={{ sizing.mim.length_um }}
{% endfor -%}
{% endfor %}
.ends esilro_core
