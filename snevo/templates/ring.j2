* SUPPLY AND CORE
Vdd vdd 0 {vdd}
xcore d1 d2 g1 g2 0 esilro_core

* SPIRALS
xl1a vdd d1 0 spiral_model_l1
xl1b vdd d2 0 spiral_model_l1
xl2a d1 g2 0 spiral_model_l2
xl2b d2 g1 0 spiral_model_l2

* MULTIPLIER LOAD, the most that the chip file allows on each gate
Cload1 g1 0 {{ load_pf }}p
Rload1 g1 0 {{ load_kohm }}k
Cload2 g2 0 {{ load_pf }}p
Rload2 g2 0 {{ load_kohm }}k

* KICK
.param kick_ua={{ kick_ua }}
Ikick 0 g1 pulse(0 {kick_ua * 1e-6} {{ kick_delay_ns }}n 0.1n 0.1n {{ kick_width_ns }}n 1)
