* Phase synchronizer
.subckt sync in vdd vbn ps vss

* Input series device
* Gate at vdd, so vin stays below vdd whatever the terminal does.
* W = 2 keeps the drop of M1's bias current across it to a few mV.
XMS in vdd vin vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Local PMOS reference
* Sinks 2 uA (a fifth of the unit sink), which W = 2 sets as the PMOS unit.
XMB pref vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The PMOS mirror is g5v0d10v5 because Ib1 drives vd1, which follows vin
* down to about -0.4 V when a body diode holds the terminal negative.
XMR pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Threshold reference M1 and its bias Ib1
* M1 sits on vin, so vd1 is vin plus one gate-source voltage of M1.
* W/L = 16 keeps M1 near weak inversion at 2 uA, and W*L = 16 um2 gives
* sigma(Vth) of 0.84 mV.
XMI vd1 pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1 vd1 vd1 vin vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Hold switch S1 and capacitor C
* S1 ties vc to vd1 while ps is low, so C holds M1's gate-source voltage
* above the input. It opens when ps rises and vc then follows vin through C.
* C is several times the gate load on vc, so vc tracks a fast edge that
* Ib1 alone could not slew. Note that the gate-source voltage of S1 reaches
* 2.05 V at ss_cold and 2.3 V at ff_hot while a body diode holds the
* terminal at -0.6 to -0.8 V.
XS1 vc oc vd1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC vc vin sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Trip pair M2 and M3
* M2 matches M1, so at vin = 0 it carries Ib1 against the 6 uA of M3.
* The 3:1 current ratio sets the rising trip 30 to 40 mV above vss.
XM2 vx vc vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* The g5v0d10v5 cascode holds M2's drain a high threshold below vdd, so the
* gate oxide of M2 stays under 1.98 V when vc follows a negative input.
XMC vsw vdd vx vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
* M3 is mirrored from vbn rather than a grounded-gate triode device, so
* the trip tracks the bias rather than vdd and process. Five units in M3A
* and one in M3B.
XM3A vsw pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3B vh pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Drop the 1 uA of M3B while ps is high, for about 15 mV of hysteresis.
XMH vsw ps vh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Output inverters
* Long first stage to limit the crowbar current on a slow input.
XP1 ob vsw vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1 ob vsw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 oc ob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 oc ob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP3 ps oc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3 ps oc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sync
