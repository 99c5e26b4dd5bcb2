Voltage stress of the whole rectifier at D = 0.60, RL = 150 ohm, VPEAK = 3.0 V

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

* Raise pwm_en at 3 us
* With pwm_en at 4 us, as in the row bench, the run at tt stalls at 7.8 us in an MN turn-on
* near a V2 crossing. The stress run needs a run that gets through, not the row's start.
.param dduty=0.60 rl=150 mstart=1.45 amplitude_ratio=1.56 hold_ramp=8u enable_time=3u
.include benches/board/whole.spice

* Raise VPEAK to 3.0 V at every corner
.param vpeak_link=3.0

* Keep the terminal nets of every MOSFET for scripts/stress.py
.include benches/stress/saves.spice

* Run length and the time points allowed for each 2 us section
.control
let run_stop = 100u
let section_points = 10000
.endc
.include benches/board/transient.spice

* Keep the waveforms for scripts/stress.py
.control
write stress.raw
.endc
.include benches/board/measure.spice
.end
