* Gate non-overlap testbench

.include spice/bias.spice
.include spice/deadtime.spice
.include spice/level_shifter.spice
.include spice/supply_select.spice
.include spice/gate_driver.spice
.include spice/reverse_comparator.spice
.include spice/drive.spice
.include spice/switches.spice

* Operating point of one run
* vrect follows the held vout, so the inductor stays in continuous conduction over the three
* periods of a run (50 to 190 mA mean at tt, rising with vout).
.param voutheld=2.55
.param rectratio=0.59
.param istart=0.09
.param vrect={max(rectratio * voutheld + 0.1, 0.75)}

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
* vrect starts high enough to set about 90 mA in L at the operating point, with MP on, then
* steps to its DC value, so that the inductor begins near its steady current.
Vrect rectsrc 0 pwl(0 {voutheld + istart * 1.0} 20n {vrect})
Rrect rectsrc rect 0.3
Lboost rect lxl 4.7u
Rdcr lxl lx 0.1
Vmeasure voutnode vout 0
Xswitches lx voutnode gn gp 0 0 switches
Xdrive pwm vdd vdrv vout lx vhi gn gp vbn 0 0 drive
Cload vout esr 1u
Resr esr 0 10m
Rload vout 0 50

* Start with MP enabled
* The reverse-current comparator's latch is bistable at the operating point, and a blocked MP
* would start L from zero current, so the run would not reach continuous conduction.
.ic v(xdrive.allow)={vdd}

* Hold vout
* A stiff source beside CL holds each run at its vout, as a large CL would over a few periods.
Vhold holdsrc 0 {voutheld}
Rhold holdsrc vout 0.1

* Threshold replicas
* Each device is held at 0.1 uA times W/L, the usual constant-current threshold, so the
* crossing levels follow the corner.
Ithn 0 thn 2u
XTHN thn thn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vthsource thsource 0 2.5
Ithp thp 0 2u
XTHP thp thp thsource thsource sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Integrate by the trapezoidal rule
* Gear integration removed a ringing of the logic's floating stack nodes that the trapezoidal rule
* shows (up to 4.3 V across a 1.8 V device before the stacks were reordered), but with gear the
* planted overlap fault stopped at ff_hot on its 1.5 A shoot-through (time step 2.5e-22 s), so
* the fault gave no figure. The trapezoidal rule gives both rows within 0.06 ns of gear.

.control
set num_threads=1

* Start the worst-case figures
set shortest = 1000
set longest = -1000
set missing = 0
set shoot_worst = 0
set vhi_error_worst = 0
set vhi_dip_worst = 0
set lx_over_vout_worst = -1000
set lx_over_well_worst = -1000
set idd_worst = 0
set pnp_worst = -1000
set passive_edges = 4
set passive_shoot_worst = 0
set gn_rise_worst = 0
set gn_fall_worst = 0
set gate_missing = 0

