* Power-path nodes of the whole-run figures

* vrect at 2 V over vss at the bench ground
Vrect vrect 0 2
Vvss vss 0 0

* IL of 100 mA, forward
.subckt boost_inductor vrect lx
Lboost vrect lx 4.7u
.ends boost_inductor
Xinductor vrect lx boost_inductor
Iinductor lx 0 0.1
