* startup bench, garbled on purpose: the core is a subcircuit that no file defines, and the run stops there
.param vdd=0.1
Vdd vdd 0 {vdd}
xcore d1 d2 g1 g2 0 esilro_missing_core
.tran 0.1n 10n
.control
run
print vdd
.endc
