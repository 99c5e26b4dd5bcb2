* Whole-circuit testbench body

.include spice/drive.spice
.include spice/retimedrectifier.spice
.include benches/board/board.spice

.param lboost=4.7u dcr=0.1 cload=1u

* Tighten the time-step control
* With the default truncation tolerance the simulator steps over the PWM latch's reset in one
* 6 ns step and lands on the set state again, which shows as stray pulses of several hundred ns.
.options trtol=1

* Solve the linear system with KLU
* With ngspice's default solver (Sparse 1.3) d40_rl50 at tt took about 22 CPU-seconds a simulated
* microsecond on a slower 8-core machine, where CI's whole-circuit runs ran past their time-outs.
* With KLU the same run took 1366 s for its 100 us there, and printed the figures of the CI run of
* d6173c4 at tt to the digits that the README gives them.
.options klu

* Set the minimum time step to 1e-14 s
* Runs have still failed with steps of 1e-20 s with this setting, so it bounds nothing by itself.
* The section bound in transient.spice bounds each run.
.options delmin=1e-14

* Give every node a DC path and raise gmin
* The transient failed with a time step of 1e-20 s at node vrect near a crossing, where the
* freewheel device carries IL and the bridge's PNPs and well diodes sit near turn-on (d40_rl50 at
* tt, 33.8 us, and d32_rl50 at tt, 78.8 us, the latter also with gmin = 1e-10 S and itl4 = 50).
* 1 Gohm from each node to ground and 100 pS across each junction let both runs through, and
* carry nA where the smallest bias current in the circuit is 0.6 uA.
.options gmin=1e-10 rshunt=1e9

* Bench start and loop settings
* The transmitter ramps up over tx_ramp, vout is held on a ramp and trimmed from hold_end to
* settle_start, then runs free. The bench deck sets enable_time, when pwm_en rises. The duty loop
* runs from loop_start, once the resonators have built up.
.param tx_ramp=4u loop_start=6u hold_end=10u settle_start=30u
.param duty_gain=1.2e5 hold_gain=2e7

* Event settings, which the event decks set after this file
* A parameter's last definition holds, so a deck that sets these does so below its include.
.param disable_time=1 link_off=1 sequencer_timeout=1 vd_start={0.8*dduty-0.02}

* Received amplitude of the run
* signoff defines the corner's vpeak after the deck, and the last definition holds, so a deck
* that runs at another VPEAK sets vpeak_link below its include instead.
.param vpeak_link={vpeak}

* Targets for the bench loops
Vduty_target duty_target 0 {dduty}
Vvpeak_target vpeak_target 0 {vpeak_link}
Vsettle_tau settle_tau 0 {rl*cload}

* Supplies, each through its source resistance
Vsupply supply 0 {vdd}
Vsense_vdd supply vdd_src 0
Rvdd vdd_src vdd_board 0.5
Cvdd vdd_board 0 100n
Xbond_vdd vdd vdd_board bond
Vdriver driver_supply 0 {vdd}
Rvdrv driver_supply vdrv_board 0.5
Cvdrv vdrv_board 0 100n
Xbond_vdrv vdrv vdrv_board bond
Vreference reference 0 0.8
Rvref reference vref 1k
Cvref vref 0 1n
Ibias supply ibias 10u
Rbias_leak supply ibias 10meg

* pwm_en from the bench, cleared as the sequencer clears it
* pwm_en rises at enable_time and falls at disable_time. It also falls once ps_p has stayed low
* for sequencer_timeout, as the sequencer clears pwm_en 80 clocks after the last ps_p edge, and it
* stays low because no edge comes to count again. The row benches keep the default event settings,
* which never clear it.
Venable_plan enable_plan 0 pwl(0 0 {enable_time} 0 {enable_time+1n} {vdd} {disable_time} {vdd} {disable_time+1n} 0)
Cwatch watch 0 1n
Bwatch 0 watch i=(v(ps_p) > {0.5*vdd}) ? -v(watch)*10m : {1n/sequencer_timeout}
Ctimed_out timed_out 0 1n
Btimed_out 0 timed_out i=(v(watch) > 1 && v(timed_out) < 1) ? 1m : 0
Benable enable 0 v=v(enable_plan)*(1-min(1, v(timed_out)))
Renable enable pwm_en 100
.ic v(watch)=0 v(timed_out)=0

