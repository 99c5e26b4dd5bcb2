Link loss of the whole rectifier in PWM at D = 0.40, RL = 50 ohm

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

* Stop the transmitter at 36.2 us, in an MN pulse, and run 30 us on
* pwm_en falls as the sequencer clears it, 8 us after the last ps_p edge.
.param dduty=0.40 rl=50 mstart=1.01 amplitude_ratio={vpeak > 2.75 ? 1.540 : 1.550} hold_ramp=6u
.include benches/board/whole.spice
.param enable_time=2u disable_time=1 link_off=36.2u vd_start={0.8*dduty-0.02} sequencer_timeout=7u

.include benches/stress/events_saves.spice

* Run length and the time points allowed for each 2 us section
.control
let run_stop = 66.2u
let section_points = 10000
.endc
.include benches/board/transient.spice

* Keep the waveforms for scripts/protect.py
.control
write events.raw
.endc
.end
