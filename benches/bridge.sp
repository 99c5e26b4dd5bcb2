* Bridge rectifier testbench

.include spice/bias.spice
.include spice/bridge.spice
.include benches/board/board.spice

* Supplies and bias
* The bridge has its own supply source so that its current is measured alone. vdrv comes
* through 0.5 ohm and a bond wire, with the top level's 220 pF to pgnd on chip, and pgnd and vss
* each reach the bench ground through their own bond wire. Each bridge below has its own copy.
Vsupply vddsrc 0 {vdd}
Rsupply vddsrc vdd 1
Vdriver drvsrc 0 {vdd}
Rdriver drvsrc vdrv_board 0.5
Cdriver vdrv_board 0 100n
Xbond_vdrv vdrv vdrv_board bond
XCVDRV vdrv pgnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=120
Xbond_pgnd pgnd 0 bond
Xbond_vss vss 0 bond
Vbiassupply biassrc 0 {vdd}
Rbiassupply biassrc vddbias 1
Ibias vddbias vbn 10u
Rbias vddbias vbn 10meg
Xbias vbn vbp vddbias vss bias

* Resonator voltage, floating so that the bridge sets the common mode
Vres srcp srcn sin(0 {vpeak} 500k)
Rresp srcp ac_p 0.25
Rresn srcn ac_n 0.25
Rleak srcn 0 100meg

* CCM load that follows |V2|, 150 mA at the peak plus 10 mA
Vsense rect vrect 0
Cdecouple vrect 0 1n
Bload vrect 0 i = 10m + 150m * abs(v(srcp, srcn)) / {vpeak}

Xbridge ac_p ac_n rect vdd vdrv vbn pgnd vss bridge

* Second bridge under the boost's current
* The sink is the lossless inductor current of the boost stage at D = 0.40 with the board's
* 4.7 uH, restarted from zero at every crossing as MP's reverse-current comparator leaves it:
* it rises while MN is on and falls once MP connects vout = 2 VPEAK / (pi (1 - D)).
.param boost_duty=0.40 boost_l=4.7u boost_pi=3.141592654
.param boost_w={2 * boost_pi * 500k * boost_l}
.param boost_a={vpeak / boost_w} boost_b={2 * vpeak / (boost_pi * (1 - boost_duty)) / boost_w}
.param boost_theta={boost_pi * boost_duty}
Vsupply_boost vddsrc_boost 0 {vdd}
Rsupply_boost vddsrc_boost vdd_boost 1
Vdriver_boost drvsrc_boost 0 {vdd}
Rdriver_boost drvsrc_boost vdrv_board_boost 0.5
Cdriver_boost vdrv_board_boost 0 100n
Xbond_vdrv_boost vdrv_boost vdrv_board_boost bond
XCVDRV_boost vdrv_boost pgnd_boost sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=120
Xbond_pgnd_boost pgnd_boost 0 bond
Xbond_vss_boost vss_boost 0 bond
Ibias_boost vddbias vbn_boost 10u
Rbias_boost vddbias vbn_boost 10meg
Xbias_boost vbn_boost vbp_boost vddbias vss_boost bias
Vres_boost srcp_boost srcn_boost sin(0 {vpeak} 500k)
Rresp_boost srcp_boost ac_p_boost 0.25
Rresn_boost srcn_boost ac_n_boost 0.25
Rleak_boost srcn_boost 0 100meg
Vsense_boost rect_boost vrect_boost 0
Cdecouple_boost vrect_boost 0 1n
Btheta theta 0 v={boost_pi} * (1e6 * time - floor(1e6 * time))
Bload_boost vrect_boost 0 i = max(0, {boost_a} * (1 - cos(v(theta))) - {boost_b} * max(0, v(theta) - {boost_theta}))
Xbridge_boost ac_p_boost ac_n_boost rect_boost vdd_boost vdrv_boost vbn_boost pgnd_boost vss_boost bridge

