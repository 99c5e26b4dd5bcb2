Start-up of the whole rectifier with the sequencer, D = 0.40, RL = 50 ohm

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

* The bench's own enable source never rises: the sequencer drives pwm_en.
* vout reaches its held passive-mode value within 1 us. With a 6 us ramp, the held vout stayed
* far below V2's first peaks and drew 61 mA through a crossing at ss_cold while the high side's
* gate compensation was still settling, and the run stopped there at 4.66 us. MP now conducts
* only forward current, so a held vout above V2 cannot pump the link.
.param dduty=0.40 rl=50 mstart=0.72 amplitude_ratio={vpeak > 2.75 ? 1.536 : (vpeak > 2.25 ? 1.550 : 1.539)} hold_ramp=1u enable_time=1
.include benches/board/whole.spice

* Hold vout at its passive-mode value until the count is nearly done
* whole.spice trims the held value to where the hold carries no current. With vout free from
* 30 us in passive mode the time step collapsed at 37.9 us (tt), so vout runs free from 62 us,
* just before the first MN pulse at about 65 us.
.param settle_start=62u

* Start the duty loop once the PWM runs
* With MN idle through the 32 passive periods the loop would wind vd up to its clamp. The loop
* runs at twice the row benches' gain, because vout is still rising at the end of the run. At
* ss_cold MN's turn-on delay fell by 3 to 6 ns as vout passed 2.0 V in the last 5 us, and at the
* row benches' gain the duty read 0.406 over the final two V2 periods.
.param loop_start=70u duty_gain=2.4e5

* Both definitions above replace those of whole.spice, because ngspice keeps the last one.

* Reset and the 10 MHz clock
.param reset_release=0.5u
Vreset reset 0 pwl(0 0 {reset_release} 0 {reset_release+1n} {vdd})
Vreset_time reset_time 0 {reset_release}
Vclock clock 0 pulse(0 {vdd} 37n 1n 1n 49n 100n)

* Sequencer through Icarus
* The inputs form one vector and the output another, in the order of the module's ports.
Asequencer_in [clock reset ps_p] [clock_d reset_d ps_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
Asequencer [clock_d reset_d ps_d] [enable_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer.vvp"]
Asequencer_out [enable_d] [sequencer_enable] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Rsequencer sequencer_enable pwm_en 100

* Disconnect the bench's own enable source
.control
alter renable 1e12
.endc

* Run length and the time points allowed for each 2 us section
* At ss_cold MN's turn-on after each ps edge comes 3 ns sooner as vout passes 2.0 V at about
* 125 us, and the duty loop needs the last 10 us to follow.
.control
let run_stop = 140u
let section_points = 10000
.endc
.include benches/board/transient.spice
.include benches/board/startup.spice
.end
