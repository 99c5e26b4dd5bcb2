* Level shifter
.subckt level_shifter in inb vhi out outb vss

* Pull-downs from the 1.8 V logic
* wide enough to overpower the latch at vhi = 5 V with 1.62 V of gate drive at ss
XMNA outb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNB out inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Cross-coupled latch
* long and narrow, so the pull-downs win at every corner
XMPA outb out vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB out outb vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends level_shifter
