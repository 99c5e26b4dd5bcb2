* Reverse-current comparator testbench

.include spice/bias.spice
.include spice/deadtime.spice
.include spice/reverse_comparator.spice
.include spice/level_shifter.spice
.include spice/supply_select.spice
.include spice/gate_driver.spice
.include spice/drive.spice
.include spice/switches.spice

* Operating point of one run
* MN charges L from vcharge for 400 ns, then vrect steps to vlow, so IL falls through MP at
* (vout - vlow) / L, as it does near the end of each half cycle of V2.
.param voutheld=3.6
.param slope=0.6e6
.param lboost=4.7u
.param vcharge=2.0
.param vlow={max(voutheld - slope * lboost, 0)}

* Passive-mode case
* With passive=1, pwm stays low, the inductor path is opened, vout is released onto a small CL
* from 0 V and lx is driven through 50 ohm by a rectified sine of vpassive every microsecond,
* as in a half period of V2. Its current falls through zero and would reverse at the end of
* each half period if MP stayed on.
.param passive=0
.param vpassive=3.5
.param pwmhigh={vdd * (1 - passive)}
.param rrect={0.05 + passive * 1e9}
.param rhold={0.05 + passive * 1meg}
.param rpassive={50 + (1 - passive) * 1e9}
.param cload={1u - passive * 0.9u}

* Supplies and bias
Vsupply supply 0 {vdd}
Rvdd supply vdd 1
Vdriver driversupply 0 {vdd}
Rvdrv driversupply vdrv 1
Ibias supply vbn 10u
Rbiasleak supply vbn 10meg
Xbias vbn vbp vdd 0 bias

* Two MN pulses
* The second shows that the next pwm edge clears the comparator's latch.
Vpwm pwmsrc 0 pwl(0 {pwmhigh} 410n {pwmhigh} 411n 0 1.5u 0 1.501u {pwmhigh} 1.9u {pwmhigh} 1.901u 0)
Rpwm pwmsrc pwm 100

* Boost stage
Vrect rectsrc 0 pwl(0 0 20n {vcharge} 410n {vcharge} 415n {vlow} 1.5u {vlow} 1.505u {vcharge} 1.9u {vcharge} 1.905u {vlow})
Rrect rectsrc rect {rrect}
Lboost rect lxl {lboost}
Rdcr lxl lx 0.1
Vmp mpout vout 0
Xswitches lx mpout gn gp 0 0 switches
Xdrive pwm vdd vdrv vout lx vhi gn gp vbn 0 0 drive

* Hold vout
Vhold holdsrc 0 {voutheld}
Rhold holdsrc vout {rhold}
Cload vout 0 {cload}

* Rectified sine into lx
Bpassive passivesrc 0 v={passive * vpassive * abs(sin(3.14159265 * time / 1u))}
Rpassive passivesrc lx {rpassive}

* Threshold replica of MP
Vthsource thsource 0 2.5
Ithp thp 0 2u
XTHP thp thp thsource thsource sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Integrate by gear
* The trapezoidal rule rang on the floating stack nodes of the logic, which read up to 4.3 V
* across a 1.8 V device, and that swing vanished under gear.
.option method=gear

.control
set num_threads=1

* Start the worst-case figures
set delay_worst = -1000
set comparator_worst = -1000
set reverse_worst = 0
set early_worst = -1000
set turn_offs_worst = 0
set missing = 0

