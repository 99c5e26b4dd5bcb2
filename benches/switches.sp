* Power switch testbench

.include spice/switches.spice

.param vtest=3.3
.param vgs=1.62

* Reference levels for the measurements
Vvdd refdd 0 {vdd}
Vvtest reftest 0 {vtest}

* Ron of MN at VGS = 1.62 V
Voutrn outrn 0 {vtest}
Vgprn gprn 0 {vtest}
Vgnrn gnrn 0 {vgs}
Irn 0 lxrn 10m
Xrn lxrn outrn gnrn gprn 0 0 switches

* Ron of MP at VSG = 1.62 V
Voutrp outrp 0 {vtest}
Vgprp gprp 0 {vtest-vgs}
Vgnrp gnrp 0 0
Irp 0 lxrp 10m
Xrp lxrp outrp gnrp gprp 0 0 switches

* MN turn-on against a 0.3 A resistive pull-up
Voutqn outqn 0 {vtest}
Vgpqn gpqn 0 {vtest}
Rlxqn outqn lxqn 11
Vgnqn drvqn 0 pulse(0 {vdd} 20n 1n 1n 100n 400n)
Rgnqn drvqn gnqn 1
Xqn lxqn outqn gnqn gpqn 0 0 switches

* MP turn-on with 0.3 A already flowing into lx
Voutqp outqp 0 {vtest}
Vgnqp gnqp 0 0
Iqp 0 lxqp 0.3
Vgpqp drvqp 0 pulse({vtest} 0 20n 1n 1n 100n 400n)
Rgpqp drvqp gpqp 1
Xqp lxqp outqp gnqp gpqp 0 0 switches

* Switching cycle with 0.3 A of inductor current
* The second deadtime is held for 60 ns so that lx settles on MP's MOS diode.
Voutw outw 0 {vtest}
Iw 0 lxw pwl(0 0 20n 0.3)
Vgnw drvnw 0 pwl(0 {vdd} 200n {vdd} 201n 0 500n 0 501n {vdd} 700n {vdd} 701n 0)
Rgnw drvnw gnw 1
Vgpw drvpw 0 pwl(0 {vtest} 210n {vtest} 211n 0 490n 0 491n {vtest} 760n {vtest} 761n 0)
Rgpw drvpw gpw 1
Xw lxw outw gnw gpw 0 0 switches

.save v(refdd) v(reftest) v(lxrn) v(lxrp) v(outrp) i(vgnqn) i(vgpqp) v(lxw) v(outw) v(xw.well)
+ @q.xw.xqlx.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ic]

.control
set num_threads=1

* Integrate by gear
* With the 2000 um well switch the trapezoidal step collapsed at 21 ns at ff_hot, where three
* instances switch at once.
option method=gear

* Measure on-resistance
op
let ron_mn_ohm = v(lxrn) / 10m
let ron_mp_ohm = (v(lxrp) - v(outrp)) / 10m
echo "ron_mn_ohm = $&ron_mn_ohm"
echo "ron_mp_ohm = $&ron_mp_ohm"

* Measure gate charge and well tracking
tran 0.1n 900n
meas tran qmn integ i(vgnqn) from=15n to=80n
meas tran qmp integ i(vgpqp) from=15n to=80n
let qg_mn_nc = -qmn * 1e9
let qg_mp_nc = qmp * 1e9
let cg_mn_pf = qg_mn_nc * 1e3 / v(refdd)[0]
let cg_mp_pf = qg_mp_nc * 1e3 / v(reftest)[0]
* Integrate between two instants with the well at vout, so its displacement current cancels
meas tran qpnp integ @q.xw.xqlx.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ic] from=150n to=650n
let pnp_charge_pc = -qpnp * 1e12
let lx_over_vout_v = vecmax(v(lxw) - v(outw))
let lx_over_well_v = vecmax(v(lxw) - v(xw.well))
let ipnp = @q.xw.xqlx.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ic]
let pnp_peak_ma = vecmax(abs(ipnp)) * 1e3
echo "qg_mn_nc = $&qg_mn_nc"
echo "qg_mp_nc = $&qg_mp_nc"
echo "cg_mn_pf = $&cg_mn_pf"
echo "cg_mp_pf = $&cg_mp_pf"
echo "lx_over_vout_v = $&lx_over_vout_v"
echo "lx_over_well_v = $&lx_over_well_v"
echo "pnp_peak_ma = $&pnp_peak_ma"
echo "pnp_charge_pc = $&pnp_charge_pc"
.endc

.end
