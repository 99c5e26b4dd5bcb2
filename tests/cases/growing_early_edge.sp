Growing-input measure with one edge 100 ns early

* Input growing over 12 us, crossing upwards at 0.5 us and every 2 us after
Bgrowing growing_in 0 v=2.5*min(1, time/12u)*sin(2*pi*500k*(time-0.5u))
Vsupply vdd 0 1.8

* One ps edge 20 ns after each upward crossing, but 100 ns before the one at 6.5 us
Vps growing_ps 0 pwl(0 0 0.520u 0 0.521u 1.8 1.520u 1.8 1.521u 0 2.520u 0 2.521u 1.8 3.520u 1.8 3.521u 0 4.520u 0 4.521u 1.8 5.520u 1.8 5.521u 0 6.400u 0 6.401u 1.8 7.400u 1.8 7.401u 0 8.520u 0 8.521u 1.8 9.520u 1.8 9.521u 0 10.520u 0 10.521u 1.8 11.520u 1.8 11.521u 0 12.520u 0 12.521u 1.8 13.520u 1.8 13.521u 0 14.520u 0 14.521u 1.8 15.520u 1.8 15.521u 0 16.520u 0 16.521u 1.8 17.520u 1.8 17.521u 0)

.control
tran 1n 16.6u
.endc
.include benches/growing_edges.spice
.end