* Run each vout at a slow and a fast slope of IL
* Below about 2.8 V the fast slope is limited to vout / L, because vrect can't go below 0. At
* 0.3 and 1.0 V MP's gate drive is counted from lx, its source while it conducts forward.
foreach voutheld 0.3 1.0 2.0 3.6 4.8
  foreach slope 0.3e6 1.0e6
    alterparam voutheld = $voutheld
    alterparam slope = $slope
    reset

    * Save the measured nodes and bound the run by points
    delete all
    save v(gp) v(vout) v(lx) v(rect) v(xdrive.allow) v(thp) v(thsource) i(lboost) v(vdd)
    stop after 40000
    tran 0.05n 2.6u 0 0.2n

    * Find MP's threshold and the crossings
    * Each measure is cleared first, because a failed one keeps its last value.
    let tend = time[length(time)-1]
    let vth_mp_v = v(thsource)[0] - v(thp)[0]
    let mp_source = (v(lx) gt v(vout)) * v(lx) + (v(lx) le v(vout)) * v(vout)
    let mp_drive = mp_source - v(gp) - vth_mp_v
    let half = v(vdd)[0] / 2
    let il = i(lboost)
    let t_mp_on = 0
    let t_zero = 0
    let t_mp_off = 0
    let t_allow = 0
    let t_rearm = 0
    meas tran rect_low find v(rect) at=1u
    meas tran vout_low find v(vout) at=1u
    let slope_apus = (vout_low - rect_low) / 4.7u * 1e-6
    meas tran t_mp_on when mp_drive=0 rise=1
    meas tran t_zero when il=0 fall=1 td=450n
    meas tran t_mp_off when mp_drive=0 fall=1 td=450n
    meas tran t_allow when v(xdrive.allow)=$&half fall=1 td=450n
    meas tran t_rearm when mp_drive=0 rise=1 td=1.9u

    * Judge the turn-off against the zero crossing
    let delay_ns = (t_mp_off - t_zero) * 1e9
    let comparator_ns = (t_allow - t_zero) * 1e9
    let phase = (time gt t_mp_on) * (time lt 1.5u)
    let conducting = phase * (mp_drive gt 0)
    let reverse_ma = -vecmin(il * conducting) * 1e3

    * Count MP's turn-offs in the phase
    * More than one means that the forward level re-armed MP after an early turn-off.
    let points = length(time)
    let on_before = conducting[0,points-2]
    let on_after = conducting[1,points-1]
    let turn_offs = mean(on_before * (1 - on_after)) * (points - 1)
    meas tran il_off find il at=$&t_mp_off
    let il_off_ma = il_off * 1e3
    echo "vout $voutheld V, slope $&slope_apus A/us: MP off $&delay_ns ns after IL = 0, allow falls after $&comparator_ns ns"
    echo "vout $voutheld V, slope $&slope_apus A/us: IL $&il_off_ma mA at MP off, peak reverse current through MP $&reverse_ma mA, $&turn_offs turn-offs"

    * Keep the worst figures
    if tend < 2.599u
      echo "vout $voutheld V: the run stopped at its point budget"
      set missing = 1
    end
    if t_rearm < 1.9u
      echo "vout $voutheld V: MP did not turn on after the second MN pulse"
      set missing = 1
    end
    if delay_ns > $delay_worst
      set delay_worst = "$&delay_ns"
    end
    * Below MP's threshold of vout MP can't conduct in reverse, and the comparator holds allow
    * until the next pwm edge, so allow's fall counts only above it.
    if ($voutheld > vth_mp_v) and (comparator_ns > $comparator_worst)
      set comparator_worst = "$&comparator_ns"
    end
    if reverse_ma > $reverse_worst
      set reverse_worst = "$&reverse_ma"
    end
    if il_off_ma > $early_worst
      set early_worst = "$&il_off_ma"
    end
    if turn_offs > $turn_offs_worst
      set turn_offs_worst = "$&turn_offs"
    end
  end
end

