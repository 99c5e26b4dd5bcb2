* Non-overlap generator
.subckt deadtime pwm mn_off mp_off allow vdd vbn n_on_b p_off p_off_b vss

* Buffer pwm
XBFN pwm_b pwm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBFP pwm_b pwm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBSN pwm_d pwm_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSP pwm_d pwm_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Delay the MP-off report
* The pull-down is starved by a unit sink on vbn, so the added delay is the MIM charge
* over 10 uA and tracks the bench current rather than the process.
XDPP mp_wait mp_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPN mp_wait mp_off mp_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPS mp_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPC mp_wait vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDPIN mp_ok mp_wait vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPIP mp_ok mp_wait vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Delay the MN-off report
XDNP mn_wait mn_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNN mn_wait mn_off mn_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNS mn_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNC mn_wait vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDNIN mn_ok mn_wait vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNIP mn_ok mn_wait vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MN request, low while pwm is high and MP is off
* pwm_d leads mp_ok at both edges, so its device is on the vss side. gn_mid is then tied to vss
* or charged from n_on_b when mp_ok changes, and never left floating at vss.
XGNA n_on_b mp_ok gn_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGNB gn_mid pwm_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGNC n_on_b pwm_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGND n_on_b mp_ok vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MP request, p_off low while pwm is low, MN is off and allow is high
* mn_ok changes last at both edges, so its device is next to p_off. At pwm's rise the stack
* nodes are then charged from p_off before mn_ok falls, instead of being left at vss.
XGPA p_off mn_ok gp_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGPB gp_mid pwm_b gp_allow vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGPE gp_allow allow vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGPC p_off pwm_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGPD p_off mn_ok vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGPF p_off allow vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Complement for the level shifter
XGPIN p_off_b p_off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGPIP p_off_b p_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends deadtime
