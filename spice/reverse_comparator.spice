* Reverse-current comparator
.subckt reverse_comparator lx vout pwm mp_off vdd vbn allow vss

* Gate bias from vout
* XRD is diode-connected on vout at twice the width of XSO and XRR and carries four units, so
* both carry two units (20 uA) with their sources at vout. Each PMOS has its own n-well on its
* source, so the body effect matches at every vout. The cascode keeps the gate, up to 4 V, off
* the 1.8 V sink. Below about 1.2 V of vout the sink runs out of headroom and the gate rests
* near vss, where the sense pair still compares lx with vout at a lower current.
XRD gate gate vout vout sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=89.6 ps=89.6
XRC gate vdd reference_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2
XRS reference_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=12.32 ps=12.32

* Hold the gate on vout
* lx jumps up to 1.5 V above vout when MN turns off, and XSO's channel charge kicks the shared
* gate up. The cap and the 40 uA bias bring it back within a few ns.
XCG gate vout sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Sense device on lx
* The diodes are 1.8 V devices, wide enough that the 1 to 2 mA that XSO carries with lx 1.5 V
* above vout sets no more than about 1.4 V on them. The level floor below and XDF would trip
* the chain some 2 mV before lx reaches vout. XSO is 1% wider than XRR, which leaves about
* 1 mV of early trip to make up for the time the decision takes on the slow ramp of MP's drop.
* The trip moves by about 3 mV for 3% of width, so this ratio is the tuning point.
XSO sense gate lx lx sky130_fd_pr__pfet_g5v0d10v5 w=40.4 l=1 nf=2 ad=11.7 as=11.7 pd=43.6 ps=43.6
XSD sense sense vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=12.32 ps=12.32
* Catch sense below vss
* When lx falls by up to 5 V at MN's turn-on, XSO's drain capacitance pulled sense to -0.43 V,
* where the diode XSD is off, and put 2.41 V on XFN and XZN (vout 4.8 V, ff_hot). The follower's
* gate is the replica's diode, so it is off while sense is within a threshold of it, which
* covers every decision, and it sources current once sense falls below about 0.1 V.
XSK vdd replica sense vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Replica of the sense device on vout
* XRR has XSO's drain load, so it carries what XSO carries with lx at vout. Its current, turned
* into a PMOS reference on vdd, is the trip level.
XRR replica gate vout vout sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=11.6 as=11.6 pd=43.2 ps=43.2
XRRD replica replica vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=12.32 ps=12.32
XRM level replica vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=12.32 ps=12.32
XRP level level vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=12.32 ps=12.32
* floor of 0.5 uA, so that both decisions are defined where vout is too low for the replica to
* conduct
XRF level vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Zero-current decision
* reverse rises past level once the sensed current falls below the replica's, that is once lx
* falls to vout. The second stage is a copy of the level branch with reverse on its PMOS gate,
* so it trips where reverse crosses level at every corner and vdd.
XZN reverse sense vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=12.32 ps=12.32
XZP reverse level vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=12.32 ps=12.32
XDN decide replica vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds decide low where vout is too low for the replica to conduct
XDF decide vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP decide reverse vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold off the zero-current decision while the replica is off
* Below MP's threshold of vout the floor alone reported reverse current once lx fell to about
* 1 V, which opened MP with 10 mA still flowing forward (start-up from vout = 0, ss_cold). With
* its gate at vss and vout below its threshold MP can't conduct in reverse, so decide is held
* high until the replica carries about 1 uA, a reverse current of at most 2.5 mA in MP.
XAP replica_off idle_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAN replica_off replica vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=12.32 ps=12.32
XAIN replica_on replica_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAIP replica_on replica_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDH decide replica_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Forward decision
* forward_b falls once the sensed current exceeds ten times the replica's plus the floor, with
* lx about 0.5 V above vout, or about 1.2 V above vss where vout is too low for the replica.
XFN forward_b sense vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 nf=1 ad=0.23 as=0.23 pd=2.38 ps=2.38
XFP forward_b level vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=12.32 ps=12.32

