* Output over-voltage protection block bench
.include spice/bias.spice
.include spice/ovp.spice

* Supply, bias and reference
Vdd vsup 0 {vdd}
Rdd vsup vdd 1
Vsense_vdd vdd vdd_ovp 0
Ibias vdd vbn 10u
Rbias vdd vbn 10meg
Xbias vbn vbp vdd 0 bias
Vref refsrc 0 0.8
Rref refsrc vref 1k
Cref vref 0 1n

* vout up through the trip and down through the release at 30 mV/us
Vout outsrc 0 pwl(0 0 5u 4.8 10u 4.8 30u 5.4 35u 5.4 55u 4.8 60u 4.8)
Rout outsrc vout 10
Vsense_out vout vout_ovp 0

* pwm_en from 3 us
Ven ensrc 0 pwl(0 0 3u 0 3.001u {vdd})
Ren ensrc pwm_en 500

* Block under test and the load of the ramp's enable input
Xdut vout_ovp pwm_en vref vdd_ovp vbp enable 0 ovp
Cload enable 0 10f

.save v(vout) v(enable) v(pwm_en) v(vdd) i(vsense_vdd) i(vsense_out)

.control
set num_threads=1
echo "ovp: vout from 4.8 to 5.4 V and back"
tran 2n 60u

.endc
.include benches/ovp_measure.spice
.end
