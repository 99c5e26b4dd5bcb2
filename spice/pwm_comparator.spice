* PWM comparator
.subckt pwm_comparator inp inm vdd vbn out vss

* Local PMOS reference
* A quarter-unit sink (2.5 uA) into one 1.5 um finger, the unit of every
* PMOS source below.
XMB pref vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMR pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58

* Tail source
* Eight fingers, 20 uA.
XMT tail pref vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=8 ad=1.74 as=2.18 pd=14.32 ps=17.9

* PMOS input pair
* At ss_cold a PMOS of L = 0.5 needs VSG of 1.1 V, which leaves the tail no
* headroom at 1.62 V with an input at 0.45 V. L = 0.15 lowers the threshold
* by about 0.25 V, and W = 20 keeps the pair in weak inversion. The offset
* this costs (sigma about 5 mV) is trimmed out with vd. Four fingers of 5 um,
* drawn as a cross-quad of two-finger units, each with its drain in the middle.
XM1 d1 inm tail vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=5.8 pd=21.16 ps=42.32
XM2 d2 inp tail vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=5.8 pd=21.16 ps=42.32

* NMOS mirror load
* L = 1 for matching, W = 2 to keep the pole at d2 well above the loop.
XM3 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 d1 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Second stage
* M6 equals M4 and M7 sources half the tail, so the stage has no systematic offset.
XM6 o2 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 o2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=4 ad=0.87 as=1.31 pd=7.16 ps=10.74

* Miller compensation
* Rz (about 3.5 kohm) is near 1/gm6 at 10 uA, which moves the right-half-plane
* zero out of the band. Cc is only 18 fF because the output must trip within
* 30 ns of a crossing at 0.8 mV/ns.
XRZ d1 cz vss sky130_fd_pr__res_high_po w=0.35 l=3
XCC cz o2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Output inverter
XP1 out o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 out o2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends pwm_comparator
