* SUPPLY AND CORE
Vdd vdd 0 {vdd}
xcore d1 d2 g1 g2 0 esilro_core
{% if leads %}
* TILE LEADS, VDD STRAP AND VSS TREE
xleads vdd d1 d2 g1 g2 l1a_p l1a_n l1b_p l1b_n l2a_p l2a_n l2b_p l2b_n shield_l1a shield_l1b shield_l2a shield_l2b tile_leads

* SPIRALS
xl1a l1a_p l1a_n shield_l1a spiral_model_l1
xl1b l1b_p l1b_n shield_l1b spiral_model_l1
xl2a l2a_p l2a_n shield_l2a spiral_model_l2
xl2b l2b_p l2b_n shield_l2b spiral_model_l2

* MAGNETIC COUPLING OF THE TILE'S SPIRALS, from their drawn centre lines, each dotted at its P port
{% for (one, other), k in coupling.items() -%}
K_{{ one }}_{{ other }} L.x{{ one }}.L1 L.x{{ other }}.L1 {{ '%.5f' % k }}
{% endfor -%}
{% else %}
* SPIRALS, on the core's ports without the tile's leads
xl1a vdd d1 0 spiral_model_l1
xl1b vdd d2 0 spiral_model_l1
xl2a d1 g2 0 spiral_model_l2
xl2b d2 g1 0 spiral_model_l2
{% endif %}
* MULTIPLIER LOAD, the most that the chip file allows on each gate
Cload1 g1 0 {{ load_pf }}p
Rload1 g1 0 {{ load_kohm }}k
Cload2 g2 0 {{ load_pf }}p
Rload2 g2 0 {{ load_kohm }}k

* KICK
.param kick_ua={{ kick_ua }}
Ikick 0 g1 pulse(0 {kick_ua * 1e-6} {{ kick_delay_ns }}n 0.1n 0.1n {{ kick_width_ns }}n 1)
