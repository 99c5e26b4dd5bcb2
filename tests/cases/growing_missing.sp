Growing-input measure with no synchronizer output

* Input growing over 12 us, crossing upwards at 0.5 us and every 2 us after
Bgrowing growing_in 0 v=2.5*min(1, time/12u)*sin(2*pi*500k*(time-0.5u))
Vsupply vdd 0 1.8


.control
tran 1n 16.6u
.endc
.include benches/growing_edges.spice
.end
