* Spiral models, written by snevo.netlist from the geometry in {{ sizing_path }} through snevo.spiral; do not edit
* Pi model: L and series R between the ports, each half plate to the shield through the shield's resistance.
* The series R takes the kit's met3, met4 and met5 sheet parameters at the simulator's temperature, with the crowding term at {{ '%.6g' % (frequency_hz / 1e6) }} MHz.
* Each sheet follows temper by the kit's own tc1 and tc2 about its tref before met4 and met5 go in parallel, since one R
* element's tc1 and tc2 can neither warm two metals apart nor lower the crowding term as the stack's sheet rises.
{% for name, one in spirals.items() %}
.subckt spiral_model_{{ name }} P N SHIELD
{% for metal in ("met3", "met4", "met5") -%}
.param {{ metal }} = {{ '{' }}{{ kit[metal] }}*(1 + {{ tc[metal][0] }}*(temper - {{ '%g' % tref }}) + {{ tc[metal][1] }}*(temper - {{ '%g' % tref }})*(temper - {{ '%g' % tref }})){{ '}' }}
{% endfor -%}
.param stack = {{ '{' }}1/(1/met4 + 1/met5){{ '}' }}
.param crowding = {{ '{' }}{{ '%.6g' % one.frequency_hz }}/({{ '%.6g' % one.crowding_per_sheet }}*stack){{ '}' }}
.param winding = {{ '{' }}stack*{{ '%.6g' % one.winding_squares }}*(1 + 0.1*crowding*crowding){{ '}' }}
.param underpass = {{ '{' }}met3*{{ '%.6g' % one.underpass_squares }}{{ '}' }}
L1 P inner {{ '%.6g' % one.inductance_nh }}n
R1 inner N {{ '{' }}{{ '%.6g' % one.resistance_scale }}*(winding + underpass){{ '}' }}
CP P plate_p {{ '%.6g' % one.half_plate_pf }}p
RP plate_p SHIELD {{ '%.6g' % one.shield_ohm }}
CN N plate_n {{ '%.6g' % one.half_plate_pf }}p
RN plate_n SHIELD {{ '%.6g' % one.shield_ohm }}
.ends spiral_model_{{ name }}
{% endfor %}