* Run each vout for three periods and measure the last two
* At 0.3 and 0.6 V, below MP's threshold (passive start-up), MP's channel cannot be turned on,
* so only MN's edges, the shoot-through current and vhi are judged there. The points from
* 1.2 V up give the non-overlap figures, and every one of them must show both edges.
foreach voutheld 0.3 0.6 1.2 1.6 1.8 2.0 2.55 3.6 4.8 5.15
  alterparam voutheld = $voutheld
  reset

  * Save the measured nodes and bound the run by points
  * delete also clears the save list, so the list is given again each time.
  delete all
  save v(gn) v(gp) v(vout) v(vdd) v(vhi) v(lx) v(xswitches.well) v(thn) v(thp) v(thsource)
  save i(vmeasure) i(vsupply) i(vdriver) i(lboost) @q.xswitches.xqlx.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ic]
  stop after 25000
  tran 0.05n 3u 0 0.2n

  * Check the run and find the thresholds
  let tend = time[length(time)-1]
  let vth_mn_v = v(thn)[0]
  let vth_mp_v = v(thsource)[0] - v(thp)[0]
  let mn_drive = v(gn) - vth_mn_v
  let mp_drive = v(vout) - v(gp) - vth_mp_v
  let window = time ge 1u
  let passive = $voutheld lt 1

  * Find every threshold crossing of both gates
  * A crossing is interpolated between two points, and 10 s stands for none.
  let points = length(time)
  let t0 = time[0,points-2]
  let t1 = time[1,points-1]
  let a0 = mp_drive[0,points-2]
  let a1 = mp_drive[1,points-1]
  let up = (a0 le 0) * (a1 gt 0)
  let down = (a0 gt 0) * (a1 le 0)
  let cross = t0 + (t1 - t0) * a0 / (a0 - a1 + (a0 eq a1))
  let mp_up = up * cross + (1 - up) * 10
  let mp_down = down * cross + (1 - down) * 10
  let a0 = mn_drive[0,points-2]
  let a1 = mn_drive[1,points-1]
  let up = (a0 le 0) * (a1 gt 0)
  let down = (a0 gt 0) * (a1 le 0)
  let cross = t0 + (t1 - t0) * a0 / (a0 - a1 + (a0 eq a1))
  let mn_up = up * cross + (1 - up) * 10
  let mn_down = down * cross + (1 - down) * 10

  * Measure both edges in each period
  let lx_vout = v(lx) - v(vout)
  let found = 0
  let mn_found = 0
  let period = 1
  while period < 3
    let start = period * 1u
    let finish = start + 1u
    let tmpoff = vecmin(mp_down + 10 * (mp_down lt start))
    let tmnon = vecmin(mn_up + 10 * (mn_up lt start))
    let tmnoff = vecmin(mn_down + 10 * (mn_down lt tmnon))
    let tmpon = vecmin(mp_up + 10 * (mp_up lt tmpoff))
    if tmnoff < finish
      let mn_found = mn_found + 2
      let mn_on_ns = (tmnoff - tmnon) * 1e9
      echo "vout $voutheld V, period $&period: MN on for $&mn_on_ns ns"
    end
    if tmpoff < finish & tmnoff < finish & tmpon < finish
      let rising = (tmnon - tmpoff) * 1e9
      let falling = (tmpon - tmnoff) * 1e9
      echo "vout $voutheld V, period $&period: MP off to MN on $&rising ns, MN off to MP on $&falling ns"
      let gap = (t1 gt tmnoff) * (t0 lt tmpon)
      let overshoot_v_ns = mean(gap * 0.5 * (lx_vout[0,points-2] + lx_vout[1,points-1]) * (t1 - t0)) * (points - 1) * 1e9
      echo "vout $voutheld V, period $&period: lx above vout by $&overshoot_v_ns V ns from MN off to MP on"
      if rising < $shortest
        set shortest = "$&rising"
      end
      if falling < $shortest
        set shortest = "$&falling"
      end
      if rising > $longest
        set longest = "$&rising"
      end
      if falling > $longest
        set longest = "$&falling"
      end
      let found = found + 1
    end
    let period = period + 1
  end

  * Measure MN's gate edges from 10 to 90% of vdd
  * The first rise after 1 us and the first fall after it are taken, and 10 s stands for none.
  let level = 0.1 * v(vdd)[0]
  let a0 = v(gn)[0,points-2] - level
  let a1 = v(gn)[1,points-1] - level
  let cross = t0 + (t1 - t0) * a0 / (a0 - a1 + (a0 eq a1))
  let up = (a0 le 0) * (a1 gt 0)
  let down = (a0 gt 0) * (a1 le 0)
  let up_low = up * cross + (1 - up) * 10
  let down_low = down * cross + (1 - down) * 10
  let level = 0.9 * v(vdd)[0]
  let a0 = v(gn)[0,points-2] - level
  let a1 = v(gn)[1,points-1] - level
  let cross = t0 + (t1 - t0) * a0 / (a0 - a1 + (a0 eq a1))
  let up = (a0 le 0) * (a1 gt 0)
  let down = (a0 gt 0) * (a1 le 0)
  let up_high = up * cross + (1 - up) * 10
  let down_high = down * cross + (1 - down) * 10
  let rise_start = vecmin(up_low + 10 * (up_low lt 1u))
  let rise_end = vecmin(up_high + 10 * (up_high lt rise_start))
  let fall_start = vecmin(down_high + 10 * (down_high lt rise_end))
  let fall_end = vecmin(down_low + 10 * (down_low lt fall_start))
  if fall_end < tend
    let gn_rise_ns = (rise_end - rise_start) * 1e9
    let gn_fall_ns = (fall_end - fall_start) * 1e9
    echo "vout $voutheld V: MN's gate rises in $&gn_rise_ns ns and falls in $&gn_fall_ns ns"
    if gn_rise_ns > $gn_rise_worst
      set gn_rise_worst = "$&gn_rise_ns"
    end
    if gn_fall_ns > $gn_fall_worst
      set gn_fall_worst = "$&gn_fall_ns"
    end
  else
    echo "vout $voutheld V: no whole MN gate pulse after 1 us"
    set gate_missing = 1
  end

  * Report the shoot-through current
  * Current from vout into lx is counted only while both gates are past their thresholds,
  * so that MP's drain displacement current at the lx edges is left out.
  let overlap = window * (mn_drive gt 0) * (mp_drive gt 0)
  let shoot_ma = vecmax(-i(vmeasure) * overlap) * 1e3 + 0
  echo "vout $voutheld V: shoot-through $&shoot_ma mA"

  * Compare vhi with max(vout, vdd)
  let vhigher = (v(vout) gt v(vdd)) * v(vout) + (v(vout) le v(vdd)) * v(vdd)
  let vhi_error = v(vhi) - vhigher
  meas tran vhi_error_avg avg vhi_error from=1u to=$&tend
  let vhi_error_mv = abs(vhi_error_avg) * 1e3
  let vhi_dip_mv = -vecmin(vhi_error * window + (1 - window)) * 1e3
  echo "vout $voutheld V: vhi off max(vout, vdd) by $&vhi_error_mv mV mean, $&vhi_dip_mv mV lowest"

  * Report lx against vout and MP's well
  let lx_over_vout_v = vecmax((v(lx) - v(vout)) * window)
  let lx_over_well_v = vecmax((v(lx) - v(xswitches.well)) * window)
  meas tran il_ma avg i(lboost) from=1u to=$&tend
  let il_ma = il_ma * 1e3
  let il_min_ma = vecmin(i(lboost) * window + (1 - window)) * 1e3
  let pnp_current = @q.xswitches.xqlx.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ic]
  meas tran pnp_charge integ pnp_current from=1u to=$&tend
  let pnp_pc = -pnp_charge * 1e12 / ((tend - 1u) / 1u)
  echo "vout $voutheld V: lx over vout $&lx_over_vout_v V, lx over the well $&lx_over_well_v V, mean IL $&il_ma mA, lowest IL $&il_min_ma mA"
  echo "vout $voutheld V: substrate charge from MP's PNP $&pnp_pc pC per period"

  * Report the supply currents
  meas tran vdd_avg avg i(vsupply) from=1u to=$&tend
  meas tran vdrv_avg avg i(vdriver) from=1u to=$&tend
  let idd_ua = -vdd_avg * 1e6
  let idrv_ua = -vdrv_avg * 1e6
  echo "vout $voutheld V: vdd $&idd_ua uA, vdrv $&idrv_ua uA"

  * Keep the worst figures
  if tend < 2.999u
    echo "vout $voutheld V: the run stopped at its point budget"
    set missing = 1
  end
  if vhi_error_mv > $vhi_error_worst
    set vhi_error_worst = "$&vhi_error_mv"
  end
  if vhi_dip_mv > $vhi_dip_worst
    set vhi_dip_worst = "$&vhi_dip_mv"
  end
  if lx_over_vout_v > $lx_over_vout_worst
    set lx_over_vout_worst = "$&lx_over_vout_v"
  end
  if lx_over_well_v > $lx_over_well_worst
    set lx_over_well_worst = "$&lx_over_well_v"
  end
  if pnp_pc > $pnp_worst
    set pnp_worst = "$&pnp_pc"
  end
  if idd_ua > $idd_worst
    set idd_worst = "$&idd_ua"
  end
  if passive
    if mn_found < $passive_edges
      set passive_edges = "$&mn_found"
    end
    if shoot_ma > $passive_shoot_worst
      set passive_shoot_worst = "$&shoot_ma"
    end
  else
    if found < 2
      echo "vout $voutheld V: edges found in $&found of 2 periods"
      set missing = 1
    end
    if shoot_ma > $shoot_worst
      set shoot_worst = "$&shoot_ma"
    end
  end
end

* Print the figures over every vout
echo "vth_mn_v = $&vth_mn_v"
echo "vth_mp_v = $&vth_mp_v"
echo "shoot_through_ma = $shoot_worst"
echo "vhi_error_mv = $vhi_error_worst"
echo "vhi_dip_mv = $vhi_dip_worst"
echo "lx_over_vout_v = $lx_over_vout_worst"
echo "lx_over_well_v = $lx_over_well_worst"
echo "pnp_charge_pc = $pnp_worst"
echo "idd_ua = $idd_worst"
echo "passive_mn_edges = $passive_edges"
echo "passive_shoot_through_ma = $passive_shoot_worst"
if $gate_missing = 0
  echo "gn_rise_ns = $gn_rise_worst"
  echo "gn_fall_ns = $gn_fall_worst"
else
  echo "note: a vout gave no whole MN gate pulse, so no gate edge figure is printed"
end
if $missing = 0
  echo "nonoverlap_min_ns = $shortest"
  echo "nonoverlap_max_ns = $longest"
else
  echo "note: a vout gave no edges or stopped short, so no non-overlap figure is printed"
end
.endc

.end
