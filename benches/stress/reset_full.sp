Reset of the whole rectifier at full output, D = 0.60, RL = 150 ohm, VPEAK = 3.0 V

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

* Hold vout at 4.35 V and clear pwm_en at 24 us
* vout would take several RL CL (150 us) to climb to full output on its own, so the hold source
* brings it there and lets go at 20 us. The hold is not trimmed, because the free operating point
* at this D and VPEAK lies above 5 V. The amplitude gives VPEAK near 3.0 V against the held vout.
.param dduty=0.60 rl=150 mstart=1.45 amplitude_ratio=1.25 hold_ramp=8u
.include benches/board/whole.spice

* Raise VPEAK to 3.0 V at every corner
.param vpeak_link=3.0
.param enable_time=3u disable_time=24u link_off=1 vd_start={0.8*dduty-0.02} sequencer_timeout=1
.param hold_end=20u settle_start=20u

.include benches/stress/events_saves.spice

* Run length and the time points allowed for each 2 us section
.control
let run_stop = 54u
let section_points = 10000
.endc
.include benches/board/transient.spice

* Keep the waveforms for scripts/protect.py
.control
write events.raw
.endc
.end
