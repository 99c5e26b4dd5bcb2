* Trip and release swapped between the ramps for the ovp measures

* vout as in the ovp bench, enable falling only on the way down
Vout vout 0 pwl(0 0 5u 4.8 10u 4.8 30u 5.4 35u 5.4 55u 4.8 60u 4.8)
Venable enable 0 pwl(0 0 3u 0 3.001u 1.8 40u 1.8 40.001u 0 50u 0 50.001u 1.8)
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