* Third bridge under a continuous crossing current
* A constant 60 mA, the largest crossing current of any mode, is drawn from vrect through its
* bond wire with no capacitor on the pad, as the board's inductor holds IL through a crossing.
* The sink ramps up over the first microsecond so that the gates start from the operating
* point as in the other cases.
Vsupply_cross vddsrc_cross 0 {vdd}
Rsupply_cross vddsrc_cross vdd_cross 1
Vdriver_cross drvsrc_cross 0 {vdd}
Rdriver_cross drvsrc_cross vdrv_board_cross 0.5
Cdriver_cross vdrv_board_cross 0 100n
Xbond_vdrv_cross vdrv_cross vdrv_board_cross bond
XCVDRV_cross vdrv_cross pgnd_cross sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=120
Xbond_pgnd_cross pgnd_cross 0 bond
Xbond_vss_cross vss_cross 0 bond
Ibias_cross vddbias vbn_cross 10u
Rbias_cross vddbias vbn_cross 10meg
Xbias_cross vbn_cross vbp_cross vddbias vss_cross bias
Vres_cross srcp_cross srcn_cross sin(0 {vpeak} 500k)
Rresp_cross srcp_cross ac_p_cross 0.25
Rresn_cross srcn_cross ac_n_cross 0.25
Rleak_cross srcn_cross 0 100meg
Xbond_rect_cross vrect_cross rect_board_cross bond
Vsense_cross rect_board_cross sink_cross 0
Isink_cross sink_cross 0 pwl(0 0 1u 60m)
Xbridge_cross ac_p_cross ac_n_cross vrect_cross vdd_cross vdrv_cross vbn_cross pgnd_cross vss_cross bridge

.save v(ac_p) v(ac_n) v(vrect) v(pgnd) i(vsense) i(vsupply) i(vdriver) v(xbridge.vcn) v(xbridge.fw_gate)
+ @q.xbridge.xqp.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ic] @q.xbridge.xqn.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ic]
+ @q.xbridge.xqp.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] @q.xbridge.xqn.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie]
+ @m.xbridge.xmnp.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xbridge.xmnn.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xbridge.xmpp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xbridge.xmpn.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xbridge.xmf.msky130_fd_pr__nfet_g5v0d10v5[id]
+ v(ac_p_boost) v(ac_n_boost) v(vrect_boost) i(vsense_boost)
+ v(ac_p_cross) v(ac_n_cross) v(vrect_cross) v(pgnd_cross) v(vss_cross) v(vdrv_cross) i(vsense_cross)
+ v(xbridge_cross.fw_gate) v(xbridge_cross.fw_sense) v(xbridge_cross.fw_ref) v(xbridge_cross.vcn)
+ @m.xbridge_cross.xmf.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @q.xbridge_cross.xqp.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ic] @q.xbridge_cross.xqn.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ic]
+ @d.xbridge_cross.xdwp.dsky130_fd_pr__model__parasitic__diode_pd2nw[id]
+ @d.xbridge_cross.xdwn.dsky130_fd_pr__model__parasitic__diode_pd2nw[id]

.control
set num_threads=1

* Run eight cycles from power-up
* The last two cycles give the settled figures. The gates start from the operating point,
* as in a whole-circuit run, so the earlier cycles show how fast the bridge settles.
echo "bridge: transient, 8 cycles"
tran 1n 16u

* Measure the lowest terminal of the crossing case
* Take it from the simulator's own time points over the last two cycles, before the waveforms
* are put on the 1 ns grid, so that a dip shorter than a grid step is not lost.
let measure_start = 12u
let late = time ge measure_start
let vrect_cross_rel = v(vrect_cross) - v(vss_cross)
let ac_p_cross_rel = v(ac_p_cross) - v(vss_cross)
let ac_n_cross_rel = v(ac_n_cross) - v(vss_cross)
let vrect_min_v = vecmin(vrect_cross_rel + 10 * (1 - late))
let ac_p_min_v = vecmin(ac_p_cross_rel + 10 * (1 - late))
let ac_n_min_v = vecmin(ac_n_cross_rel + 10 * (1 - late))
echo "bridge: lowest against vss with 60 mA through the crossing, vrect $&vrect_min_v V, ac_p $&ac_p_min_v V, ac_n $&ac_n_min_v V"
if ac_p_min_v lt vrect_min_v
  let vrect_min_v = ac_p_min_v
