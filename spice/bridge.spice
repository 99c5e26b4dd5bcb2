* Cross-coupled MOS bridge
.subckt bridge ac_p ac_n vrect vdd vbn vss

* Low-side pair, gates cross-coupled
* 12 x 1000 um each at L = 0.5. The g5v0d10v5 bins stop at W = 1010 um, so the width is
* carried as m copies of one device; a power device needs no mismatch draw of its own.
XMNP ac_p ac_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112 m=12
XMNN ac_n ac_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112 m=12

* High-side pair, gates cross-coupled
* 24 x 1000 um each, twice the NMOS width for the weaker PMOS
XMPP vrect ac_n ac_p vrect sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112 m=24
XMPN vrect ac_p ac_n vrect sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112 m=24

* Threshold-compensated low-side helpers
* Each gate rides on the opposite terminal through its coupling capacitor and is refreshed
* to vcn while its own terminal is high, so it conducts from |V2| of about zero.
XMNPC ac_p gnp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112 m=6
XMNNC ac_n gnn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112 m=6
XCNP ac_n gnp sky130_fd_pr__cap_mim_m3_1 w=140 l=140
XCNN ac_p gnn sky130_fd_pr__cap_mim_m3_1 w=140 l=140

* Refresh the low-side gates
XSNP gnp gnn vcn vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XSNN gnn gnp vcn vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* Low-side reference vcn
* 5 uA into a diode-connected replica at 1/300 of the helper width
XMBS pb vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBD pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBM vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNR vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* Threshold-compensated high-side helpers
* Each gate is refreshed to one PMOS threshold below the opposite terminal while that
* terminal is high.
XMPPC vrect gpp ac_p vrect sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112 m=6
XMPNC vrect gpn ac_n vrect sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112 m=6
XCPP ac_n gpp sky130_fd_pr__cap_mim_m3_1 w=140 l=140
XCPN ac_p gpn sky130_fd_pr__cap_mim_m3_1 w=140 l=140

* High-side references
* 5 uA from each terminal through a diode-connected replica; the cascodes keep the
* 1.8 V sinks below their rating.
XMPRP rp rp ac_n vrect sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMPCP rp vdd cp vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMPSP cp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRN rn rn ac_p vrect sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMPCN rn vdd cn vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMPSN cn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Refresh the high-side gates
XSPP gpp gpn rp vrect sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XSPN gpn gpp rn vrect sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* Substrate PNPs of the high side, estimated parasitics
* Emitter is the p+ at the AC terminal (8700 um2 per side), base the well, collector the
* substrate. The kit device has an 11.56 um2 emitter, so m = 753.
XQP vss vrect ac_p sky130_fd_pr__pnp_05v5_W3p40L3p40 m=753
XQN vss vrect ac_n sky130_fd_pr__pnp_05v5_W3p40L3p40 m=753

* Well to substrate diodes, estimated parasitics
XDWP vss vrect sky130_fd_pr__model__parasitic__diode_pd2nw area=30000 perim=900
XDWN vss vrect sky130_fd_pr__model__parasitic__diode_pd2nw area=30000 perim=900
.ends bridge
