* Bounded transient of the whole-circuit testbench

.control
set num_threads=1

* Run in sections, each bounded by its own count of time points
* A run whose time step collapses spends its points inside one section, so a section that
* needs more than section_points ends the run there, and the measures then refuse to print.
* run_stop and section_points come from the bench deck.
let section = 2u
let section_end = section
let points_end = section_points
let run_stalled = 0
stop when time > $&section_end
stop after $&points_end

* Limit the time step to 2 ns
* With 10 ns the simulator took a 4 ns step across the comparator's edge and accepted a point
* where the PWM latch had half flipped, which discharged the ramp part way and started a stray MN
* pulse (d40_rl50 at ff_hot, 54.2 us). A 2 ns limit costs about 12% more run time.
tran 1n $&run_stop 0 2n
let run_end = time[length(time)-1]
while run_end < run_stop - 1n
  if length(time) >= points_end
    let run_stalled = 1
    echo "note: the section before $&section_end s took more than $&section_points time points, the run stops at $&run_end s"
    break
  end
  let section_end = run_end + section
  let points_end = length(time) + section_points
  let section_start = run_end
  delete all
  stop when time > $&section_end
  stop after $&points_end
  resume
  let run_end = time[length(time)-1]
  if run_end <= section_start
    let run_stalled = 1
    echo "note: the simulation made no progress after $&section_start s, the run stops"
    break
  end
end
let run_points = length(time)
echo "run: $&run_points time points to $&run_end s"

* Report the largest V2 of the run
let v2_max_v = vecmax(abs(v(v2)))
echo "v2_max_v = $&v2_max_v"

* Report the lowest junction voltage against the die's vss
* vrect is the high side's n-well and ac_p and ac_n are n+ over the vss substrate, so each of
* them below vss forward-biases a junction into the substrate. A failed let keeps its old value,
* so the 1e9 start marks a missing node. The time is the first point at the lowest value.
let junction_vrect = 1e9
let junction_vrect = vecmin(v(vrect) - v(vss))
let junction_ac_p = 1e9
let junction_ac_p = vecmin(v(ac_p) - v(vss))
let junction_ac_n = 1e9
let junction_ac_n = vecmin(v(ac_n) - v(vss))
if (junction_vrect > 1e8) or (junction_ac_p > 1e8) or (junction_ac_n > 1e8)
  echo "note: vrect, ac_p, ac_n or vss was not saved, no vrect_min_v printed"
else
  let junction_low = (v(vrect) - v(vss)) eq junction_vrect
  let vrect_min_v = junction_vrect
  if junction_ac_p < vrect_min_v
    let vrect_min_v = junction_ac_p
    let junction_low = (v(ac_p) - v(vss)) eq junction_ac_p
  end
  if junction_ac_n < vrect_min_v
    let vrect_min_v = junction_ac_n
    let junction_low = (v(ac_n) - v(vss)) eq junction_ac_n
  end
  let vrect_min_us = vecmin(time + (1 - junction_low)) * 1e6
  echo "vrect_min_v = $&vrect_min_v"
  echo "vrect_min_us = $&vrect_min_us"
end

* Report the most negative current in L, positive from vrect towards lx
* The inductor's own branch current is read, because a sense source in the power path has
* changed a run's time steps.
let il_low = 1e9
let il_low = vecmin(l.xinductor.lboost#branch)
if il_low > 1e8
  echo "note: the inductor current was not saved, no il_min_ma printed"
else
  let il_min_ma = il_low * 1000
  let il_low_at = l.xinductor.lboost#branch eq il_low
  let il_min_us = vecmin(time + (1 - il_low_at)) * 1e6
  echo "il_min_ma = $&il_min_ma"
  echo "il_min_us = $&il_min_us"
end
.endc

* Keep the nodes of the whole-run figures
.save v(v2) v(vrect) v(ac_p) v(ac_n) v(vss) l.xinductor.lboost#branch
