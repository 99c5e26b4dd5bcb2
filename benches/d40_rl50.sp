Whole rectifier at D = 0.40, RL = 50 ohm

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

.param dduty=0.40 rl=50 mstart=1.01 amplitude_ratio={vpeak > 2.75 ? 1.540 : 1.550} hold_ramp=6u enable_time=2u
.include benches/board/whole.spice

* Run length and the time points allowed for each 2 us section
.control
let run_stop = 100u
let section_points = 10000
.endc
.include benches/board/transient.spice
.include benches/board/measure.spice
.end
