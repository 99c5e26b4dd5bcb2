* Cross-coupled MOS bridge
.subckt bridge ac_p ac_n vrect vdd vdrv vbn pgnd vss

* Low-side pair
* 28 x 1000 um at L = 0.8 um. The longer channel cuts drain-induced leakage of the gate held
* near threshold by about three times against L = 0.5 um, which is worth the wider device.
* The g5v0d10v5 bins stop at W = 1010 um, so the width is carried as m copies that need no
* mismatch draw of their own.
XMNP ac_p gnp pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.8 nf=20 ad=290 as=290 pd=1012 ps=1112 m=28
XMNN ac_n gnn pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.8 nf=20 ad=290 as=290 pd=1012 ps=1112 m=28

* High-side pair
* 64 x 1000 um, sized with the low side for 0.6 ohm weighted at ss_cold
XMPP vrect gpp ac_p vrect sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112 m=64
XMPN vrect gpn ac_n vrect sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112 m=64

* Gate coupling capacitors
* Each main gate rides on the opposite terminal. About 290 pF (low side) and 220 pF (high side)
* against 70 pF and 110 pF of gate keep about 80% and 65% of the swing on the gates.
XCNP ac_n gnp sky130_fd_pr__cap_mim_m3_1 w=380 l=380
XCNN ac_p gnn sky130_fd_pr__cap_mim_m3_1 w=380 l=380
XCPP ac_n gpp sky130_fd_pr__cap_mim_m3_1 w=330 l=330
XCPN ac_p gpn sky130_fd_pr__cap_mim_m3_1 w=330 l=330

* Low-side reference vcn
* vcn is the gate-source voltage of a replica at 1/140 of the low side's width carrying 2 uA, so
* an idle low-side device conducts about 0.3 mA and vcn sits 0.17 to 0.22 V below the low side's
* threshold at every corner. A replica at 1/28 sat 0.23 to 0.32 V below it and was deep in weak
* inversion at ff_hot.
XMBS pb vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBD pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBM vx pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Reference stack
* vx is vcn plus a follower's gate-source voltage. The followers are 60 um wide so that they run
* in weak inversion, which puts vx at 1.45 V at ss_cold and leaves XMBM saturated on the 1.62 V
* supply. With 2 um followers vx reached 1.56 V.
XMFS vx vx vs vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=4 ad=17.4 as=17.4 pd=62.32 ps=92.32
XMRS vs vs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.8 nf=4 ad=58 as=58 pd=202.32 ps=302.32
XCVX vx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Buffer vcn
* The follower and the replica below it copy the stack, so vcn equals vs at 2 uA of quiescent
* current. The refresh switches return the gates' charge errors into vcn. A 0.2 V drop draws
* 160 to 240 uA from the follower and a 0.2 V rise 55 to 120 uA into the replica. The first cut
* fed vcn from a 2 uA mirror alone, and the whole circuit at ff_hot pulled it to 0.1 V and below
* vss.
XMFO vdd vx vcn vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=4 ad=17.4 as=17.4 pd=62.32 ps=92.32
XMRO vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.8 nf=4 ad=58 as=58 pd=202.32 ps=302.32
XCVC vcn vss sky130_fd_pr__cap_mim_m3_1 w=140 l=140

* Refresh the low-side gates
* Each switch is driven by the other low-side gate, which is high exactly while this gate
* must sit at vcn.
XSNP gnp gnn vcn vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSNN gnn gnp vcn vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Hold the low-side gates at vcn in the operating point
* Without a DC path the junction leakage of the switches sets the gates near 0.3 V at t = 0,
* away from vcn. The first cut held them through a g5v0d10v5 NMOS with its gate at vdd, which
* can lift a gate only to about vdd less its threshold, 0.55 V at ss_cold against vcn at 0.75 V.
* The low side was then nearly off at small V2, both terminals floated 0.1 V above vss and the
* synchronizers fired up to 50 ns early. 1 Mohm (tau 0.36 ms with the gate) holds the gate at vcn
* and lets it droop by under 10 mV in a half period at 3 V.
XDNP gnp vcn vss sky130_fd_pr__res_high_po w=0.35 l=1000
XDNN gnn vcn vss sky130_fd_pr__res_high_po w=0.35 l=1000

* Freewheel path from pgnd to vrect
* At a V2 crossing with current in L neither pair can carry it, and vrect would fall until
* the well junctions conduct. XMF is switched fully on while vrect is below pgnd and carries
* 60 mA with vrect about 60 mV below pgnd. The first cut held its gate at vcn, and it conducted
* 60 mA only with vrect at -0.46 V (tt).
XMF vrect fw_gate pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112 m=4

