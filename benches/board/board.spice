* Board parts around the rectifier

* Wireless link, series-resonant transmitter and parallel-resonant receiver
* C2 sits across the receiver coil so that it holds V2 sinusoidal against the switching
* steps of the boost stage. With C2 in series, the coil's leakage inductance sits in series
* with L and each MN turn-off step appears on V2.
.subckt link tx ac_p ac_n
Rsource tx t1 0.5
C1 t1 t2 22n
L1 t2 t3 4.48u
R1 t3 0 0.70
L2 s1 s2 4.48u
R2 s2 coil_p 0.70
K12 L1 L2 0.5
C2 coil_p s1 22n
Rfloat s1 0 10meg
Xbond_p ac_p coil_p bond
Xbond_n ac_n s1 bond
.ends link

* Boost inductor between the vrect and lx pads
.subckt boost_inductor vrect lx
Xbond_r vrect rect_board bond
Lboost rect_board dcr {lboost}
Rdcr dcr lx_board {dcr}
Xbond_x lx lx_board bond
.ends boost_inductor

* Output capacitor and load, fed through the sense source of the testbench
.subckt output_load load
Cload load esr {cload}
Resr esr 0 10m
Rload load 0 {rl}
.ends output_load

* Power pad bond wire
* The 2 ohm across the wire stands for its loss at hundreds of MHz. Without it, the 1 nH
* rings with the pad capacitance and the simulator steps at a fraction of a nanosecond.
.subckt bond pin board
Lbond pin mid 1n
Rbond mid board 30m
Rloss pin mid 2
.ends bond
