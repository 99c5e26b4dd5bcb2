* Known trip at 5.15 V and release at 5.05 V for the ovp measures

* vout as in the ovp bench, enable falling at 5.15 V up and rising at 5.05 V down
Vout vout 0 pwl(0 0 5u 4.8 10u 4.8 30u 5.4 35u 5.4 55u 4.8 60u 4.8)
Venable enable 0 pwl(0 0 3u 0 3.001u 1.8 21.667u 1.8 21.668u 0 46.667u 0 46.668u 1.8)
Vdd vdd 0 1.8

* 3 uA from vdd and 2 uA from vout
Vsense_vdd vdd vdd_load 0
Rvdd vdd_load 0 600k
Vsense_out vout vout_load 0
Rout vout_load 0 2.4meg

.control
tran 10n 60u
.endc
.include benches/ovp_measure.spice
.end
