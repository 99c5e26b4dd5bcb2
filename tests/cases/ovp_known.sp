* Known trip at 4.8 V and release at 4.6 V for the ovp measures

* vout as in the ovp bench, enable falling at 4.8 V up and rising at 4.6 V down
Vout vout 0 pwl(0 0 5u 4.4 10u 4.4 30u 5.0 35u 5.0 55u 4.4 60u 4.4)
Venable enable 0 pwl(0 0 3u 0 3.001u 1.8 23.333u 1.8 23.334u 0 48.333u 0 48.334u 1.8)
Vdd vdd 0 1.8

* 3 uA from vdd and 2 uA from vout
Vsense_vdd vdd vdd_load 0
Rvdd vdd_load 0 600k
Vsense_out vout vout_load 0
Rout vout_load 0 2.2meg

.control
tran 10n 60u
.endc
.include benches/ovp_measure.spice
.end
