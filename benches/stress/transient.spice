* Bounded transient of the stress runs

.control
set num_threads=1

* Run in sections, each bounded by its own count of time points
* As in benches/board/transient.spice, with the waveforms written after every section. A run
* that signoff stops at its time-out then still leaves every section that it finished.
let section = 2u
let section_end = section
let points_end = section_points
let run_stalled = 0
stop when time > $&section_end
stop after $&points_end
tran 1n $&run_stop 0 10n
write stress.raw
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
  write stress.raw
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
.endc
