* Synchronizer lag against the differential V2 crossings

.save v(v2) v(ac_p) v(ac_n) v(ps_p) v(ps_n) i(vsense_i2) v(supply) v(xdut.gn) v(duty) v(peak) v(vd)
+ v(duty_target) v(vpeak_target)

.control
* Take four crossings of each kind near the end of the run
let tend = time[length(time)-1]
let failed = 0
if tend < run_stop - 0.1u
  let failed = 1
  echo "note: the run stopped short of its end"
end
let t1 = tend - 9.2u
let half = 0.5 * v(supply)[0]
let degrees_per_second = 360 * 500e3
let lag_p_deg = 0
let lag_n_deg = 0
let vlow_max_mv = -1000
let vlow_min_mv = 1000
let il_cross_max_ma = -1000
let il_cross_min_ma = 1000

* Pair each crossing with the next edge of its own synchronizer
* An edge up to 100 ns early is found as well, so an early edge counts as lag too.
let k = 1
while k <= 4
  let cross_up = -1
  meas tran cross_up when v(v2)=0 rise=$&k td=$&t1
  if cross_up < 0
    let failed = 1
  end
  let start = cross_up - 100n
  let edge_p = -1
  meas tran edge_p when v(ps_p)=$&half rise=1 td=$&start
  if edge_p < 0
    let failed = 1
  end
  let lag = abs(edge_p - cross_up) * degrees_per_second
  if lag > lag_p_deg
    let lag_p_deg = lag
  end
  let vlow = 1e9
  meas tran vlow find v(ac_n) at=$&edge_p
  if vlow > 1e8
    let failed = 1
  end
  let vlow_mv = vlow * 1000
  if vlow_mv > vlow_max_mv
    let vlow_max_mv = vlow_mv
  end
  if vlow_mv < vlow_min_mv
    let vlow_min_mv = vlow_mv
  end
  let il_cross = 1e9
  meas tran il_cross find i(vsense_i2) at=$&cross_up
  if il_cross > 1e8
    let failed = 1
  end
  let il_cross_ma = il_cross * 1000
  if il_cross_ma > il_cross_max_ma
    let il_cross_max_ma = il_cross_ma
  end
  if il_cross_ma < il_cross_min_ma
    let il_cross_min_ma = il_cross_ma
  end

  let cross_down = -1
  meas tran cross_down when v(v2)=0 fall=$&k td=$&t1
  if cross_down < 0
    let failed = 1
  end
  let start = cross_down - 100n
  let edge_n = -1
  meas tran edge_n when v(ps_n)=$&half rise=1 td=$&start
  if edge_n < 0
    let failed = 1
  end
  let lag = abs(edge_n - cross_down) * degrees_per_second
  if lag > lag_n_deg
    let lag_n_deg = lag
  end
  let vlow = 1e9
  meas tran vlow find v(ac_p) at=$&edge_n
  if vlow > 1e8
    let failed = 1
  end
  let vlow_mv = vlow * 1000
  if vlow_mv > vlow_max_mv
    let vlow_max_mv = vlow_mv
  end
  if vlow_mv < vlow_min_mv
    let vlow_min_mv = vlow_mv
  end
  let k = k + 1
end

* Report the worst synchronizer
let lag_deg = lag_p_deg
if lag_n_deg > lag_deg
  let lag_deg = lag_n_deg
end
* Take duty and VPEAK over the final five V2 periods, a whole number of PWM periods
let t_window = tend - 10u
meas tran duty_mean avg v(duty) from=$&t_window to=$&tend
meas tran vpeak_mean avg v(peak) from=$&t_window to=$&tend
let duty = duty_mean
let vpeak = vpeak_mean
echo "duty = $&duty"
echo "vpeak = $&vpeak"

* Refuse a lag taken off the row's operating point
let duty_target = v(duty_target)[0]
let vpeak_target = v(vpeak_target)[0]
if abs(duty - duty_target) > 0.005
  let failed = 1
  echo "note: duty is off its target"
end
if abs(vpeak / vpeak_target - 1) > 0.01
  let failed = 1
  echo "note: vpeak is off its target"
end
if failed < 0.5
  echo "lag_p_deg = $&lag_p_deg"
  echo "lag_n_deg = $&lag_n_deg"
end
echo "vlow_min_mv = $&vlow_min_mv"
echo "vlow_max_mv = $&vlow_max_mv"
echo "il_cross_min_ma = $&il_cross_min_ma"
echo "il_cross_max_ma = $&il_cross_max_ma"
if failed > 0.5
  echo "note: no lag printed"
else
  echo "lag_deg = $&lag_deg"
end
.endc
