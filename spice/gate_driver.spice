* Gate drivers
.subckt gate_driver n_on_b p_off_hi vdd vdrv vhi vout use_vout_b use_vdd_b gn gp mn_off mp_off pgnd vss

* MN chain from vdrv
* Every stage is g5v0d10v5, because vdrv and pgnd sit on their own bond wires and pgnd falls
* 0.1 to 0.2 V below vdrv's reference at each MN turn-off at ff_hot, where vdrv is already at
* 1.98 V. The first stage also takes n_on_b from vss logic with its source on pgnd.
* XMN2 and XMN3 keep the drive of the 1.8 V stages that they replace at ss_cold (5.3 times the
* NMOS and 6.5 times the PMOS width), so MN's 17 pF gate keeps edges under 5 ns at ss_cold.
* XMN1 is three and two times its old width to drive them.
XMN1N n1 n_on_b pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=25.2 ps=25.2
XMN1P n1 n_on_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 nf=2 ad=9.28 as=9.28 pd=33.2 ps=33.2
XMN2N n2 n1 pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=23.2 as=23.2 pd=82.3 ps=82.3
XMN2P n2 n1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=260 l=0.5 nf=8 ad=75.4 as=75.4 pd=264.6 ps=264.6
XMN3N gn n2 pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 nf=16 ad=92.8 as=92.8 pd=329.3 ps=329.3
XMN3P gn n2 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1012

* MP pre-driver from vhi
XMP1N p1 p_off_hi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1P p1 p_off_hi vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2
* about six times the first stage, for the two NAND gates and the pull-down inverter on p2
XMP2N p2 p1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 nf=2 ad=9.28 as=9.28 pd=33.2 ps=33.2
XMP2P p2 p1 vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.5 nf=4 ad=27.8 as=27.8 pd=98.3 ps=98.3

* Pull-down request
XMP3N p3 p2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 nf=2 ad=9.28 as=9.28 pd=33.2 ps=33.2
XMP3P p3 p2 vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=128 l=0.5 nf=4 ad=37.1 as=37.1 pd=130.3 ps=130.3

* Pull-up requests, one for each supply of gp
* Each is a NAND of p2 with the selector's choice, so only the pull-up on the higher of vout
* and vdd (vdrv on the board) is ever on. The enable PMOS holds a disabled pull-up's gate at
* vhi while gp's edges couple into it through 2000 um of gate.
XPOA pull_out p2 vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=192 l=0.5 nf=6 ad=55.7 as=55.7 pd=195.5 ps=195.5
XPOB pull_out use_vdd_b vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=25.2 ps=25.2
XPOC pull_out p2 pull_out_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=96 l=0.5 nf=4 ad=27.8 as=27.8 pd=98.3 ps=98.3
XPOD pull_out_mid use_vdd_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=192 l=0.5 nf=6 ad=55.7 as=55.7 pd=195.5 ps=195.5
XPDA pull_drv p2 vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=192 l=0.5 nf=6 ad=55.7 as=55.7 pd=195.5 ps=195.5
XPDB pull_drv use_vout_b vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=25.2 ps=25.2
XPDC pull_drv p2 pull_drv_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=96 l=0.5 nf=4 ad=27.8 as=27.8 pd=98.3 ps=98.3
XPDD pull_drv_mid use_vout_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=192 l=0.5 nf=6 ad=55.7 as=55.7 pd=195.5 ps=195.5

* MP output stage
* Above vdd, gp is pulled up to vout, MP's own source, so the 80 pF of MP gate charge comes
* from CL. Below vdd, it is pulled up to vdrv, which holds MP off by vdrv - vout more and gives
* the pull-up a full gate drive where vout alone is near MP's threshold. Both n-wells sit on
* vhi, because gp rises above vout there. Each pull-up is 2000 um, in two instances because the
* bins stop at 1010 um, so that the lx fall at MN turn-on pulls gp down by at most 0.55 V
* (ff_hot), against 0.8 V with 1000 um.
* XMP4N returns MP's gate charge to pgnd with the other power currents. Into vss, its 240 pC
* in 4 ns at each MP turn-on moved vss by 50 to 90 mV and vdd - vss above 1.98 V at ff_hot.
XMP4N gp p3 pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=250 l=0.5 nf=10 ad=72.5 as=72.5 pd=256 ps=256
XMP4P gp pull_out vout vhi sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1012
XMP4Q gp pull_out vout vhi sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1012
XMP4D gp pull_drv vdrv vhi sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1012
XMP4E gp pull_drv vdrv vhi sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1012

* MN gate sense
* strong pull-down, so mn_off rises only once gn is below MN's threshold. gn rides on pgnd and
* is sensed against vss and vdd, so both devices are g5v0d10v5 like MN.
XSNN mn_off gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNP mn_off gn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* MP gate sense
* The sense device is a small copy of MP, with its source on vout, so it turns off
* at MP's own threshold whatever vout is. The weak pull-down keeps the trip near it.
XSPP sense gp vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPN sense gp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Keeper for vout below MP's threshold
* There neither device conducts while gp is low, and sense was seen coupled to -0.35 V. The
* keeper draws under 1 uA from vout while MP is on.
XSPK sense vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Low gp
* Below MP's threshold the sense device never conducts, so gp itself must also be above an
* NMOS threshold before MP counts as off. Otherwise MN turns on while gp still sits at 0 and the
* lx edge couples gp below vss.
XGLP gp_low gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGLN gp_low gp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Down-shift into vdd
* mp_off is the NOR of sense and gp_low.
XDSP mp_off sense ds_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDSQ ds_mid gp_low vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDSN mp_off sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDSM mp_off gp_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gate_driver
