* Shunt clamps on the AC terminals
.subckt clamp ac_p ac_n vdd vref vbn pgnd vss

* Divide ac_p onto tap_p
* The tap reaches vref with ac_p at about 4.3 V. About 6.3 Mohm keep the divider's own current
* near 0.6 uA at 3.1 V at every corner. Three long segments leave two inner nodes, so the
* simulator's 1 Gohm from each node (rshunt) moves the level by under 1%. The MIM pair matches
* the resistor ratio within 1% up to 10 MHz, so the tap follows the peaks of ac_p. The bottom cap
* also takes in the resistors' own capacitance and the sense gate, so an AC run sets it, not the
* ratio.
XRTP1 ac_p top_p1 vss sky130_fd_pr__res_high_po w=0.35 l=1728
XRTP2 top_p1 top_p2 vss sky130_fd_pr__res_high_po w=0.35 l=1728
XRTP3 top_p2 tap_p vss sky130_fd_pr__res_high_po w=0.35 l=1728
XRBP tap_p vss vss sky130_fd_pr__res_high_po w=0.35 l=1200
XCTP ac_p tap_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCBP tap_p vss sky130_fd_pr__cap_mim_m3_1 w=66 l=66

* Compare tap_p with vref
* The clamp takes its level from vref and its bias from vbn, because a level built from device
* thresholds alone would move by more than the window between 3.8 V and 5.0 V over the corners.
* The pair runs in weak inversion on about 7 uA, so the level is vref over the divider ratio
* within a few mV of offset, and the pair takes no current from the terminal.
XSAP pair_p tap_p tail_p vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSBP vdd vref tail_p vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTP tail_p vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode, which keeps drive_p, up to the terminal's voltage, off the 1.8 V pair
XCCP drive_p vdd pair_p vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Drive the shunt gate from ac_p
* XDP turns on once the pair's current through XRHP passes about 3.6 uA, so the clamp stays off
* until tap_p is close to vref and draws no current from the terminal below. With 400 kohm the
* terminal ran 0.3 V past the level before the gate came up. The drive stage and the shunt draw
* their current from the terminal, not from vdd. XRGP, about 2.3 kohm, empties the shunt's gate
* in about 12 ns.
XRHP ac_p drive_p vss sky130_fd_pr__res_high_po w=0.35 l=250
XDP gate_p drive_p ac_p ac_p sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRGP gate_p pgnd vss sky130_fd_pr__res_high_po w=1 l=6

* Shunt from ac_p to pgnd
* 2000 um carries 300 mA with ac_p at 4.68 to 4.81 V. The link delivers at most about 300 mA into
* a clamped terminal at VPEAK = 3.0 V.
XSP ac_p gate_p pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112 m=2

* Divide ac_n onto tap_n
XRTN1 ac_n top_n1 vss sky130_fd_pr__res_high_po w=0.35 l=1728
XRTN2 top_n1 top_n2 vss sky130_fd_pr__res_high_po w=0.35 l=1728
XRTN3 top_n2 tap_n vss sky130_fd_pr__res_high_po w=0.35 l=1728
XRBN tap_n vss vss sky130_fd_pr__res_high_po w=0.35 l=1200
XCTN ac_n tap_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCBN tap_n vss sky130_fd_pr__cap_mim_m3_1 w=66 l=66

* Compare tap_n with vref
XSAN pair_n tap_n tail_n vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSBN vdd vref tail_n vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTN tail_n vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode
XCCN drive_n vdd pair_n vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Drive the shunt gate from ac_n
XRHN ac_n drive_n vss sky130_fd_pr__res_high_po w=0.35 l=250
XDN gate_n drive_n ac_n ac_n sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRGN gate_n pgnd vss sky130_fd_pr__res_high_po w=1 l=6

* Shunt from ac_n to pgnd
XSN ac_n gate_n pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112 m=2

.ends clamp
