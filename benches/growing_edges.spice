* Synchronizer edges under a growing input

.save v(growing_in) v(growing_ps) v(vdd)

.control
* Count the rising ps edges in each period of the growing input
* Each period starts at a rising zero crossing of the input, moved 8 deg (44 ns) earlier, so
* that an edge within the lag limit of its crossing falls in its own period.
let skew = 8 / (360 * 500e3)
let points = length(time)
let failed = 0
if points < 3
  let failed = 1
  echo "note: no growing-input run to read"
end

* Refuse a run without its input, output or supply
* A failed let keeps its old value, so the 1e9 start marks a missing node.
let growing_low = 1e9
let growing_low = vecmin(v(growing_in)) + vecmin(v(growing_ps)) + vecmin(v(vdd))
if growing_low > 1e8
  let failed = 1
  echo "note: growing_in, growing_ps or vdd was not saved"
end
let edge_time = time[1,points-1]
let high = v(growing_ps) gt 0.5 * v(vdd)[0]
let rise = (high[1,points-1] - high[0,points-2]) gt 0.5
let positive = v(growing_in) gt 0
let upward = (positive[1,points-1] - positive[0,points-2]) gt 0.5
let crossings = mean(upward) * length(upward)
let periods = 0
let bad_periods = 0
let window_start = -1
meas tran window_start when v(growing_in)=0 rise=1
let k = 2
while k < crossings + 0.5
  let window_end = -1
  meas tran window_end when v(growing_in)=0 rise=$&k
  let window = (edge_time ge window_start - skew) * (edge_time lt window_end - skew)
  let count = mean(rise * window) * length(window)
  let periods = periods + 1
  if abs(count - 1) > 0.5
    let bad_periods = bad_periods + 1
    echo "note: $&count ps edges between $&window_start and $&window_end s"
  end
  let window_start = window_end
  let k = k + 1
end
if periods < 2
  let failed = 1
  echo "note: fewer than two whole periods of the growing input"
end
if failed < 0.5
  echo "growing_periods = $&periods"
  echo "growing_bad_periods = $&bad_periods"
end
.endc
