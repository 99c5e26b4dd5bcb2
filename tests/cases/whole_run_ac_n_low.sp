Whole-run figures with ac_n lowest on a vss bounce and the deepest IL last

* V2 of 2.5 V peak at 500 kHz, each terminal 0.05 V below ground at its low
Vterminal_p ac_p 0 sin(1.2 1.25 500k)
Vterminal_n ac_n 0 sin(1.2 -1.25 500k)
Bv2 v2 0 v=v(ac_p)-v(ac_n)

* vss bouncing 0.15 V up at 12.5 us, where ac_n is at its low, vrect down to -0.10 V at 20 us
Vvss vss 0 pwl(0 0 12.4u 0 12.5u 0.15 12.6u 0)
Vrect vrect 0 pwl(0 2 19.5u 2 20u -0.1 20.5u 2)

* IL of 100 mA with dips to -25 mA at 10 us and -60 mA at 30 us
.subckt boost_inductor vrect lx
Lboost vrect lx 4.7u
.ends boost_inductor
Xinductor vrect lx boost_inductor
Iinductor lx 0 pwl(0 0.1 9.5u 0.1 10u -0.025 10.5u 0.1 29.5u 0.1 30u -0.06 30.5u 0.1)

* Run length and the time points allowed for each 2 us section
.control
let run_stop = 40u
let section_points = 6000
.endc
.include benches/board/transient.spice
.end
