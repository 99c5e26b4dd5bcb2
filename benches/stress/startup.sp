Analog start-up of the whole rectifier from VOUT = 0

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

* Start in passive mode, PWM at D = 0.40 from 64 us
.param dduty=0.40 rl=50 mstart=0 amplitude_ratio={vpeak > 2.75 ? 1.540 : 1.550} hold_ramp=6u
.include benches/board/whole.spice
.param enable_time=64u disable_time=1 link_off=1 sequencer_timeout=1 vd_start={0.8*dduty-0.028}

* Release vout at 0 V and hold vd for the first pulses
* With settle_start at 0 the hold source carries nothing, so CL charges from 0 V through the
* bridge and MP. vd starts at 0.8 D - 28 mV, which gives D TL within 25 ns at the ramp's output
* at every corner (ramp bench), so the first MN on-times show the drive chain at low vout. The
* duty loop trims vd only from 80 us. These definitions come after the board body because the
* last one holds.
.param settle_start=0 hold_end=0 loop_start=80u

.include benches/stress/events_saves.spice

* Run length and the time points allowed for each 2 us section
.control
let run_stop = 140u
let section_points = 10000
.endc
.include benches/board/transient.spice

* Keep the waveforms for scripts/protect.py
.control
write events.raw
.endc
.end
