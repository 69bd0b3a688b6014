* Leads, VDD strap and VSS tree of the esilro tile, written by snevo.netlist from the tile's drawn geometry
* (snevo.tile) for {{ sizing_path }}; do not edit
* Each lead is R on the kit's met4 and met5 sheet parameters, its partial L, and half its C to ground at each end.
* Each sheet follows temper by the kit's own tc1 and tc2 about its tref before the stacked metals go in parallel, since
* one R element's tc1 and tc2 cannot warm two metals apart.
.subckt tile_leads VDD D1 D2 G1 G2 L1A_P L1A_N L1B_P L1B_N L2A_P L2A_N L2B_P L2B_N SHIELD_L1A SHIELD_L1B SHIELD_L2A SHIELD_L2B
{% for metal in ("met2", "met3", "met4", "met5") -%}
.param {{ metal }} = {{ '{' }}{{ kit[metal] }}*(1 + {{ tc[metal][0] }}*(temper - {{ '%g' % tref }}) + {{ tc[metal][1] }}*(temper - {{ '%g' % tref }})*(temper - {{ '%g' % tref }})){{ '}' }}
{% endfor -%}
.param stack = {{ '{' }}1/(1/met4 + 1/met5){{ '}' }}
.param tree = {{ '{' }}1/(1/met2 + 1/met3){{ '}' }}

* LEADS
{% for one in leads -%}
* {{ one.name }}, {{ '%.1f' % one.length_um }} um
R_{{ one.name }} {{ one.net | upper }} {{ one.name }}_inner {{ '{' }}{{ resistance[one.name] }}{{ '}' }}
L_{{ one.name }} {{ one.name }}_inner {{ one.far | upper }} {{ '%.6g' % (one.inductance_h * 1e9) }}n
C_{{ one.name }}_near {{ one.net | upper }} 0 {{ '%.6g' % (one.ground_f * 0.5e15) }}f
C_{{ one.name }}_far {{ one.far | upper }} 0 {{ '%.6g' % (one.ground_f * 0.5e15) }}f
{% endfor %}
* COUPLING BETWEEN NETS, crossings, leads over the core's pads and facing edges
{% for (one, other), value in couplings.items() -%}
C_{{ one }}_{{ other }} {{ one | upper }} {{ other | upper }} {{ '%.6g' % (value * 1e15) }}f
{% endfor %}
* VSS TREE, from each spiral's tab to the core's VSS column
{% for instance, bar in bars -%}
R_tree_{{ instance }} SHIELD_{{ instance | upper }} {{ bar }} {{ '{' }}{{ tree[instance] }}{{ '}' }}
{% endfor -%}
R_trunk_upper trunk_upper 0 {{ '{' }}{{ tree.trunk_upper }}{{ '}' }}
R_trunk_lower trunk_lower 0 {{ '{' }}{{ tree.trunk_lower }}{{ '}' }}
.ends tile_leads
