* Phase synchronizer block bench
.include spice/bias.spice
.include spice/sync.spice

* Supply and bias
Vdd vsup 0 {vdd}
Rdd vsup vdd 1
Ibias vdd vbn 10u
Rbias vdd vbn 10meg
xbias vbn vbp vdd 0 bias

* Half-wave terminal
* The terminal follows the positive half of V2 and is held by the bridge
* near vss during the other half.
Bterm term 0 v = max({vpeak}*sin(2*pi*500k*(time - 0.5u)), -0.3)
Rterm term in 1

* Synchronizer under test
xdut in vdd vbn ps 0 sync

* Next stage and wire
xload1 ps load1 vdd 0 bench_inverter
xload2 ps load2 vdd 0 bench_inverter
Cwire ps 0 10f

* Second synchronizer under a growing input
* The amplitude grows from zero to VPEAK over 12 us, as while the transmitter ramps up, so
* every amplitude from the trip up is crossed.
Bgrowing growing_term 0 v = max({vpeak}*min(1, time/12u)*sin(2*pi*500k*(time - 0.5u)), -0.3)
Rgrowing growing_term growing_in 1
xgrowing growing_in vdd vbn growing_ps 0 sync
xgrowing_load1 growing_ps growing_load1 vdd 0 bench_inverter
xgrowing_load2 growing_ps growing_load2 vdd 0 bench_inverter
Cgrowing_wire growing_ps 0 10f

.subckt bench_inverter a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bench_inverter

.save v(in) v(ps) v(vdd)

.control
set num_threads=1
echo "syncblock: eight periods, the first two of a steady half-wave input"
tran 0.1n 16.6u

* Measure the second rising edge
meas tran vdd_level find v(vdd) at=2.4u
let half = vdd_level/2
meas tran t_cross when v(in)=0 rise=1 td=2u
meas tran t_edge when v(ps)=$&half rise=1 td=2u
meas tran trip find v(in) when v(ps)=$&half rise=1 td=2u

let delay_ns = (t_edge - t_cross)*1e9
let trip_v = trip
let lag_deg = delay_ns*1e-9*500e3*360
echo "delay_ns = $&delay_ns"
echo "trip_v = $&trip_v"
echo "lag_deg = $&lag_deg"
.endc

.include benches/growing_edges.spice
.end
