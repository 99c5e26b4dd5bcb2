Growing-input measure with one edge a period

* Input growing over 12 us, crossing upwards at 0.5 us and every 2 us after
Bgrowing growing_in 0 v=2.5*min(1, time/12u)*sin(2*pi*500k*(time-0.5u))
Vsupply vdd 0 1.8

* One ps edge 20 ns after each upward crossing, high for 1 us
Vps growing_ps 0 pulse(0 1.8 0.52u 1n 1n 999n 2u)

.control
tran 1n 16.6u
.endc
.include benches/growing_edges.spice
.end
