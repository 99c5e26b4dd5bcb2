* PWM switching rectifier top level
.subckt retimedrectifier ac_p ac_n vrect lx vout vss vdd vdrv vd vref ibias pwm_en ps_p ps_n

* Bias
Xbias ibias vbp vdd vss bias

* Power path
Xbridge ac_p ac_n vrect vdd ibias vss bridge
Xswitches lx vout_int gn gp vss switches

* Control
Xcore ac_p ac_n ramp vd vdd ibias ps_p ps_n vcomp vss core
Xramp ps_p ps_n vcomp pwm_en vref vdd ibias vbp ramp pwm vss ramp
Xdrive pwm vdd vdrv vout_int lx vhi gn gp ibias vss drive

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
.ends retimedrectifier
