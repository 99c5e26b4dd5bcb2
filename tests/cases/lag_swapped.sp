Synchronizer lag with the edges swapped

* V2 of 2.5 V peak at 500 kHz, split over both terminals
Vterminal_p ac_p 0 sin(0 1.25 500k)
Vterminal_n ac_n 0 sin(0 -1.25 500k)

* ps_p 30 ns after each rising crossing, ps_n 20 ns after each falling one
Vps_p ps_p 0 pulse(0 1.8 {30n-0.5n} 1n 1n 900n 2u)
Vps_n ps_n 0 pulse(0 1.8 {1u+20n-0.5n} 1n 1n 900n 2u)

* Nodes the measure also reads
Vsense_i2 ac_p current_out 0
Rcurrent current_out 0 100
Vsupply supply 0 1.8
.subckt stand_in
Vgate gn 0 0
.ends stand_in
Xdut stand_in
Vduty duty 0 0.4
Vpeak peak 0 2.5
Vvd vd 0 0.3
Vduty_target duty_target 0 0.40
Vvpeak_target vpeak_target 0 2.5
Bv2 v2 0 v=v(ac_p)-v(ac_n)

.include tests/cases/power_path.spice

* Run length and the time points allowed for each 2 us section
.control
let run_stop = 40u
let section_points = 6000
.endc
.include benches/board/transient.spice
.include benches/board/lag.spice
.end