* Comparator bias from vdrv
* The comparator and the gate drive are referenced to pgnd, so they run from vdrv. Every device
* between vdrv and pgnd is g5v0d10v5, because vdrv - pgnd rings up to 2.07 V at ff_hot.
XMCB fw_bias vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCD fw_bias fw_bias vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCR fw_ref fw_bias vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMCL fw_sense fw_bias vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=41.16 ps=41.16

* Common-gate comparator
* XMCS compares vrect with pgnd through the gate-source voltage of the reference XMCG, at about
* 1.5 times the reference's current density, so that the freewheel turns off a few mV below
* pgnd before the decision delay. With the trip 20 mV below pgnd the freewheel chattered at a
* 10 mA crossing, because 4000 um fully on holds vrect above that trip. fw_sense swings down
* to vrect, so every device on it is g5v0d10v5.
XMCG fw_ref fw_ref pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCS fw_sense fw_ref vrect vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=0.5 nf=2 ad=6.38 as=6.38 pd=23.16 ps=23.16
XCREF fw_ref pgnd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Hysteresis
* While the freewheel is off, 20 uA more hold fw_sense up, so it turns on with vrect further
* below pgnd than it turns off. The same current speeds up the turn-off, because the
* g5v0d10v5 inverter on fw_sense has both devices near threshold at ss_cold and took 8 ns to
* move without it.
XMCM fw_hold fw_bias vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=21.16 ps=21.16
XMCH fw_sense fw_n1 fw_hold vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drive the freewheel gate
* Five stages with a taper of about three. With three stages the turn-off took 6 ns at ss_cold.
XMI1N fw_n1 fw_sense pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI1P fw_n1 fw_sense vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMI2N fw_n2 fw_n1 pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI2P fw_n2 fw_n1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI3N fw_n3 fw_n2 pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMI3P fw_n3 fw_n2 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMI4N fw_n4 fw_n3 pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMI4P fw_n4 fw_n3 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=3 ad=43.5 as=43.5 pd=151.7 ps=151.7
XMI5N fw_gate fw_n4 pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 nf=3 ad=43.5 as=43.5 pd=151.7 ps=151.7
XMI5P fw_gate fw_n4 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=500 l=0.5 nf=10 ad=145 as=145 pd=505.8 ps=505.8

* Refresh the high-side gates
* Each switch is driven by the other high-side gate, which is about 1 V below vss while this
* gate is refreshed. 1000 um passes the start-up charge within one half cycle.
XSPP gpp gpn rp vrect sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112
XSPN gpn gpp rn vrect sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112

* High-side reference for gpp
* 1.2 uA from the opposite terminal through a replica at 1/64 of the high side, so an idle
* high-side device conducts about 75 uA. The replica hangs from the terminal, so the stored
* shift does not depend on when the refresh ends. The sinks draw from the terminal, not vdd.
XMRP rp rp ac_n ac_n sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112
XROP rp rop vss sky130_fd_pr__res_high_po w=0.35 l=230
XMCP rop vdd cp vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSP cp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Pull-down loop for gpp
* At start-up the gate sits about 0.8 V too high, and the 1.2 uA sink alone would need tens of
* cycles. XMDP senses the replica through the 0.28 V drop of XROP, so it runs at a high density
* and stays fast. While gpp holds rp up the replica current collapses, zp falls and XMQP
* drains the charge. The loop lets go shortly before gpp reaches rp, and the sink finishes.
XMDP zp rop ac_n ac_n sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMZCP zp vdd zcp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZSP zcp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMYP yp zp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUP yp vss ac_n ac_n sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQP rp yp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* High-side reference for gpn
XMRN rn rn ac_p ac_p sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112
XRON rn ron vss sky130_fd_pr__res_high_po w=0.35 l=230
XMCN ron vdd cn vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSN cn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Pull-down loop for gpn
XMDN zn ron ac_p ac_p sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMZCN zn vdd zcn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZSN zcn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMYN yn zn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUN yn vss ac_p ac_p sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQN rn yn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Substrate PNPs of the high side, estimated parasitics
* Emitter is the p+ at the AC terminal (0.29 x 64000 um = 18560 um2 per side), base the well
* and collector the substrate. The kit device has a 3.4 x 3.4 um emitter, so m = 18560 / 11.56.
XQP vss vrect ac_p sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1606
XQN vss vrect ac_n sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1606

* Well to substrate diodes, estimated parasitics
* About 80000 um2 of well per side beyond the PNP collector
XDWP vss vrect sky130_fd_pr__model__parasitic__diode_pd2nw area=80000 perim=2000
XDWN vss vrect sky130_fd_pr__model__parasitic__diode_pd2nw area=80000 perim=2000

.ends bridge
