* operating point of esilro_core with both gates and drains at vdd, written by snevo.netlist; do not edit
.include $ROOT/{{ core }}
.param vdd={{ vdd }}
Vd1 d1 0 {vdd}
Vd2 d2 0 {vdd}
Vg1 g1 0 {vdd}
Vg2 g2 0 {vdd}
xcore d1 d2 g1 g2 0 esilro_core
.op
.control
run
let stage_id_ua = -1e6 * i(vd1)
print stage_id_ua
.endc
