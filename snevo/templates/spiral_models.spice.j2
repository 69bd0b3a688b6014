* Spiral models, written by snevo.netlist from {{ sizing_path }}; do not edit
* Pi model: L and series R between the ports, each half plate to the shield through the shield's resistance.
{% for name, figures in sizing.spiral_models.items() %}
.subckt spiral_model_{{ name }} P N SHIELD
L1 P inner {{ '%.6g' % figures.inductance_nh }}n
R1 inner N {{ '%.6g' % figures.resistance_ohm }}
CP P plate_p {{ '%.6g' % (figures.capacitance_pf / 2) }}p
RP plate_p SHIELD {{ '%.6g' % figures.shield_ohm }}
CN N plate_n {{ '%.6g' % (figures.capacitance_pf / 2) }}p
RN plate_n SHIELD {{ '%.6g' % figures.shield_ohm }}
.ends spiral_model_{{ name }}
{% endfor %}
