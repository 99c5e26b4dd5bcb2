* Supply selector
.subckt supply_select vdd vout vhi use_vout_b use_vdd_b vbn vss

* Compare vout with vdd
* Common-gate pair: MCD is diode-connected from vdd and MCO, its copy, has its source on
* vout, so MCO's drain rises as vout passes vdd (6 to 15 mV above it over the corners).
* Each device has its own n-well on its source, so the body effect matches.
XMCD gate gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCO compare gate vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hysteresis
* A second, weaker copy of MCO is switched in while vout is selected, so vout must fall about
* 40 mV below vdd before vdd is selected again. Without it the comparator rests in its linear
* range with vout near vdd, and both gp pull-ups in the gate driver conduct at once.
XMCH compare_hold gate vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCS compare use_vout_b compare_hold vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Comparator sinks, 1 uA each
* a fifth of the 10 uA unit (W = 2, L = 2 on vbn) by length
XSDD gate vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSOD cascode vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* The cascode keeps up to 5 V of compare off the 1.8 V sink.
XSOC compare vdd cascode vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Selector outputs, from vhi
* use_vout_b is low while vout is the higher, use_vdd_b while vdd is. They also enable the
* gp pull-ups in the gate driver, so the second inverter is sized for their NAND inputs.
XIAP use_vout_b compare vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIAN use_vout_b compare vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIBP use_vdd_b use_vout_b vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2
XIBN use_vdd_b use_vout_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Switches to vhi
* The n-wells sit on vhi. Wide, so that the pre-driver's mean current drops only a few mV.
* With the hysteresis exactly one switch is on at every vout, so vhi never falls to a
* junction drop below max(vout, vdd) as it did with a cross-coupled pair.
XMDD vhi use_vdd_b vdd vhi sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=58 as=58 pd=204 ps=204
XMOUT vhi use_vout_b vout vhi sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=58 as=58 pd=204 ps=204

* Decoupling for the MP pre-driver
* 54 pF against about 5 pF of gate that the pre-driver charges at each MP turn-on, so vhi
* dips by up to 0.37 V at vout = 4.8 V and recovers through MOUT within 10 ns.
XCHI vhi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=30

.ends supply_select
