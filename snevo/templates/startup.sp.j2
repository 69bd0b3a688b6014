* startup bench of esilro_core, written by snevo.netlist from {{ sizing_path }}; do not edit
.include $ROOT/{{ core }}
.include $ROOT/{{ spirals }}
{% if leads -%}
.include $ROOT/{{ leads }}
{% endif -%}
.param vdd={{ vdd }}

{% include "ring.j2" %}

.tran {{ step }}n {{ stop }}u 0 {{ step }}n
{% include "startup_measure.j2" %}
