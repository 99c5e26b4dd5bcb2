Whole rectifier at D = 0.60, RL = 50 ohm, for the model check

.include spice/bias.spice
.include spice/bridge.spice
.include spice/switches.spice
.include spice/core.spice
.include spice/ramp.spice
.include spice/deadtime.spice
.include spice/level_shifter.spice
.include spice/supply_select.spice
.include spice/gate_driver.spice
.include spice/reverse_comparator.spice
.include spice/ovp.spice
.include spice/clamp.spice

* Start and transmitter ratio estimated from the link's load, not yet trimmed by a run
.param dduty=0.60 rl=50 mstart=1.45 amplitude_ratio=1.10 hold_ramp=8u enable_time=4u
.include benches/board/whole.spice

* Run length and the time points allowed for each 2 us section
.control
let run_stop = 100u
let section_points = 10000
.endc
.include benches/board/transient.spice
.include benches/board/measure.spice
.end
