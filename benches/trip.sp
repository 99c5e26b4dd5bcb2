* Synchronizer trip voltage
.include spice/bias.spice
.include spice/core.spice

* Supply and bias
Vdd vsup 0 {vdd}
Rdd vsup vdd 1
Ibias vdd vbn 10u
Rbias vdd vbn 10meg
xbias vbn vbp vdd 0 bias

* Slow ramp on each terminal in turn
* ac_p rises from -0.1 V to 0.3 V while ac_n rests at vss, then the roles swap.
Vp srcp 0 pwl(0 -0.1 1u -0.1 21u 0.3 22u 0.3 23u 0)
Rp srcp ac_p 10
Vn srcn 0 pwl(0 0 23u 0 24u -0.1 25u -0.1 45u 0.3)
Rn srcn ac_n 10

* Comparator held idle
Vramp rampsrc 0 0
Rramp rampsrc ramp 1k
Vvd vdsrc 0 0.3
Rvd vdsrc vd 1k

* Core under test
xcore ac_p ac_n ramp vd vdd vbn ps_p ps_n vcomp 0 core

* Next stages and wires
xload_p1 ps_p load_p1 vdd 0 bench_inverter
xload_p2 ps_p load_p2 vdd 0 bench_inverter
Cwire_p ps_p 0 10f
xload_n1 ps_n load_n1 vdd 0 bench_inverter
xload_n2 ps_n load_n2 vdd 0 bench_inverter
Cwire_n ps_n 0 10f
xload_c vcomp load_c vdd 0 bench_inverter
Cwire_c vcomp 0 10f

.subckt bench_inverter a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bench_inverter

.save v(ac_p) v(ac_n) v(ps_p) v(ps_n) v(vdd)

.control
set num_threads=1
echo "trip: ramping ac_p, then ac_n"
tran 5n 46u

* Find each input at the ps threshold
meas tran vdd_level find v(vdd) at=0.5u
let half = vdd_level/2
meas tran trip_p find v(ac_p) when v(ps_p)=$&half rise=1
meas tran trip_n find v(ac_n) when v(ps_n)=$&half rise=1

let trip_p_mv = trip_p*1000
let trip_n_mv = trip_n*1000
let trip_diff_mv = trip_p_mv - trip_n_mv
echo "trip_p_mv = $&trip_p_mv"
echo "trip_n_mv = $&trip_n_mv"
echo "trip_diff_mv = $&trip_diff_mv"
.endc
.end
