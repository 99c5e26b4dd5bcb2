* Switch drive chain
.subckt drive pwm vdd vdrv vout lx vhi gn gp vbn pgnd vss
Xdeadtime pwm mn_off mp_off allow vdd vbn n_on_b p_off p_off_b vss deadtime
Xreverse lx vout pwm mp_off vdd vbn allow vss reverse_comparator
Xselect vdd vout vhi use_vout_b use_vdd_b vbn vss supply_select
Xshifter p_off p_off_b vhi p_off_hi p_on_hi vss level_shifter
Xdriver n_on_b p_off_hi vdd vdrv vhi vout use_vout_b use_vdd_b gn gp mn_off mp_off pgnd vss gate_driver
.ends drive