* Rectifier and board
Xdut ac_p ac_n vrect lx vout pgnd vss vdd vdrv vd vref ibias pwm_en ps_p ps_n retimedrectifier
Xlink tx ac_p_link ac_n link
Vsense_i2 ac_p_link ac_p 0
Xinductor vrect lx boost_inductor
Xbond_vout vout vout_board bond
Vsense_out vout_board load 0
Xload load output_load
Xbond_pgnd pgnd 0 bond
Xbond_vss vss 0 bond
.ic v(load)=0

* Hold vout on a ramp while the resonators build up
* Stands for a start-up that has already brought CL near its operating point. The bench deck
* sets hold_ramp. The row decks keep the ramp no faster than the envelope of V2; the start-up deck
* brings vout up within 1 us, which MP's forward-only conduction makes safe.
Bhold 0 load i=(time<{settle_start})*({mstart*vpeak_link}*min(1, time/{hold_ramp})+v(hold_trim)-v(load))*10

* Trim the held vout to where the rectifier holds it
* From hold_end to settle_start an integrator moves the held value until the hold source carries
* no mean current, which is where vout would settle with RL and CL alone. vout then starts its
* free run at its own operating point rather than settling with RL CL (50 to 150 us). Two
* 0.5 us poles take out the ripple of the switching current.
Bhold_current hold_current 0 v=10*({mstart*vpeak_link}*min(1, time/{hold_ramp})+v(hold_trim)-v(load))
Rhold_1 hold_current hold_current_1 500
Chold_1 hold_current_1 0 1n
Rhold_2 hold_current_1 hold_current_filtered 500
Chold_2 hold_current_filtered 0 1n
Bhold_loop 0 hold_trim i=-{hold_gain}*v(hold_current_filtered)*(time>{hold_end})*(time<{settle_start})
Chold_loop hold_trim 0 1
.ic v(hold_trim)=0

* Threshold of MN at the corner
* A 10 um replica at 0.1 uA per square is the usual constant-current threshold.
Ithreshold supply threshold 2u
Xthreshold threshold threshold 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Duty trim loop
* Integrates the error between MN's duty at its threshold and the target into vd, as a bench
* controller would. It starts once the resonators have built up, because the duty of the first
* pulses at a small V2 would wind it up.
Rduty_1 duty duty_1 1k
Cduty_1 duty_1 0 1n
Rduty_2 duty_1 duty_filtered 1k
Cduty_2 duty_filtered 0 1n
* The loop also holds while pwm_en is low, so that passive mode does not wind it up.
Bvd_loop 0 vd_loop i={duty_gain}*(v(duty_target)-v(duty_filtered))*(time>{loop_start})*(v(pwm_en) > {0.5*vdd})
Cvd_loop vd_loop 0 1
.ic v(vd_loop)={vd_start}
Bvd vd_source 0 v=max(0, min(0.56, v(vd_loop)))
Rvd vd_source vd 1k

* Effective peak of V2, filtered
* Two 2 us poles take out the ripple at twice the link frequency.
Rpeak_1 peak peak_1 2k
Cpeak_1 peak_1 0 1n
Rpeak_2 peak_1 peak_filtered 2k
Cpeak_2 peak_filtered 0 1n

* Transmitter
* The amplitude is VPEAK over the ratio that the bench deck expects at the corner. A loop on the
* amplitude could not trim VPEAK within the run: VPEAK and vout settle together over tens of
* microseconds, and each loop that was tried wound up on that settling and left vout drifting
* (see the design notes). A deck whose VPEAK is off by more than 1% prints no figure.
* The transmitter stops at link_off, with a 10 ns fall.
Btransmitter tx 0 v={vpeak_link/amplitude_ratio}*min(1, time/{tx_ramp})*max(0, min(1, ({link_off}-time)/10n))*sin(2*pi*500k*time)

.include benches/board/probes.spice
