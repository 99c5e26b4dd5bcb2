Steady-state measures without the i2 sense source

* V2 of 2.5 V peak at 500 kHz, split over both terminals
Vterminal_p ac_p 0 sin(0 1.25 500k)
Vterminal_n ac_n 0 sin(0 -1.25 500k)

* i2 of 120 mA peak lagging V2 by acos(0.9)
Bcurrent 0 current_in i=0.12*sin(2*pi*500k*time-acos(0.9))
Rsense_i2 current_in current_out 1m
Rcurrent current_out 0 1

* 2.45 V output into 50 ohm
Voutput output 0 2.45
Vsense_out output load 0
Rload load 0 50

* MN gate at 40% duty, 1 MHz, against a 0.7 V threshold
.subckt stand_in
Vgate gn 0 pulse(0 1.8 0 1n 1n 399n 1000n)
Rgate gn 0 1k
.ends stand_in
Xdut stand_in
Vthreshold threshold 0 0.7

* Control pins and targets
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
