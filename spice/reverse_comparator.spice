* Reverse-current comparator
.subckt reverse_comparator lx vout pwm mp_off vdd vbn allow vss

* Gate bias from vout
* XRD is diode-connected on vout at four units and four times the width of XSO and XRR, so both
* carry one unit (10 uA) with their sources at vout. Each PMOS has its own n-well on its source,
* so the body effect matches at every vout. The cascode keeps the gate, up to 4 V, off the 1.8 V
* sinks. The 40 uA come from vout, not from vdd.
XRD gate gate vout vout sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=8 ad=46.4 as=46.4 pd=172.8 ps=172.8
XRC gate vdd reference_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2
XRS reference_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=12.32 ps=12.32

* Hold the gate on vout
* lx jumps to 1.5 V above vout when MN turns off, and XSO's channel charge kicks the shared gate
* up. The cap and the 40 uA bias bring it back within a few ns. With a 100 um sense device and
* one unit of bias the gate stayed up for 100 ns and the latch blocked MP at 50 mA.
XCG gate vout sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Sense device on lx
* The diode and its mirrors are g5v0d10v5, because with lx 1.5 V above vout after MN turns off
* XSO carries some hundreds of uA and the diode rises above 2 V. XSO is 4% narrower than XRR,
* so the static trip is 2 mV before lx reaches vout (6 to 20 mA of IL, as MP's resistance falls
* with vout). That early trip makes up for the 20 to 40 ns the decision takes on a ramp of 0.03
* to 0.3 mV/ns.
XSO sense gate lx lx sky130_fd_pr__pfet_g5v0d10v5 w=38.5 l=1 nf=2 ad=11.2 as=11.2 pd=41.7 ps=41.7
XSD sense sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Replica of the sense device on vout
* XRR has XSO's drain load, so it carries what XSO carries with lx at vout, channel-length
* modulation included. Its current, turned into a PMOS reference on vdd, is the trip level.
XRR replica gate vout vout sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=11.6 as=11.6 pd=43.2 ps=43.2
XRRD replica replica vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRM level replica vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRP level level vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2

* Zero-current decision
* reverse rises past level once the sensed current falls below the replica's, that is once lx
* falls to vout. The second stage is an eighth of the level branch with reverse on its PMOS gate,
* so it trips where reverse crosses level at every corner and vdd. An inverter alone tripped
* 0.15 V away from level, which at the first stage's gain of about 150 is 1 mV late.
XZN reverse sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XZP reverse level vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2
XDN decide replica vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP decide reverse vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Forward decision
* forward_b falls once the sensed current exceeds eight times the replica's, with lx some
* 0.15 V above vout. After a turn-off near zero current, lx rings up to vout and beyond by
* a few hundred mV for 10 to 20 ns. The cap makes forward_b take about 30 ns to fall, so such
* a peak does not re-arm MP, which it did up to seven times in one phase without the cap.
XFN forward_b sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XFP forward_b level vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCF forward_b vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* Square the decisions
XQDN decide_b decide vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XQDP decide_b decide vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQRN reverse_b decide_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQRP reverse_b decide_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQFN forward forward_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQFP forward forward_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Time the absence of MN pulses
* idle charges from an eighth of the level current and pwm high empties it, so idle_ok rises
* only after about 2 us without an MN pulse, that is in passive mode. Only then may forward clear
* the latch. In PWM mode MP stays off until the next MN pulse, and lx ringing after a turn-off
* near zero current can't re-arm it.
XTP idle level vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN idle pwm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC idle vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
XTIN idle_b idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTIP idle_b idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTON idle_ok idle_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTOP idle_ok idle_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Set while MP conducts in reverse
* set is the NOR of reverse_b and mp_off, so it is high only with MP on and lx below vout.
XSNA set reverse_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNB set mp_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPA set_mid reverse_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPB set mp_off set_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Block latch
* allow is the NOR of set and block, block the NOR of pwm, forward with idle_ok, and allow.
* pwm high clears the latch for the next MP phase, and forward clears it in passive mode, where
* no MN pulse comes.
XANA allow set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XANB allow block vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAPA allow_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAPB allow block allow_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNA block pwm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNB block forward block_idle vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBND block_idle idle_ok vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNC block allow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPA block_mid pwm vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBPB block_low forward block_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBPD block_low idle_ok block_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBPC block allow block_low vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends reverse_comparator
