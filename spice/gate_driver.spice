* Gate drivers
.subckt gate_driver n_on_b p_off_hi vdd vdrv vhi vout gn gp mn_off mp_off vss

* MN chain from vdrv
* taper of 4 up to a last stage sized for the 17 pF MN gate with 5 ns edges at ss_cold
XMN1N n1 n_on_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1P n1 n_on_b vdrv vdrv sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2N n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=4.35 as=4.35 pd=16.2 ps=16.2
XMN2P n2 n1 vdrv vdrv sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=42.4 ps=42.4
XMN3N gn n2 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=63.5 ps=63.5
XMN3P gn n2 vdrv vdrv sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=46.4 as=46.4 pd=169 ps=169

* MP pre-driver from vhi
XMP1N p1 p_off_hi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1P p1 p_off_hi vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2
XMP2N p2 p1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2
XMP2P p2 p1 vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=64 l=0.5 nf=4 ad=18.6 as=18.6 pd=66.3 ps=66.3
XMP3N p3 p2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 nf=4 ad=18.6 as=18.6 pd=66.3 ps=66.3
XMP3P p3 p2 vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5 nf=10 ad=72.5 as=72.5 pd=256 ps=256

* MP output stage
* The pull-up is sourced from vout, MP's own source, so the 80 pF of MP gate charge
* comes from CL rather than from the vhi decoupling, and the off level of gp is vout.
* Its n-well is tied to vout too, because vhi sits a diode drop below vout while
* vout - vdd is under a PMOS threshold.
XMP4N gp p3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=250 l=0.5 nf=10 ad=72.5 as=72.5 pd=256 ps=256
XMP4P gp p3 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1012

* MN gate sense
* strong pull-down, so mn_off rises only once gn is below MN's threshold
XSNN mn_off gn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNP mn_off gn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* MP gate sense
* The sense device is a small copy of MP, with its source on vout, so it turns off
* at MP's own threshold whatever vout is. The weak pull-down keeps the trip near it.
XSPP sense gp vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPN sense gp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Down-shift into vdd
XDSP mp_off sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDSN mp_off sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gate_driver
