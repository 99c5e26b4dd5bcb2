Growing-input measure with a second edge late in one period

* Input growing over 12 us, crossing upwards at 0.5 us and every 2 us after
Bgrowing growing_in 0 v=2.5*min(1, time/12u)*sin(2*pi*500k*(time-0.5u))
Vsupply vdd 0 1.8

* One ps edge 20 ns after each upward crossing, and a glitch at 7.9 us
Vps_base ps_base 0 pulse(0 1.8 0.52u 1n 1n 999n 2u)
Vps_extra growing_ps ps_base pwl(0 0 7.9u 0 7.901u 1.8 7.95u 1.8 7.951u 0)

.control
tran 1n 16.6u
.endc
.include benches/growing_edges.spice
.end