end
if ac_n_min_v lt vrect_min_v
  let vrect_min_v = ac_n_min_v
end
echo "vrect_min_v = $&vrect_min_v"
linearize

* Name the waveforms
let vp = v(ac_p)
let vn = v(ac_n)
let v2abs = abs(vp - vn)
let iout = i(vsense)
let vlow = vp * (vp lt vn) + vn * (vn le vp)
let inp = abs(@m.xbridge.xmnp.msky130_fd_pr__nfet_g5v0d10v5[id])
let inn = abs(@m.xbridge.xmnn.msky130_fd_pr__nfet_g5v0d10v5[id])
let ipp = abs(@m.xbridge.xmpp.msky130_fd_pr__pfet_g5v0d10v5[id])
let ipn = abs(@m.xbridge.xmpn.msky130_fd_pr__pfet_g5v0d10v5[id])
let ifw = abs(@m.xbridge.xmf.msky130_fd_pr__nfet_g5v0d10v5[id])
let ifw_cross = abs(@m.xbridge_cross.xmf.msky130_fd_pr__nfet_g5v0d10v5[id])
let icp = @q.xbridge.xqp.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ic]
let icn = @q.xbridge.xqn.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ic]
let iep = abs(@q.xbridge.xqp.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie])
let ien = abs(@q.xbridge.xqn.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie])

* Weighted resistance of each cycle
let points = 2000
let cycles = floor(length(time) / points)
let rcycle = vector(cycles)
let k = 0
while k < cycles
  let first = k * points
  let last = first + points - 1
  let rk = mean(((v2abs - v(vrect)) * iout)[first,last]) / mean((iout * iout)[first,last])
  let rcycle[k] = rk
  echo "bridge: cycle $&k, weighted resistance $&rk ohm"
  let k = k + 1
end

* Measure over the last two cycles
let first = (cycles - 2) * points
let last = cycles * points - 1
let r_weighted_ohm = mean(((v2abs - v(vrect)) * iout)[first,last]) / mean((iout * iout)[first,last])
echo "r_weighted_ohm = $&r_weighted_ohm"

* Count the cycles until the resistance stays within 5% of its settled value
let settle_cycles = cycles
let k = cycles - 1
while k ge 0
  let rk = rcycle[k]
  if abs(rk - r_weighted_ohm) gt 0.05 * r_weighted_ohm
    break
  end
  let settle_cycles = k
  let k = k - 1
end
echo "settle_cycles = $&settle_cycles"

* Measure junction conduction
* A low terminal below -0.3 V or 1 mA into either PNP emitter counts as junction conduction.
let body = (vlow lt -0.3) or (iep gt 1m) or (ien gt 1m)
let body_ns = mean(body[first,last]) * 1000
let vlow_min_v = vecmin(vlow[first,last])
echo "body_ns = $&body_ns"
echo "vlow_min_v = $&vlow_min_v"

* Measure the low-side reference
let vcn = v(xbridge.vcn)
let vcn_mv = mean(vcn[first,last]) * 1000
let vcn_min_mv = vecmin(vcn[first,last]) * 1000
echo "vcn_mv = $&vcn_mv"
echo "vcn_min_mv = $&vcn_min_mv"

* Measure the low terminal at each crossing of the last two cycles
* Take the lowest value within 100 ns (100 points) of each zero crossing of V2, which falls on a
* half period of the source. The low terminal is lowest about 40 ns after the crossing.
let vlow_cross_min_mv = 1e6
let k = 0
while k < 4
  let centre = first + k * points / 2
  let lo = centre - 100
  let hi = centre + 100
  let vwindow_mv = vecmin(vlow[lo,hi]) * 1000
  if vwindow_mv < vlow_cross_min_mv
    let vlow_cross_min_mv = vwindow_mv
  end
  let k = k + 1
end
echo "vlow_cross_min_mv = $&vlow_cross_min_mv"

* Measure substrate current
* Take the mean so that the displacement current of the well junction cancels.
let isub_ma = mean((icp + icn)[first,last]) * 1e3
echo "isub_ma = $&isub_ma"

