* Synchronizer and comparator core
.include sync.spice
.include pwm_comparator.spice

.subckt core ac_p ac_n ramp vd vdd vbn ps_p ps_n vcomp vss

* Synchronizer pair
xsync_p ac_p vdd vbn ps_p vss sync
xsync_n ac_n vdd vbn ps_n vss sync

* PWM comparator
xcomp ramp vd vdd vbn vcomp vss pwm_comparator
.ends core
