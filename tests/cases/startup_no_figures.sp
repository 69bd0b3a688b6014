* startup bench that runs clean but prints none of the startup figures
.param vdd=0.1
Vdd vdd 0 {vdd}
Rdd vdd 0 1k
.tran 1n 10n
.control
run
meas tran idd_avg avg i(vdd)
.endc