* Measure current through the devices that should be off
let offcurrent = inp * (vp gt vn) + inn * (vn gt vp) + ipp * (vp lt vn) + ipn * (vn lt vp) + ifw * (v(vrect) gt v(pgnd))
let off_leak_ma = mean(offcurrent[first,last]) * 1e3
echo "off_leak_ma = $&off_leak_ma"

* Measure the bridge current from vdd
let ivdd_ua = -mean(i(vsupply)[first,last]) * 1e6
echo "ivdd_ua = $&ivdd_ua"

* Measure the mean drop under the boost's current
let boost_drop = abs(v(ac_p_boost) - v(ac_n_boost)) - v(vrect_boost)
let boost_current = i(vsense_boost)
let boost_current_ma = mean(boost_current[first,last]) * 1e3
let r_mean_ohm = mean(boost_drop[first,last]) / mean(boost_current[first,last])
echo "boost_current_ma = $&boost_current_ma"
let r_boost_loss_ohm = mean((boost_drop * boost_current)[first,last]) / mean((boost_current * boost_current)[first,last])
echo "r_mean_ohm = $&r_mean_ohm"
echo "r_boost_loss_ohm = $&r_boost_loss_ohm"

* Measure the driver supply current
* It carries the freewheel comparator and the freewheel gate charge.
let idrv_ua = -mean(i(vdriver)[first,last]) * 1e6
echo "idrv_ua = $&idrv_ua"

* Measure substrate current under the crossing current
* Count the current out of both PNP collectors and through both well diodes, positive into
* the substrate. The peak includes the displacement current of those junctions while vrect
* swings, and the mean cancels it.
let isub_cross = -@q.xbridge_cross.xqp.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ic] - @q.xbridge_cross.xqn.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ic] + @d.xbridge_cross.xdwp.dsky130_fd_pr__model__parasitic__diode_pd2nw[id] + @d.xbridge_cross.xdwn.dsky130_fd_pr__model__parasitic__diode_pd2nw[id]
let sub_cross_mean_ma = mean(isub_cross[first,last]) * 1e3
let sub_cross_peak_ma = vecmax(isub_cross[first,last]) * 1e3
echo "sub_cross_mean_ma = $&sub_cross_mean_ma"
echo "sub_cross_peak_ma = $&sub_cross_peak_ma"

* Measure reverse conduction of the freewheel device
* The kit reports the channel current without its direction, so the current counts as
* reverse while vrect is above pgnd. The charge is per crossing, four crossings in two cycles.
let reverse_cross = ifw_cross * (v(vrect_cross) gt v(pgnd_cross))
let fw_reverse_peak_ma = vecmax(reverse_cross[first,last]) * 1e3
let fw_reverse_pc = mean(reverse_cross[first,last]) * (last - first + 1) * 1n / 4 * 1e12
echo "fw_reverse_peak_ma = $&fw_reverse_peak_ma"
echo "fw_reverse_pc = $&fw_reverse_pc"

* Measure how long the freewheel is on at each crossing
let gate_on = (v(xbridge_cross.fw_gate) - v(pgnd_cross)) gt 0.8
let fw_on_ns = mean(gate_on[first,last]) * (last - first + 1) / 4
echo "fw_on_ns = $&fw_on_ns"

* Count the freewheel turn-ons
* One a crossing is due. More mean that the comparator chatters, which the light crossing
* current of the first case provokes most.
let turn_on = gate_on[first + 1,last] gt gate_on[first,last - 1]
let fw_turn_ons_cross = mean(turn_on) * (last - first) / 4
let gate_on_light = (v(xbridge.fw_gate) - v(pgnd)) gt 0.8
let turn_on_light = gate_on_light[first + 1,last] gt gate_on_light[first,last - 1]
let fw_turn_ons = mean(turn_on_light) * (last - first) / 4
echo "fw_turn_ons = $&fw_turn_ons"
echo "fw_turn_ons_cross = $&fw_turn_ons_cross"

* Measure the driver supply against pgnd
let drive_rel = v(vdrv_cross) - v(pgnd_cross)
let vdrv_pgnd_max_v = vecmax(drive_rel[first,last])
echo "vdrv_pgnd_max_v = $&vdrv_pgnd_max_v"
.endc

.end
