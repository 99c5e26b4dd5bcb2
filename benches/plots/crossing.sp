Waveforms of the whole rectifier around a V2 crossing, D = 0.40, RL = 50 ohm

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

.save v(xinductor.dcr) v(xinductor.lx_board) v(lx) v(vout) v(vrect) v(ps_p) v(ps_n) v(xdut.gn) v(xdut.gp) v(xdut.vhi)

* Run length and the time points allowed for each 2 us section
.control
let run_stop = 100u
let section_points = 10000
.endc
.include benches/board/transient.spice

* Write the final two V2 periods for scripts/plot_waves.py
.control
* Take IL from the drop across L's 0.1 ohm DCR
let il = (v(xinductor.dcr) - v(xinductor.lx_board)) / 0.1
set wr_singlescale
set wr_vecnames
wrdata crossing.txt v(v2) i(vsense_i2) il v(lx) v(vout) v(ps_p) v(ps_n) v(xdut.gn)
.endc
.include benches/board/measure.spice
.end
