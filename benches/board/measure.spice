* Steady-state measures of the whole circuit

.save v(v2) i(vsense_i2) v(load) v(pin) v(pout) v(duty) v(peak) v(vd) i(vsense_vdd) v(xdut.gn)
+ v(threshold) v(duty_target) v(vpeak_target) v(settle_tau)

.control
* Take the final ten V2 periods and the ten before them
let tend = time[length(time)-1]
let t1 = tend - 20u
let t0 = tend - 40u
let settled = 1
if tend < run_stop - 0.1u
  let settled = 0
  let t0 = 0
  let t1 = tend / 2
  echo "note: the run stopped short of its end, no figure printed"
end
meas tran vout_last avg v(load) from=$&t1 to=$&tend
meas tran vout_prev avg v(load) from=$&t0 to=$&t1
meas tran pin_w avg v(pin) from=$&t1 to=$&tend
meas tran pout_w avg v(pout) from=$&t1 to=$&tend
meas tran v2_rms rms v(v2) from=$&t1 to=$&tend
meas tran i2_rms rms i(vsense_i2) from=$&t1 to=$&tend
meas tran duty_mean avg v(duty) from=$&t1 to=$&tend
meas tran vpeak_mean avg v(peak) from=$&t1 to=$&tend
meas tran vd_mean avg v(vd) from=$&t1 to=$&tend
meas tran ivdd_mean avg i(vsense_vdd) from=$&t1 to=$&tend

* Count MN pulses that start in the final window
* A pulse already on at the window's start is not counted.
let on = v(xdut.gn) gt v(threshold)
let points = length(on)
let rising = (on[1,points-1] - on[0,points-2]) gt 0.5
let inside = time[0,points-2] ge t1
let pwm_cycles = mean(rising * inside) * length(rising)

* Check the operating point
let duty_target = v(duty_target)[0]
let vpeak_target = v(vpeak_target)[0]
let drift_pct = (vout_last - vout_prev) / vout_prev * 100
let settle_tau = v(settle_tau)[0]
let drift_limit_pct = exp(20u / settle_tau) - 1
if drift_limit_pct > 0.25
  let drift_limit_pct = 0.25
end
let duty = duty_mean
let vd = vd_mean
let vpeak = vpeak_mean
echo "duty = $&duty"
echo "vd = $&vd"
echo "vpeak = $&vpeak"
echo "vout_v = $&vout_last"
echo "drift_pct = $&drift_pct"
if abs(duty - duty_target) > 0.005
  let settled = 0
  echo "note: duty is off its target, no figure printed"
end
if abs(vpeak / vpeak_target - 1) > 0.01
  let settled = 0
  echo "note: vpeak is off its target, no figure printed"
end
echo "drift_limit_pct = $&drift_limit_pct"
if abs(drift_pct) > drift_limit_pct
  let settled = 0
  echo "note: vout has not settled, no figure printed"
end

* Print the figures of a settled run
if settled > 0.5
  let pf = pin_w / (v2_rms * i2_rms)
  let pout_mw = pout_w * 1000
  let pce_pct = pout_w / pin_w * 100
  let m = vout_last / vpeak
  let iq_ua = ivdd_mean * 1e6
  echo "pf = $&pf"
  echo "pout_mw = $&pout_mw"
  echo "pce_pct = $&pce_pct"
  echo "m = $&m"
  echo "iq_ua = $&iq_ua"
  echo "pwm_cycles = $&pwm_cycles"
end
.endc
