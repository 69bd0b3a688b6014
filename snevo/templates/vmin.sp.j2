* vmin bench of esilro_core, written by snevo.netlist from {{ sizing_path }}; do not edit
* snevo.vmin runs it in one ngspice session, one transient a supply step, and fits each step's growth rate
* windows: kick_end_ns={{ kick_end_ns }} kick_from_ns={{ kick_from_ns }} kick_to_ns={{ kick_to_ns }} prior_from_us={{ vmin.prior_from }} late_from_us={{ vmin.late_from }} settle={{ vmin.settle }}
.include $ROOT/{{ core }}
.include $ROOT/{{ spirals }}
{% if leads -%}
.include $ROOT/{{ leads }}
{% endif -%}
.param vdd={{ vdd }}

{% include "ring.j2" %}

.save v(g1) v(g2)
.tran {{ step }}n {{ vmin.stop }}u 0 {{ step }}n
