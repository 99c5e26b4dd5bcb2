* Gate non-overlap testbench

.include spice/bias.spice
.include spice/deadtime.spice
.include spice/level_shifter.spice
.include spice/supply_select.spice
.include spice/gate_driver.spice
.include spice/drive.spice
.include spice/switches.spice

.param vrect=1.6
.param voutstart=2.55
.param istart=0.09

* Supplies and bias
Vsupply supply 0 {vdd}
Rvdd supply vdd 1
Vdriver driversupply 0 {vdd}
Rvdrv driversupply vdrv 1
Ibias supply vbn 10u
Rbiasleak supply vbn 10meg
Xbias vbn vbp vdd 0 bias

* PWM at 0.4 duty
Vpwm pwmsrc 0 pulse(0 {vdd} 100n 1n 1n 399n 1u)
Rpwm pwmsrc pwm 100

* Boost stage
* vrect starts high enough to set about 90 mA in L at the operating point, then steps to
* its DC value, so that the inductor begins near its steady current.
Vrect rectsrc 0 pwl(0 {voutstart + istart * 1.0} 20n {vrect})
Rrect rectsrc rect 0.3
Lboost rect lxl 4.7u
Rdcr lxl lx 0.1
Vmeasure voutnode vout 0
Xswitches lx voutnode gn gp 0 switches
Xdrive pwm vdd vdrv vout vhi gn gp vbn 0 drive
Cload vout esr 1u
Resr esr 0 10m
Rload vout 0 50
.ic v(vout)={voutstart}

* Threshold replicas
* Each device is held at 0.1 uA times W/L, the usual constant-current threshold, so the
* crossing levels follow the corner.
Ithn 0 thn 2u
XTHN thn thn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vthsource thsource 0 2.5
Ithp thp 0 2u
XTHP thp thp thsource thsource sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save v(gn) v(gp) v(vout) v(thn) v(thp) v(thsource) i(vmeasure) i(vsupply) i(vdriver)

.control
set num_threads=1
tran 0.05n 16u

* Find the thresholds
let vth_mn_v = v(thn)[0]
let vth_mp_v = v(thsource)[0] - v(thp)[0]
echo "vth_mn_v = $&vth_mn_v"
echo "vth_mp_v = $&vth_mp_v"
let mn_drive = v(gn) - vth_mn_v
let mp_drive = v(vout) - v(gp) - vth_mp_v

* Measure both edges over the last six periods
let shortest = 1000
let longest = -1
let found = 0
let period = 10
while period < 16
  let start = period * 1u
  let tmpoff = -1
  let tmnon = -1
  let tmnoff = -1
  let tmpon = -1
  meas tran tmpoff when mp_drive=0 fall=1 td=$&start
  meas tran tmnon when mn_drive=0 rise=1 td=$&start
  meas tran tmnoff when mn_drive=0 fall=1 td=$&start
  meas tran tmpon when mp_drive=0 rise=1 td=$&start
  if tmpoff > 0 & tmnon > 0 & tmnoff > 0 & tmpon > 0
    let rising = (tmnon - tmpoff) * 1e9
    let falling = (tmpon - tmnoff) * 1e9
    echo "period $&period: MP off to MN on $&rising ns, MN off to MP on $&falling ns"
    if rising < shortest
      let shortest = rising
    end
    if falling < shortest
      let shortest = falling
    end
    if rising > longest
      let longest = rising
    end
    if falling > longest
      let longest = falling
    end
    let found = found + 1
  end
  let period = period + 1
end

* Report the shoot-through current
* Current from vout into lx is counted only while both gates are past their thresholds,
* so that MP's drain displacement current at the lx edges is left out.
let overlap = (time ge 10u) * (mn_drive gt 0) * (mp_drive gt 0)
let shoot_through_ma = vecmax(-i(vmeasure) * overlap) * 1e3 + 0
echo "shoot_through_ma = $&shoot_through_ma"

* Report the supply currents
meas tran vdd_avg avg i(vsupply) from=10u to=16u
meas tran vdrv_avg avg i(vdriver) from=10u to=16u
let idd_ua = -vdd_avg * 1e6
let idrv_ua = -vdrv_avg * 1e6
echo "idd_ua = $&idd_ua"
echo "idrv_ua = $&idrv_ua"

* Report when every edge was found
if found = 6
  let nonoverlap_min_ns = shortest
  let nonoverlap_max_ns = longest
  echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
  echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
else
  echo "edges found in $&found of 6 periods"
end
.endc

.end
