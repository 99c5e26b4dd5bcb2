Steady-state measures on a run that exhausts its point budget

* A 1 GHz tone forces steps of a few picoseconds, so 300000 points end long before 80 us
Vterminal_p ac_p 0 sin(0 1.25 500k)
Vterminal_n ac_n 0 sin(0 -1.25 500k)
Vtone tone 0 sin(0 1 1g)
Rtone tone 0 1k
Ctone tone 0 1p
Bcurrent 0 current_in i=0.12*sin(2*pi*500k*time-acos(0.9))
Vsense_i2 current_in current_out 0
Rcurrent current_out 0 1
Voutput output 0 2.45
Vsense_out output load 0
Rload load 0 50
.subckt stand_in
Vgate gn 0 pulse(0 1.8 0 1n 1n 399n 1000n)
Rgate gn 0 1k
.ends stand_in
Xdut stand_in
Vthreshold threshold 0 0.7
Vvd vd 0 0.3
Vsupply supply 0 1.8
Vsense_vdd supply vdd 0
Rquiescent vdd 0 30k
Vduty_target duty_target 0 0.40
Vvpeak_target vpeak_target 0 2.5
Vsettle_tau settle_tau 0 50u

.include benches/board/probes.spice

.include tests/cases/power_path.spice

* Run length and the time points allowed for each 2 us section
.control
let run_stop = 80u
let section_points = 6000
.endc
.include benches/board/transient.spice
.include benches/board/measure.spice
.end
