Start-up measures on a known start

* V2 of 2.5 V peak at 500 kHz, split over both terminals
Vterminal_p ac_p 0 sin(0 1.25 500k)
Vterminal_n ac_n 0 sin(0 -1.25 500k)
Bcurrent 0 current_in i=0.1*sin(2*pi*500k*time)
Vsense_i2 current_in current_out 0
Rcurrent current_out 0 1

* 2.45 V output into 50 ohm
Voutput output 0 2.45
Vsense_out output load 0
Rload load 0 50

* Synchronizer outputs, each rising 10 ns after its crossing
Vps_p ps_p 0 pulse(0 1.8 10n 1n 1n 999n 2u)
Vps_n ps_n 0 pulse(0 1.8 1.01u 1n 1n 999n 2u)

* MN gate, 40% duty from the 32nd ps_n edge, against a 0.7 V threshold
.subckt stand_in
Vgate gn 0 pulse(0 1.8 65.01u 1n 1n 399n 1000n)
Rgate gn 0 1k
.ends stand_in
Xdut stand_in
Vthreshold threshold 0 0.7

* Supply, reset release and targets
Vsupply supply 0 1.8
Vreset_time reset_time 0 0.5u
Vduty_target duty_target 0 0.40
Vvpeak_target vpeak_target 0 2.5

.include benches/board/probes.spice

.include tests/cases/power_path.spice

* Run length and the time points allowed for each 2 us section
.control
let run_stop = 80u
let section_points = 6000
.endc
.include benches/board/transient.spice
.include benches/board/startup.spice
.end