* Square the decisions
XQDN decide_b decide vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XQDP decide_b decide vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQRN reverse_b decide_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQRP reverse_b decide_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQFN forward forward_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQFP forward forward_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Time the absence of MN pulses
* idle charges from about 1 uA and pwm high empties it, so idle_ok rises only after about 2 us
* without an MN pulse, that is in passive mode.
XTM idle_bias vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTD idle_bias idle_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTP idle idle_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTN idle pwm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC idle vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XTIN idle_b idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTIP idle_b idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTON idle_ok idle_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTOP idle_ok idle_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Stop while MP conducts in reverse
* stop is the NOR of reverse_b and mp_off, so it is high only with MP on and lx below vout.
* mp_off, which rests low while reverse_b toggles, is on the supply side of the stack, so
* stop_mid is held at vdd through each decision instead of floating.
XSNA stop reverse_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNB stop mp_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPA stop reverse_b stop_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPB stop_mid mp_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Time lx above the forward level
* dwell charges from about 1 uA while forward is high and is emptied while forward is low or
* stop is high, so dwelt rises only after lx has stayed above the forward level for about 25 ns
* since the last stop. Near a V2 crossing lx rings by up to 1.5 V about vrect after the last
* turn-off, and its peaks above the forward level last under 20 ns.
XRWP dwell idle_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The discharge takes a few ns. Emptied in 0.5 ns, the timer node kicked the weak inverter's
* output 0.18 V below vss through its gate-drain charge.
XRWN dwell forward_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRWS dwell stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRWC dwell vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XRWIN dwell_b dwell vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRWIP dwell_b dwell vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Re-arm in passive mode
* rearm_b is the NAND of idle_ok and dwelt, so in passive mode MP starts only once lx has
* stayed above the forward level for about 25 ns. A wait for lx to rest below vout, as before,
* never ends from vout near 0.
* idle_ok, which changes only at the mode change, is on the vss side, so the fall of dwelt
* in PWM mode finds rearm_mid charged from rearm_b and can't pull it below vss. rearm_mid is
* still left floating at vss when idle_ok falls with dwelt low, and was kicked to -0.36 V, so
* XRAN is g5v0d10v5.
XRAN rearm_b dwelt rearm_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRAM rearm_mid idle_ok vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRAP rearm_b idle_ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRAQ rearm_b dwelt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBN dwelt dwell_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBP dwelt dwell_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCN rearm rearm_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRCP rearm rearm_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Arm latch
* armed is set by pwm high, or by rearm in passive mode, and cleared by stop. forward may then
* start MP only once after each MN pulse, so lx ringing above vout after a turn-off near zero
* current can't restart it.
XKNA armed stop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKNB armed armed_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKPA armed_mid stop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKPB armed armed_b armed_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKNC armed_b pwm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKND armed_b rearm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKNE armed_b armed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKPC armed_b_top pwm vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XKPD armed_b_low rearm armed_b_top vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XKPE armed_b armed armed_b_low vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Allow latch
* allow is the NOR of pwm, stop and block, and block is low while forward and armed are both
* high or allow is high. The start path is two gates, so allow rises within about 1 ns of lx
* passing the forward level and MP's request waits only for the MN-off report.
XANA allow pwm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XANB allow stop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XANC allow block vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAPA allow_top pwm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAPB allow_low stop allow_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAPC allow block allow_low vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* armed falls after forward, so its device is next to block. At each zero-current stop it still
* falls while allow holds block low, and its gate charge kicked the floating block_mid 0.3 to
* 0.4 V below vss before block rose, so XBNA is g5v0d10v5, twice as wide for the start path.
XBNA block armed block_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBNB block_mid forward vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNC block allow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPA block_top forward vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPB block_top armed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPC block allow block_top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends reverse_comparator
