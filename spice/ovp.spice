* Output over-voltage protection
.subckt ovp vout pwm_en vref vdd vbp enable vss

* Divide vout onto tap
* Two segments of 85 kohm below the tap and 23 above it set the ratio, so it holds at every
* corner. A 0.32 segment on top and a 0.37 segment next to the tap place the trip at 5.15 V and
* the release at 5.06 V, above the VOUT of D = 0.60 at RL = 150 ohm and its ripple. vout carries
* 2.1 uA at 4.8 V. res_high_po stands the full vout across its body.
XRL1 tap low1 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRL2 low1 vss vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH1 hyst tap vss sky130_fd_pr__res_high_po w=0.5 l=47.4
XRH2 high2 hyst vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH3 high3 high2 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH4 high4 high3 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH5 high5 high4 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH6 high6 high5 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH7 high7 high6 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH8 high8 high7 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH9 high9 high8 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH10 high10 high9 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH11 high11 high10 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH12 high12 high11 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH13 high13 high12 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH14 high14 high13 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH15 high15 high14 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH16 high16 high15 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH17 high17 high16 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH18 high18 high17 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH19 high19 high18 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH20 high20 high19 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH21 high21 high20 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH22 high22 high21 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH23 high23 high22 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRH24 high24 high23 vss sky130_fd_pr__res_high_po w=0.5 l=130
XRT vout high24 vss sky130_fd_pr__res_high_po w=0.5 l=40.9

* Move the trip down to the release while tripped
* Shorting the segment next to the tap takes 0.37 of 25.7 segments out of the divider, about
* 0.09 V at vout. About 3 kohm on against its 32 kohm.
XHS hyst ovp tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Filter the tap
* 1 pF on the 160 kohm of the divider keeps the switching spikes of vout off the comparator.
XCT tap vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Halve vref
* Two long segments draw 0.4 uA from vref, which moves it by 0.4 mV through the board's 1 kohm.
XRR1 vref half vss sky130_fd_pr__res_high_po w=0.5 l=1560
XRR2 half vss vss sky130_fd_pr__res_high_po w=0.5 l=1560
XCR half vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Comparator, as E1
* A PMOS pair at 0.4 V works at vdd = 1.62 V. A quarter unit (2.5 uA) is enough for a vout that
* moves over tens of microseconds. sense rises once tap is above half.
XCTL tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XCA diode tap tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB sense half tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCC diode diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD sense diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Square up the decision
XQ1N ovp_b sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ1P ovp_b sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ2N ovp ovp_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2P ovp ovp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate pwm_en with ovp_b
* enable low resets the PWM latch at once, so a tripped ovp ends the MN pulse under way and
* blanks the next ones, and MP then works as a diode, as in passive mode.
XGNA enable_b pwm_en gate_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGNB gate_mid ovp_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGPA enable_b pwm_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGPB enable_b ovp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEN enable enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEP enable enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ovp
