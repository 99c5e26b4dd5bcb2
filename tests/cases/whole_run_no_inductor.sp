Whole-run figures without the boost inductor

* V2 of 2.5 V peak at 500 kHz, each terminal 0.05 V below ground at its low
Vterminal_p ac_p 0 sin(1.2 1.25 500k)
Vterminal_n ac_n 0 sin(1.2 -1.25 500k)
Bv2 v2 0 v=v(ac_p)-v(ac_n)

* vss 50 mV below the bench ground, vrect down to -0.30 V at 20 us
Vvss vss 0 -0.05
Vrect vrect 0 pwl(0 2 19.5u 2 20u -0.3 20.5u 2)

* lx loaded without an inductor
Rlx vrect lx 1
Rload lx 0 20

* Run length and the time points allowed for each 2 us section
.control
let run_stop = 40u
let section_points = 6000
.endc
.include benches/board/transient.spice
.end
