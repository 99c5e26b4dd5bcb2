* PWM switching rectifier top level
.subckt retimedrectifier ac_p ac_n vrect lx vout pgnd vss vdd vdrv vd vref ibias pwm_en ps_p ps_n

* Bias
Xbias ibias vbp vdd vss bias

* Power path
Xbridge ac_p ac_n vrect vdd vdrv ibias pgnd vss bridge
Xswitches lx vout_int gn gp pgnd vss switches

* Control
Xcore ac_p ac_n ramp vd vdd ibias ps_p ps_n vcomp vss core
Xramp ps_p ps_n vcomp enable vref vdd ibias vbp ramp pwm vss ramp
Xdrive pwm vdd vdrv vout_int lx vhi gn gp ibias pgnd vss drive

* Output over-voltage protection
* The divider sits on the vout pad, after the power metal, so the MP current's drop stays out
* of the trip.
Xovp vout pwm_en vref vdd vbp enable vss ovp

* Shunt clamps on the AC terminals
* They hold each terminal below about 4.7 V where the link is left unloaded (passive mode at a
* light load, a reset at full output, a lost load), and the shunt current returns through pgnd.
Xclamp ac_p ac_n vdd vref ibias pgnd vss clamp

* Decouple the supplies on chip
* vdrv is decoupled to pgnd, not to vss, so that MN's driver rides on pgnd's bounce. About
* 220 pF holds vdrv within 0.15 V over MN's 30 pC of gate charge.
XCVDRV vdrv pgnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=120

* Damp vdrv against pgnd
* The 220 pF rings with the vdrv and pgnd bond wires at each MN edge. About 3 ohm, close to the
* ring's impedance, in series with 650 pF takes 50 to 80 mV off the overshoot at ff_hot. Each
* res_high_po is 186 ohm, 62 in parallel.
XRVDRV vdrv vdrv_snubber vss sky130_fd_pr__res_high_po w=5.73 l=2 m=62
XCVDRVS vdrv_snubber pgnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=360

* Decouple vdd to vss
* lx's fall at MN's turn-on pulls charge out of vss through MN's drain junction, and the vss bond
* wire lets vss dip by up to 50 mV in 0.5 ns. About 870 pF (0.43 mm2) makes vdd dip with it.
* With 110 pF, vdd - vss reached 2.01 to 2.05 V at ff_hot.
XCVDD vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=480

* Estimated wire loads
* Power metal from the MP array to the vout pad, 20 mohm
Rwire_vout vout_int vout 0.02
Cwire_gn gn vss 2p
Cwire_gp gp vss 2p
Cwire_ps_p ps_p vss 30f
Cwire_ps_n ps_n vss 30f
Cwire_ramp ramp vss 20f
Cwire_vcomp vcomp vss 10f
Cwire_pwm pwm vss 20f
Cwire_ibias ibias vss 50f
Cwire_vbp vbp vss 50f
Cwire_enable enable vss 20f
.ends retimedrectifier
