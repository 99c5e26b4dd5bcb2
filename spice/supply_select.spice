* Supply selector
.subckt supply_select vdd vout vhi vss

* Cross-coupled selector to max(vout, vdd)
* The n-wells sit on vhi, so each source junction also charges vhi as a diode
* while vout and vdd are within a threshold of each other.
* Wide, so that the channels rather than the well diodes carry the pre-driver current once
* vout and vdd are a threshold apart.
XMDD vhi vout vdd vhi sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=58 as=58 pd=204 ps=204
XMOUT vhi vdd vout vhi sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=58 as=58 pd=204 ps=204

* Decoupling for the MP pre-driver
* 54 pF, about 25 times the 2 pF input of the MP output stage
XCHI vhi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=30

.ends supply_select
