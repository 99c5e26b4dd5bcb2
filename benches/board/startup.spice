* Start-up measures of the whole circuit

.save v(v2) v(ps_p) v(ps_n) v(duty) v(load) v(peak) v(supply) v(reset_time) v(duty_target)
+ v(vpeak_target)

.control
let tend = time[length(time)-1]
let failed = 0
if tend < run_stop - 0.1u
  let failed = 1
  echo "note: the run stopped short of its end"
end
let half = 0.5 * v(supply)[0]
let t_release = v(reset_time)[0]

* Find the first MN pulse after reset release
let t_first = -1
meas tran t_first when v(duty)=0.5 rise=1 td=$&t_release
if t_first < t_release
  let failed = 1
  let t_first = tend
  echo "note: no MN pulse after reset release"
end
let first_pulse_us = t_first * 1e6
echo "first_pulse_us = $&first_pulse_us"

* Find the edges of both synchronizers
let points = length(time)
let edge_time = time[1,points-1]
let p_on = v(ps_p) gt half
let n_on = v(ps_n) gt half
let p_rise = (p_on[1,points-1] - p_on[0,points-2]) gt 0.5
let p_edge = abs(p_on[1,points-1] - p_on[0,points-2]) gt 0.5
let n_edge = abs(n_on[1,points-1] - n_on[0,points-2]) gt 0.5

* Count ps_p periods from reset release to the first MN pulse
let passive = (edge_time gt t_release) * (edge_time lt t_first)
let passive_count = mean(p_rise * passive) * length(passive)

* Check one edge of each synchronizer in every passive half period
* Each half period runs between V2 crossings, moved 8 deg (44 ns) earlier so that an edge within
* the lag limit on either side of its crossing falls in its own half period.
let skew = 8 / (360 * 500e3)
let half_periods = 0
let bad_half_periods = 0
let window_start = -1
meas tran window_start when v(v2)=0 cross=1 td=$&t_release
if window_start < t_release
  let failed = 1
  echo "note: V2 does not cross zero after reset release"
end
let k = 2
let searching = 1
while searching > 0.5
  let window_end = -1
  meas tran window_end when v(v2)=0 cross=$&k td=$&t_release
  if window_end < window_start
    let searching = 0
  else
    if window_end - skew > t_first
      let searching = 0
    else
      let window = (edge_time ge window_start - skew) * (edge_time lt window_end - skew)
      let p_count = mean(p_edge * window) * length(window)
      let n_count = mean(n_edge * window) * length(window)
      let half_periods = half_periods + 1
      if (abs(p_count - 1) > 0.5) or (abs(n_count - 1) > 0.5)
        let bad_half_periods = bad_half_periods + 1
        echo "note: $&p_count ps_p and $&n_count ps_n edges between $&window_start and $&window_end s"
      end
      let window_start = window_end
      let k = k + 1
    end
  end
end
echo "passive_half_periods = $&half_periods"
echo "bad_half_periods = $&bad_half_periods"
if bad_half_periods > 0
  let failed = 1
end
if half_periods < 2 * passive_count - 1
  let failed = 1
  echo "note: fewer V2 half periods than synchronizer edges in passive mode"
end

* Take duty, VPEAK and vout over the final two V2 periods
let t_window = tend - 4u
meas tran duty_end avg v(duty) from=$&t_window to=$&tend
meas tran vpeak_end avg v(peak) from=$&t_window to=$&tend
meas tran vout_end avg v(load) from=$&t_window to=$&tend
let duty = duty_end
let vpeak = vpeak_end
let vout_v = vout_end
echo "duty = $&duty"
echo "vpeak = $&vpeak"
echo "vout_v = $&vout_v"
if abs(duty - v(duty_target)[0]) > 0.005
  let failed = 1
  echo "note: duty is off its target"
end
if abs(vpeak / v(vpeak_target)[0] - 1) > 0.01
  let failed = 1
  echo "note: vpeak is off its target"
end

* Print the figures of a clean start-up
if failed > 0.5
  echo "note: no figure printed"
else
  let passive_periods = passive_count
  let m = vout_v / vpeak
  echo "passive_periods = $&passive_periods"
  echo "m = $&m"
end
.endc
