* Ramp generator
.subckt ramp ps_p ps_n vcomp pwm_en vref vdd vbn vbp ramp pwm vss

* One-shot on ps_p
* The wait node falls at 10 uA from the vbn sink into 115 fF, which sets the 10 ns
* pulse that both sets the latch and blanks its reset inputs.
* Re-arm the one-shot slowly
* The wait node recharges through 0.6 uA, so ps_p must stay low for about 200 ns before its next
* rising edge fires again. A true edge follows a whole half period low, while a terminal that
* dips and recovers near a crossing would otherwise fire a second set.
XOPL p_arm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPP p_wait ps_p p_arm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPN p_wait ps_p p_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPS p_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOPC p_wait vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XOPAN p_late p_wait vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPAP p_late p_wait vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOPBN p_open p_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPBP p_open p_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOPGA p_shot_b ps_p p_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOPGB p_mid p_open vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOPGC p_shot_b ps_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOPGD p_shot_b p_open vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* One-shot on ps_n
XONL n_arm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP n_wait ps_n n_arm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONN n_wait ps_n n_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONS n_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONC n_wait vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XONAN n_late n_wait vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONAP n_late n_wait vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONBN n_open n_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONBP n_open n_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONGA n_shot_b ps_n n_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONGB n_mid n_open vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONGC n_shot_b ps_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONGD n_shot_b n_open vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Merge the one-shots
XSHA shot p_shot_b shot_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSHB shot_mid n_shot_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSHC shot p_shot_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSHD shot n_shot_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Invert pwm_en
XENN enable_b pwm_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENP enable_b pwm_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Blank the set for 100 ns after each reset
* When MN turns off, the terminal that the bridge holds at vss can bounce past its
* synchronizer's trip, and that edge would set the latch again right after the reset.
* No true crossing can follow the end of a pulse this soon, because E1 ends every pulse by 0.7 TL.
* A quarter-unit sink (2.5 uA) into 290 fF sets the width.
XBLP b_wait q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBLN b_wait q_b b_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBLS b_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBLC b_wait vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XBLAN b_late b_wait vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBLAP b_late b_wait vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBLBN b_open b_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBLBP b_open b_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBLGA ready q_b ready_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBLGB ready_mid b_open vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBLGC ready q_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBLGD ready b_open vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate the set with pwm_en and the blanking
* ready is next to set_b and shot next to vss. With ready at the bottom, its fall after each reset
* left the stack nodes floating at vss and kicked them 0.13 V below it for the 100 ns blanking.
XSTE set_b ready set_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSTB set_mid pwm_en set_low vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSTA set_low shot vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSTC set_b shot vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTD set_b pwm_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTF set_b ready vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Collect the end-of-pulse requests
* A later missing-edge timer joins this gate as a third input.
XRQA request_b vcomp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRQB request_b e1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRQC request_b vcomp request_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRQD request_mid e1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Blank the requests during the one-shot
* shot is next to request and request_b next to vdd. With shot at the top, its rise left
* blank_mid floating at vdd and kicked it 0.17 V above it for the one-shot's 10 ns.
XBKA request request_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBKB request shot vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBKD request shot blank_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBKC blank_mid request_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Reset on a request or while pwm_en is low
XRSA reset_b request vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSB reset_b enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSC reset_b request reset_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSD reset_mid enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PWM latch
* Cross-coupled NAND pair. The blanking keeps set and reset apart, and pwm_en low
* forces the reset, so the latch starts defined.
* The feedback input of each NAND is next to its output, because it changes after the set or
* reset input. In the other order the stack node was left floating at vss as the feedback fell
* and sat 0.18 V below vss for the whole pulse.
XLQB q q_b q_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQA q_mid set_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQC q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQD q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBB q_b q qb_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBA qb_mid reset_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBC q_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBD q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Harden the latch
* 50 fF on each latch node keeps its state through the ground bounce of the switching edges,
* and its charge swing is then above the simulator's charge tolerance (10 fC), so a step in
* which the latch changes state is checked rather than accepted.
XCLQ q vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCLQB q_b vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Output buffer
XOB1N pwm_b q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOB1P pwm_b q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOB2N pwm pwm_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOB2P pwm pwm_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Ramp capacitor and charging source
* Six vbp unit devices in series act as one unit of six times the length, about 1.5 uA
* after body effect, for 0.8 V/us on 1.86 pF. A single narrow device would not track the
* unit across corners.
XCC ramp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XSRC1 src1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSRC2 src2 vbp src1 vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSRC3 src3 vbp src2 vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSRC4 src4 vbp src3 vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSRC5 src5 vbp src4 vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSRC6 ramp vbp src5 vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Discharge switch, closed while the latch is reset
* The switch is driven through two inverters rather than from q_b itself. A partial flip of
* the latch on the comparator's edge would otherwise start the discharge, pull the ramp back
* under vd and withdraw the reset before the latch has regenerated, so the pulse went on to
* the next crossing.
XDB1N discharge_b q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDB1P discharge_b q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDB2N discharge discharge_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB2P discharge discharge_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDIS ramp discharge vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Maximum-duty reference at 0.7 vref
* ten equal segments, three above the tap and seven below, so the ratio holds across corners
XRT1 vref rt1 vss sky130_fd_pr__res_high_po w=1 l=30
XRT2 rt1 rt2 vss sky130_fd_pr__res_high_po w=1 l=30
XRT3 rt2 limit vss sky130_fd_pr__res_high_po w=1 l=30
XRB1 limit rb1 vss sky130_fd_pr__res_high_po w=1 l=30
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1 l=30
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=1 l=30
XRB4 rb3 rb4 vss sky130_fd_pr__res_high_po w=1 l=30
XRB5 rb4 rb5 vss sky130_fd_pr__res_high_po w=1 l=30
XRB6 rb5 rb6 vss sky130_fd_pr__res_high_po w=1 l=30
XRB7 rb6 vss vss sky130_fd_pr__res_high_po w=1 l=30

* Comparator E1
* The PMOS pair works with both inputs near 0.56 V at vdd = 1.62 V. A quarter of the
* vbp unit (2.5 uA) is enough because E1 only bounds the duty.
XE1T e1_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XE1A e1_diode ramp e1_tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XE1B e1_out limit e1_tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XE1C e1_diode e1_diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE1D e1_out e1_diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Square up E1
XE1IN e1_b e1_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE1IP e1_b e1_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE1JN e1 e1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE1JP e1 e1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ramp