* Run a pulse that leaves almost no forward current
* 10 mV on L for 400 ns leaves under 1 mA, and with vrect at 1.0 V lx rings to about 2 V, below
* the held 2.5 V, so MP must stay off until the second pulse.
alterparam voutheld = 2.5
alterparam slope = 0.32e6
alterparam vcharge = 0.01
reset
delete all
save v(gp) v(vout) v(lx) v(thp) v(thsource) i(lboost)
stop after 40000
tran 0.05n 1.5u 0 0.2n
let vth_mp_v = v(thsource)[0] - v(thp)[0]
let mp_source = (v(lx) gt v(vout)) * v(lx) + (v(lx) le v(vout)) * v(vout)
let window = (time gt 411n)
let empty_mp_on = vecmax((mp_source - v(gp) - vth_mp_v gt 0) * window)
let empty_il_ma = vecmax(i(lboost) * window) * 1e3
let empty_lx_v = vecmax(v(lx) * window)
echo "empty pulse: IL at most $&empty_il_ma mA after MN off, lx up to $&empty_lx_v V, MP on $&empty_mp_on"
set empty_on = "$&empty_mp_on"

* Run passive mode from vout = 0
* Eight half sines charge 0.1 uF from 0 V. MP's current is taken at its vout pin, and the
* source's current through Rpassive.
alterparam vcharge = 2.0
alterparam voutheld = 0
alterparam passive = 1
reset
delete all
save v(gp) v(vout) v(lx) v(xswitches.well) v(thp) v(thsource) i(vmp) v(passivesrc)
stop after 80000
tran 0.05n 8u 0 0.5n
let ptend = time[length(time)-1]
let vth_mp_v = v(thsource)[0] - v(thp)[0]
let mp_source = (v(lx) gt v(vout)) * v(lx) + (v(lx) le v(vout)) * v(vout)
let mp_on = mp_source - v(gp) - vth_mp_v gt 0
let passive_vout_v = v(vout)[length(time)-1]
* Count reverse current only while lx is below vout, because MP's gate charge also flows at its
* vout pin while gp falls at each turn-on. The reverse time is summed over the whole run.
let mp_reverse = mp_on * (v(lx) lt v(vout)) * (i(vmp) lt -1m)
let passive_reverse_ma = -vecmin(i(vmp) * mp_on * (v(lx) lt v(vout))) * 1e3
let ppoints = length(time)
let passive_reverse_ns = mean(mp_reverse[1,ppoints-1] * (time[1,ppoints-1] - time[0,ppoints-2])) * (ppoints - 1) * 1e9
let passive_lx_over_well_v = vecmax(v(lx) - v(xswitches.well))
let passive_current = (v(passivesrc) - v(lx)) / 50
meas tran passive_charge integ i(vmp) from=0 to=$&ptend
meas tran passive_source integ passive_current from=0 to=$&ptend
let passive_share_pct = passive_charge / passive_source * 100
let passive_source_min_ma = vecmin(passive_current) * 1e3
let passive_turn_ons = mean((1 - mp_on[0,ppoints-2]) * mp_on[1,ppoints-1]) * (ppoints - 1)
echo "passive: vout $&passive_vout_v V after 8 half periods, $&passive_share_pct % of the charge through MP, $&passive_turn_ons MP turn-ons"
echo "passive: lowest current from the source $&passive_source_min_ma mA, peak reverse current through MP $&passive_reverse_ma mA for $&passive_reverse_ns ns in all"
if ptend < 7.999u
  echo "passive: the run stopped at its point budget"
  set missing = 1
end

* Print the figures over every vout and slope
if $missing = 0
  echo "reverse_delay_ns = $delay_worst"
  echo "comparator_delay_ns = $comparator_worst"
  echo "reverse_peak_ma = $reverse_worst"
  echo "il_at_turn_off_max_ma = $early_worst"
  echo "mp_turn_offs_max = $turn_offs_worst"
  echo "empty_pulse_mp_on = $empty_on"
  echo "passive_vout_v = $&passive_vout_v"
  echo "passive_share_pct = $&passive_share_pct"
  echo "passive_reverse_ma = $&passive_reverse_ma"
  echo "passive_reverse_ns = $&passive_reverse_ns"
  echo "passive_turn_ons = $&passive_turn_ons"
  echo "passive_lx_over_well_v = $&passive_lx_over_well_v"
else
  echo "note: a run stopped short or MP did not turn on again, so no figure is printed"
end
.endc

.end
