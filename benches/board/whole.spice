* Whole-circuit testbench body

.include spice/core.spice
.include spice/drive.spice
.include spice/retimedrectifier.spice
.include benches/board/board.spice

.param lboost=4.7u dcr=0.1

* Tighten the time-step control
* With the default truncation tolerance the simulator steps over the PWM latch's reset in one
* 6 ns step and lands on the set state again, which shows as stray pulses of several hundred ns.
.options trtol=1

* Refuse steps below 1e-14 s
* At a V2 crossing the step has been seen to fall below 1e-18 s and stay there. Runs at ff_hot
* still stalled until signoff's time-out with this setting, so it does not bound a run alone.
.options delmin=1e-14

* Bench loop settings
.param duty_gain=5e4 amplitude_gain=4e4 amplitude_proportional=0.3 settle_start=25u

* Targets for the bench loops
Vduty_target duty_target 0 {dduty}
Vvpeak_target vpeak_target 0 {vpeak}

* Supplies, each through its source resistance
Vsupply supply 0 {vdd}
Vsense_vdd supply vdd_src 0
Rvdd vdd_src vdd 0.5
Cvdd vdd 0 100n
Vdriver driver_supply 0 {vdd}
Rvdrv driver_supply vdrv 0.5
Cvdrv vdrv 0 100n
Vreference reference 0 0.8
Rvref reference vref 1k
Cvref vref 0 1n
Ibias supply ibias 10u
Rbias_leak supply ibias 10meg
Venable enable 0 pwl(0 0 2u 0 2.001u {vdd})
Renable enable pwm_en 100

* Rectifier and board
Xdut ac_p ac_n vrect lx vout vss vdd vdrv vd vref ibias pwm_en ps_p ps_n retimedrectifier
Xlink tx ac_p_link ac_n link
Vsense_i2 ac_p_link ac_p 0
Xinductor vrect lx boost_inductor
Xbond_vout vout vout_board bond
Vsense_out vout_board load 0
Xload load output_load
Xbond_vss vss 0 bond
.ic v(load)={mstart*vpeak}

* Hold vout at its start value while the resonators build up
* Stands for the charge that CL would hold from earlier operation, so that the run
* starts near the operating point.
Bhold 0 load i=(time<{settle_start})*({mstart*vpeak}-v(load))*10

* Threshold of MN at the corner
* A 10 um replica at 0.1 uA per square is the usual constant-current threshold.
Ithreshold supply threshold 2u
Xthreshold threshold threshold 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Duty trim loop
* Integrates the error between MN's duty at its threshold and the target into vd, as a bench
* controller would. It starts after pwm_en so that it does not wind up.
Rduty duty duty_filtered 5k
Cduty duty_filtered 0 1n
Bvd_loop 0 vd_loop i={duty_gain}*(v(duty_target)-v(duty_filtered))*(time>{settle_start})
Cvd_loop vd_loop 0 1
.ic v(vd_loop)={0.8*dduty-0.02}
Bvd vd_source 0 v=max(0, min(0.56, v(vd_loop)))
Rvd vd_source vd 1k

* Transmitter amplitude loop
* A proportional-integral loop sets the effective peak of V2, pi/2 times its rectified mean, to
* the corner's vpeak. Two 2 us poles take out the ripple at twice the link frequency, so that
* the proportional path does not modulate the transmitter.
Rpeak_1 peak peak_1 2k
Cpeak_1 peak_1 0 1n
Rpeak_2 peak_1 peak_filtered 2k
Cpeak_2 peak_filtered 0 1n
Bamplitude_loop 0 amplitude_integral i={amplitude_gain}*(v(vpeak_target)-v(peak_filtered))*(time>{settle_start})
Camplitude_loop amplitude_integral 0 1
.ic v(amplitude_integral)={vpeak/amplitude_ratio}
Bamplitude amplitude 0 v=v(amplitude_integral)+{amplitude_proportional}*(v(vpeak_target)-v(peak_filtered))*(time>{settle_start})
Btransmitter tx 0 v=v(amplitude)*sin(2*pi*500k*time)

.include benches/board/probes.spice
