* Power switches
.subckt switches lx vout gn gp pgnd vss

* Low-side switch MN
* The g5v0d10v5 bins stop at W = 1010 um, so the width is carried as m copies of one
* 1000 um device. A power switch needs no mismatch draw of its own.
* 12 x 1000 um at L = 0.5 um gives 0.41 ohm at VGS = 1.62 V in the weakest corner (ff_hot)
XMN lx gn pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112 m=12

* High-side switch MP
* 50 x 1000 um at L = 0.5 um gives 0.36 ohm at VSG = 1.62 V in the weakest corner (ss_cold)
XMP lx gp vout well sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112 m=50

* Well switch to max(lx, vout)
* XMWO sees only one threshold of overdrive as lx falls below vout, hence 400 um. XMWL pulls
* tens of pF of well (MP's gate and source junction) up behind lx after MN's turn-off. At 400 um
* it left the well 0.74 V behind with vout at 1.2 V or below, so it is 2000 um, in two instances
* because the bins stop at 1010 um.
XMWL well vout lx well sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112
XMWM well vout lx well sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112
XMWO well lx vout well sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=8 ad=116 as=116 pd=434 ps=484

* Tie the well to lx while MP conducts
* The cross-coupled pair is off while lx and vout are within a threshold of each other, which
* is the whole conduction time of MP. Without this device the well floats up to 1 V above the
* source and the body effect raises MP's on-resistance. It also helps the well follow lx up
* when MP turns off.
XMWG well gp lx well sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1012 ps=1112

* Substrate PNP of MP, estimated parasitic
* Emitter is the p+ drain of MP at lx (14500 um2), base the well and collector the substrate.
* The kit device has a 3.4 x 3.4 um emitter, so m = 14500 / 11.56. The source p+ at vout is
* left out because the well never falls below vout by more than MP's own drop.
XQLX vss well lx sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1254

* Well to substrate diode, estimated parasitic
* The PNP's collector junction already counts 33500 um2 of well and overstates its sidewall,
* so the diode covers only the remaining 46500 um2 and the outer edge of the 80000 um2 well.
XDNW vss well sky130_fd_pr__model__parasitic__diode_pd2nw area=46500 perim=1120

.ends switches
