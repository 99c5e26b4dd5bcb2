* PWM comparator block bench
.include spice/bias.spice
.include spice/pwm_comparator.spice

* Supply and bias
Vdd vsup 0 {vdd}
Rdd vsup vdd 1
Ibias vdd vbn 10u
Rbias vdd vbn 10meg
xbias vbn vbp vdd 0 bias

* Ramp at 0.8 mV/ns, reset between crossings
* The ramp capacitor is about 2 pF, so the source drives it through 100 ohm.
Vramp rampsrc 0 pwl(0 0 0.2u 0 1.2u 0.8 1.25u 0.8 1.3u 0 1.5u 0 2.5u 0.8 2.55u 0.8 2.6u 0 2.8u 0 3.8u 0.8)
Rramp rampsrc ramp 100
Cramp ramp 0 2p

* Control voltage at 0.30 V, 0.05 V and 0.45 V
Vvd vdsrc 0 pwl(0 0.3 1.25u 0.3 1.26u 0.05 2.55u 0.05 2.56u 0.45)
Rvd vdsrc vd 1k
Cvd vd 0 1p

* Comparator under test, supplied through an ammeter
Vsense vdd vdd_comp 0
xdut ramp vd vdd_comp vbn out 0 pwm_comparator

* Next stage and wire
xload out load vdd 0 bench_inverter
Cwire out 0 10f

.subckt bench_inverter a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bench_inverter

.save v(ramp) v(vd) v(out) v(vdd) i(vsense)

.control
set num_threads=1
echo "comparator: three ramp crossings"
tran 0.1n 3.8u

* Delay from each crossing to out at vdd/2
meas tran vdd_level find v(vdd) at=0.1u
let half = vdd_level/2
meas tran t_ramp1 when v(ramp)=v(vd) rise=1 td=0.2u
meas tran t_out1 when v(out)=$&half rise=1 td=0.2u
meas tran t_ramp2 when v(ramp)=v(vd) rise=1 td=1.5u
meas tran t_out2 when v(out)=$&half rise=1 td=1.5u
meas tran t_ramp3 when v(ramp)=v(vd) rise=1 td=2.8u
meas tran t_out3 when v(out)=$&half rise=1 td=2.8u
let delay1 = (t_out1 - t_ramp1)*1e9
let delay2 = (t_out2 - t_ramp2)*1e9
let delay3 = (t_out3 - t_ramp3)*1e9
let delay_ns = max(delay1, max(delay2, delay3))
echo "delay at 0.30 V, 0.05 V, 0.45 V: $&delay1 $&delay2 $&delay3 ns"

* Quiescent current with out low and with out high
meas tran i_low avg i(vsense) from=0.1u to=0.2u
meas tran i_high avg i(vsense) from=1.1u to=1.2u
let iq_ua = max(i_low, i_high)*1e6
echo "delay_ns = $&delay_ns"
echo "iq_ua = $&iq_ua"
.endc
.end
