* Bias reference
.subckt bias vbn vbp vdd vss
* input diode, 10 uA from the ibias pin sets vbn for every unit NMOS (W=2 L=2)
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror into PMOS diode, sets vbp for every unit PMOS (W=6 L=2)
XMN2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends bias
