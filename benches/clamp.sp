Shunt clamp block bench, unloaded link at VPEAK = 3.0 V and a DC sweep of one terminal
.include spice/bias.spice
.include spice/bridge.spice
.include spice/clamp.spice
.include benches/board/board.spice

* Raise VPEAK to 3.0 V at every corner
* The top of the operating range drives the most current into a clamped terminal. The value
* has its own name because signoff sets the corner's vpeak after the deck, and the last
* definition of a parameter holds.
.param vpeak_top=3.0 amplitude_ratio=1.25 tx_ramp=4u

* Give every node a DC path and raise gmin, as the whole-circuit testbench does
.options gmin=1e-10 rshunt=1e9

* Supplies, each through its source resistance
Vsupply supply 0 {vdd}
Rvdd supply vdd_board 0.5
Cvdd vdd_board 0 100n
Xbond_vdd vdd vdd_board bond
Vdriver driver_supply 0 {vdd}
Rvdrv driver_supply vdrv_board 0.5
Cvdrv vdrv_board 0 100n
Xbond_vdrv vdrv vdrv_board bond
Vreference reference 0 0.8
Rvref reference vref 1k
Cvref vref 0 1n
Ibias supply ibias 10u
Rbias_leak supply ibias 10meg
Xbias ibias vbp vdd vss bias
Xbond_pgnd pgnd 0 bond
Xbond_vss vss 0 bond

* Link, bridge with no load, and clamp
* After a reset MN and MP are off, so vrect carries no load. The transmitter ramps up over
* tx_ramp as in the whole-circuit testbench, and the resonators ring above their steady peak.
Btransmitter tx 0 v={vpeak_top/amplitude_ratio}*min(1, time/{tx_ramp})*sin(2*pi*500k*time)
Xlink tx ac_p ac_n link
Xbridge ac_p ac_n vrect vdd vdrv ibias pgnd vss bridge
Vclamp_p ac_p clamp_p 0
Vclamp_n ac_n clamp_n 0
Xclamp clamp_p clamp_n vdd vref ibias pgnd vss clamp

* Lone clamp for the DC sweep
* ac_p is swept through 1 ohm while ac_n is held at 0 V, as the bridge holds the low terminal.
* Its own vdd sense reads the clamp's supply current.
Vsweep sweep 0 0
Rsweep sweep dc_p 1
Rhold dc_n 0 1
Vsense_dc_vdd vdd dc_vdd 0
Xdc dc_p dc_n dc_vdd vref ibias pgnd vss clamp

.save v(ac_p) v(ac_n) i(vclamp_p) i(vclamp_n) v(dc_p) i(vsweep) i(vsense_dc_vdd)

.control
set num_threads=1

* Run the link from the transmitter's ramp
echo "clamp: unloaded link at VPEAK = 3.0 V, 40 us"
stop after 60000
tran 1n 40u 0 2n
let run_end = time[length(time)-1]
set peak_current = 0
if run_end < 40u - 1n
  echo "note: the transient stopped at $&run_end s after 60000 points, no link figures"
else
  let v2_max_v = vecmax(abs(v(ac_p) - v(ac_n)))
  let peak_p = vecmax(i(vclamp_p))
  let peak_n = vecmax(i(vclamp_n))
  let peak_a = (peak_p gt peak_n) * peak_p + (peak_p le peak_n) * peak_n
  let clamp_peak_ma = peak_a * 1e3
  set peak_current = "$&peak_a"
  echo "v2_max_v = $&v2_max_v"
  echo "clamp_peak_ma = $&clamp_peak_ma"
end

* Sweep ac_p of the lone clamp
* The sweep makes a new plot, so the peak current is carried over in peak_current.
echo "clamp: DC sweep of ac_p from 0 to 6 V"
dc vsweep 0 6 2m
let terminal_current = -i(vsweep)
let supply_current = i(vsense_dc_vdd)

* Read the leakage and the supply current below the clamp level
* A failed measure keeps its old value, so each starts from -1 and a negative result prints a
* note instead.
let leak_38 = -1
meas dc leak_38 find terminal_current when v(dc_p)=3.8
let leak_31 = -1
meas dc leak_31 find terminal_current when v(dc_p)=3.1
let supply_31 = -1
meas dc supply_31 find supply_current when v(dc_p)=3.1
if leak_38 ge 0
  let clamp_leak_3v8_ua = leak_38 * 1e6
  echo "clamp_leak_3v8_ua = $&clamp_leak_3v8_ua"
else
  echo "note: no current read at 3.8 V"
end
if leak_31 ge 0
  let clamp_leak_3v1_ua = leak_31 * 1e6
  echo "clamp_leak_3v1_ua = $&clamp_leak_3v1_ua"
else
  echo "note: no current read at 3.1 V"
end
if supply_31 ge 0
  let clamp_iq_ua = supply_31 * 1e6
  echo "clamp_iq_ua = $&clamp_iq_ua"
else
  echo "note: no supply current read at 3.1 V"
end

* Read the terminal voltage at 1 mA and at the link's peak current
let clamp_onset_v = -1
meas dc clamp_onset_v find v(dc_p) when terminal_current=1m
if clamp_onset_v gt 0
  echo "clamp_onset_v = $&clamp_onset_v"
else
  echo "note: ac_p never carried 1 mA in the sweep"
end
let clamp_v_at_max = -1
if $peak_current gt 0
  meas dc clamp_v_at_max find v(dc_p) when terminal_current=$peak_current
end
if clamp_v_at_max gt 0
  echo "clamp_v_at_max = $&clamp_v_at_max"
else
  echo "note: no link peak, or the sweep never reached it, so no clamp_v_at_max"
end
.endc
.end
