Design review
=============

The plan was reviewed by reading and hand calculation against the specification, the locked limits
and the PDK's device models, before any circuit was simulated. Each finding below is a failing case
that was worked through step by step. A second set of cases (rows 12 and 13) came from a later
reading of the plan, rows 14 to 19 from a review of the first whole-circuit cut, run at every
corner, rows 20 to 24 from a reading of the plan for the model, the sequencer and the start-up, by
hand calculation, rows 25 to 39 from a review of the first complete revision, with its CI run,
whole-circuit waveforms at each corner and the event runs, and row 40 from runs that compared the
documents with the circuit. The status column says what the runs show
now; every figure there names the bench and corner that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Each synchronizer senses one terminal against vss. With 20 to 50 mA still flowing at a
       V2 crossing, the bridge channels are off near the crossing, the return current flows
       through a body diode, the low terminal sits at -0.55 to -0.72 V and the edge comes
       12 to 21 degrees late. A bench without inductor current would not show it.
     - blocker
     - L is chosen for near-zero current at the crossings at D = 0.40, RL = 50 ohm. The
       bridge's low-side gates are threshold-compensated. The sync bench is the whole circuit
       and takes the largest absolute difference between edge and crossing, so an early edge
       counts too.
     - sync bench (lag_deg, low-terminal voltage and crossing current printed)
     - Met at every corner: 1.49, 1.79 and 2.13 deg at tt, ss_cold and ff_hot (sync, core
       extracted, CI run of this revision).
   * - 2
     - The ramp was discharged only at the ps edge, so every set found it at 0.71 to 0.90 V,
       above vd and above E1. The latch then never sets, or gives 20 ns pulses.
     - blocker
     - The latch reset discharges CC and holds it at zero. The one-shot only sets the latch,
       with the comparator blanked for the one-shot width.
     - ramp block bench
     - Fixed. On-time error 1.4 ns at tt. At ss_cold and ff_hot the slope moves by 16%,
       which the benches' vd trim absorbs (row 4).
   * - 3
     - The bridge was budgeted at 0.5 ohm a device with VGS = VPEAK, but the cross-coupled
       gates see abs(V2(t)). The conduction-weighted resistance comes out at 1.25 to 2 ohm,
       so PCE at ss_cold and M(0.6) at tt fall to their limits.
     - blocker
     - Budget the conduction-weighted resistance of the pair (0.8 ohm at ss_cold,
       VPEAK = 2.0 V), widen the devices and threshold-compensate the gates.
     - bridge block bench, d32_rl50 at ss_cold, d60_rl150 at tt
     - Bridge bench: 0.558, 0.599 and 0.565 ohm at tt, ss_cold and ff_hot, with no body-diode
       conduction. PCE at D = 0.32 is 94.7, 93.9 and 94.5% at tt, ss_cold and ff_hot (d32_rl50,
       CI run). M(0.6) is open (row 13).
   * - 4
     - The ramp slope is ibias/CC and the MIM moves CC by 12%, so a fixed vd gives D from 0.38
       to 0.49 over the corners, and a weak stage could pass the M row at a larger D.
     - major
     - Each whole-circuit bench trims vd until MN's duty at its threshold is the row's D
       within 0.005, and prints duty and vd. The comparator delay budget is 30 ns.
     - d32_rl50, d40_rl50, d60_rl150
     - Built. A bench that misses the duty window prints no row figure.
   * - 5
     - The link is a Thevenin source, not a current source, so setting VTX by rule misses
       VPEAK by up to 50%. VOUT settles with 30 to 77 us time constants.
     - major
     - Each bench sets the transmitter amplitude from the VPEAK ratio expected at its duty and
       load, refuses figures unless VPEAK is within 1% of the corner's value, and prints figures
       only once mean VOUT changes by at most the smaller of 0.25% and 1% x (e^(T/tau) - 1)
       between the last two ten-period windows (row 22).
     - d32_rl50, d40_rl50, d60_rl150
     - Built. VPEAK within 0.5% in every d40_rl50 and d32_rl50 run of the CI run.
   * - 6
     - MP's drain in its n-well is the emitter of a vertical PNP. With MP held off, about 95%
       of its body-diode current goes into the substrate, which BSIM returns to the body.
     - blocker
     - MP's n-well is switched to max(lx, vout) and the PNP is carried as an estimated
       parasitic.
     - switches block bench
     - Built. lx rises 0.31 to 0.41 V above the well at MP turn-off (switches bench), and 0.62
       to 0.74 V with vout at 1.2 V or below (deadtime bench), above the 0.3 V target. Open.
   * - 7
     - MP's shifter and driver ran from vout, which is below every threshold in passive mode
       at ss_cold.
     - major
     - The MP pre-driver and shifter run from max(vout, vdd) through a g5v0d10v5 selector.
       The output stage pulls up to vout, so MP's gate is still driven at vout = 0.
     - deadtime bench
     - Built. The deadtime bench holds vout at 0.3, 0.6 and 1.2 V among its points (row 14).
   * - 8
     - Nothing bounds D, so vd = 0.56 V at VPEAK = 3.0 V and RL = 150 ohm drives VOUT to 5.6 V.
     - major
     - An output over-voltage comparator blanks MN above 4.8 V, and vd is specified from 0 to
       0.48 V.
     - stress run
     - The ovp comparator (spice/ovp.spice) is built and its bench (benches/ovp.sp) trips at
       4.816, 4.813 and 4.825 V and releases at 4.601, 4.592 and 4.615 V at tt, ss_cold and
       ff_hot. It is not in the top level: wired in, d32_rl50 at tt stalled at 68.8 us. The
       stress run at D = 0.60, VPEAK = 3.0 V reads vout up to 5.23 V at ff_hot (pending).
   * - 9
     - Passive mode and a reset at full output drive V2 to 4.4 to 5.1 V.
     - major
     - A shunt clamp on each AC terminal above about 4.5 V, and the synchronizer input through
       a g5v0d10v5 series NMOS with its gate at vdd.
     - reset and start-up runs at ff_hot
     - Series device and clamp built, the clamp in the top level with its shunt to pgnd. Its
       block bench (clamp) reads 1 mA at 4.43 to 4.52 V, at most 2.0 uA at 3.8 V, and V2 at
       most 4.73 V on the unloaded link at VPEAK = 3.0 V. Without it, V2 rose to 6.13 V after
       the reset at full output; with it the same run at tt and VPEAK = 3.0 V peaks at 4.85 V.
   * - 10
     - After a link loss MP stayed on, vout fed back through L and the bridge, and lx went to
       -0.7 V when MP opened.
     - major
     - A missing-edge timer in the ramp ends conduction within two half periods, and a
       reverse-current comparator turns MP off at zero current.
     - link-loss run at ff_hot; reverse bench
     - MP's reverse-current comparator is built (reverse bench): it turns MP off 26 to 42 ns
       after IL crosses zero, against 20 ns (pending). The link-loss run at ff_hot (make events)
       shows that the synchronizers keep firing on V2 down to 0.07 V, 29.5 us after the loss,
       so a timer reset by each edge would not act. With the forward decision of this revision
       MP no longer turns on into reverse current (IL no lower than -9.6 mA), and MN stops 0.5 us
       after the last edge, but lx still falls to -0.505 V after an MN pulse, against -0.3 V
       (pending, missing_edge_timer).
   * - 11
     - 14 mV per synchronizer gives 19.8 mV for the pair, so 30 samples of a design on budget
       fail the 20 mV sigma about 43% of the time.
     - minor
     - At most 11.7 mV per synchronizer, with the matched devices sized for it.
     - trip bench, 30 samples
     - Met at tt: sigma of trip_diff_mv 2.95 mV (trip, schematic).
   * - 12
     - The bridge PMOS devices form the same substrate PNP as MP. Near the end of each half
       cycle abs(V2) falls below the PMOS threshold while current still flows, so the current
       would cross the p+/n-well junction, mostly into the substrate, and a netlist without
       the PNP would still pass.
     - major
     - Each bridge PMOS carries a scaled pnp_05v5 as an estimated parasitic, and the
       high-side gates are threshold-compensated too.
     - bridge block bench (isub_ma, body_ns)
     - Modelled. The high side is threshold-compensated. The bridge bench reads a mean substrate
       current of 0.025, 0.003 and 8.0 uA at tt, ss_cold and ff_hot (schematic).
   * - 13
     - With C2 in series, L2's leakage inductance sits in series with L, so each MN turn-off
       step appears on V2. V2 is then no sine and M(0.6) falls short of 1.4.
     - major
     - C2 is placed across the receiver coil, a parallel resonator that holds V2 sinusoidal.
       VTX and the Thevenin source were recomputed, and the benches set VPEAK by their
       amplitude loop.
     - d60_rl150 at tt; the ideal-switch comparison in the design notes
     - Fixed on the board model. d60_rl150 at tt now runs through its 100 us but prints no
       figure, because vout still drifts by 2.1% (pending, attempts in the design notes).
   * - 14
     - The supply selector's cross-coupled PMOS are both off while vout is within a threshold of
       vdd, and vhi sits 0.4 to 0.75 V low. The MP pre-driver stops, so at ss_cold (VOUT about
       2.0 V) MP stays on and MN never switches. The deadtime bench, run only at vout = 2.55 V,
       hid it.
     - blocker
     - A comparator with 40 mV of hysteresis selects the higher of vout and vdd for vhi, and
       below vdd gp is pulled up from vdrv.
     - deadtime bench with vout held at 0.3, 0.6, 1.2, 1.6, 1.8, 2.0, 2.55, 3.6 and 4.8 V at
       every corner; d40_rl50 at ss_cold
     - Fixed. See the README's table for the figures and the run that made them.
   * - 15
     - The bridge's low-side reference vcn reads 0.13 V at ff_hot, because a 2 uA replica sits
       deep in weak inversion and the refresh switches share the gates' charge into it. The low
       terminal falls to -0.30 V at every crossing and the synchronizer edges come 11 deg late.
     - blocker
     - A replica at 1/140 of the low side's width, copied by a follower that sources and sinks
       hundreds of uA, and a 4000 um freewheel device.
     - bridge bench (vcn_mv, vlow_cross_min_mv) at every corner; sync at ff_hot
     - Fixed on the bridge bench: vcn 0.64, 0.76 and 0.51 V and the low terminal at -110,
       -83 and -149 mV around the crossings at tt, ss_cold and ff_hot.
   * - 16
     - Each whole-circuit bench steps the transmitter to full amplitude, which rings V2 to 7.8 V
       at ff_hot; the operating point needs fallbacks and the loops spend the run catching up.
     - major
     - The transmitter ramps over 4 us, vout is held on a ramp and trimmed to its own operating
       point before it runs free, and the duty loop starts behind two 1 us poles. The
       transmitter amplitude is set from the VPEAK ratio expected at the bench's duty and load.
     - every whole-circuit bench prints v2_max_v and refuses figures off its trims
     - Fixed. v2_max_v is 2.54, 2.07 and 3.13 V in d40_rl50 at tt, ss_cold and ff_hot (CI run).
   * - 17
     - Runs that stall in rejected or tiny time steps reach signoff's 30 minute time-out, and
       the point budget counts accepted points only.
     - major
     - Remove the causes (the transmitter's step, vout held ahead of V2, the selector's dead
       zone) and run the transient in 2 us sections, each bounded by 10000 time points, with
       signoff's minutes key as a last bound.
     - tests/cases/measure_point_budget.sp; the CI log
     - Fixed for the row benches. In the last CI run no row bench reached a time-out or its
       section bound, and CI took 24.2 minutes on 8 cores and 138 CPU-minutes. The start-up
       bench still stops at its section bound in passive mode at tt and ss_cold (pending), and
       the row benches at tt sit close to stalls at 6.8 us and 68.8 us, where small changes to
       the circuit have stopped them (design notes). Each 100 us run takes about 8 minutes when
       eight share eight cores, above the plan's 5, so the minutes keys are 15 and 20.
   * - 18
     - Nothing carries IL between MN's turn-off and MP's turn-on, because MP's body diode is
       switched away with its well, so lx rises about 1.5 V above vout.
     - minor
     - Keep the interval short and bound lx in the stress run.
     - deadtime bench (lx_over_vout_v at each vout); stress run
     - Open. The deadtime bench reads lx 1.44 to 1.58 V above vout for vout of 2 V and up, and
       2.2 to 2.6 V at 0.3 and 0.6 V. The stress run (make stress, doc/stress-results.md) reads
       lx 1.5 to 1.6 V above vout at D = 0.40, within every g5v0d10v5 rating, and MN's
       gate-drain at 6.41 V against 5.5 V at D = 0.60, ff_hot (pending).
   * - 19
     - The sync bench printed lag_deg whatever MN did, and at ss_cold, where MN never switched,
       it passed sync_lag.
     - major
     - The sync bench refuses lag_deg unless MN's duty is D within 0.005 and VPEAK is within 1%,
       both taken over the last ten PWM periods.
     - tests/cases/lag_duty_off.sp and lag_vpeak_off.sp; sync at every corner
     - Fixed.
   * - 20
     - A start-up bench from VOUT = 0 needs 64 us of passive mode and about 72 us of PWM to
       reach M = 0.90 at tt (about 142 us), more than a whole-circuit run may take in CI.
     - major
     - The CI start-up bench starts VOUT at its passive-mode value and has its own point bound
       and minutes key. The start from VOUT = 0 is a run outside CI. The sequencer enters the
       circuit through d_cosim, and the logic fault is aimed at logic_bench.
     - startup at every corner; make events (start-up from VOUT = 0)
     - Built. The start-up bench prints passive_periods = 32 and m = 1.009 at ff_hot (CI run).
       At tt and ss_cold it stops in passive mode at a V2 crossing before the first MN pulse (pending,
       startup_sequence and event_runs_stall). The start from VOUT = 0 (make events) stops at
       67.9 us at tt and 71.8 us at ss_cold.
   * - 21
     - With MP conducting both ways in passive mode, CL pumps the resonator whenever VOUT is
       above the rectified mean of V2: after a reset at full output V2 heads for 6.8 V.
     - major
     - MP conducts only while lx is above vout, by the reverse-current comparator, in every mode.
     - reset_d40 and reset_full (make events, doc/protection-results.md)
     - Built. After a reset from D = 0.40 at tt V2 peaks at 4.47 V 1.3 us after the reset and
       settles near 3.4 V, with at most -15.9 mA of IL, so V2 does not run away. The run at full
       output stops at a V2 crossing at 7.8 us, before its reset (pending, event_runs_stall).
       A variant that held MP on below vdd let vout charge from 0 in passive mode but drove
       -218 mA back into the link after a link loss, and was withdrawn (design notes).
   * - 22
     - The 0.25% drift rule leaves up to seven times the drift unsettled at RL = 150 ohm, so a
       d60_rl150 run started 2% high could pass m_ratio falsely.
     - major
     - The drift between the last two windows must be at most the smaller of 0.25% and
       1% x (e^(T/tau) - 1), 0.14% at 150 ohm.
     - tests/cases/measure_slow_tail.sp; d60_rl150
     - Built. The measure test refuses the slow tail. d60_rl150 still prints no figure (pending).
   * - 23
     - Four errors of one sign (lx's overshoot, the bridge weighted for loss, the duty and VPEAK
       tolerances of the compared run) use up the model's 3% at ss_cold.
     - major
     - The compared run's measured D, VPEAK and RL are the model's inputs. The bridge bench also
       prints the mean drop over mean current under a boost-shaped sink, and the model carries
       the non-overlap interval with lx's overshoot.
     - model at every corner
     - Met. vout_error_pct is 1.54, 2.71 and 1.14% at tt, ss_cold and ff_hot (model bench,
       schematic blocks, core extracted). The model reads low at every corner, mostly from the
       bridge's drop (pending, model_bridge_drop).
   * - 24
     - A circuit fault in a block that the model reads moves the model and the transistors
       together, so model_agreement cannot catch it.
     - major
     - The planted fault tests/faults/deadtime_slow_mn_report.patch draws the MN-off delay
       capacitor at 10 x 10 um instead of 5 x 5 um, which the deadtime bench catches.
     - the fault entry in signoff/retimedrectifier.toml
     - On a patched copy the deadtime bench read nonoverlap_max 23.40, 28.26 and 20.85 ns at tt,
       ss_cold and ff_hot, against 9.18, 12.51 and 7.73 ns clean, and the model at tt moved
       from M = 0.9946 to 0.9840.
   * - 25
     - The whole circuit runs only where its deck was tuned: the D = 0.40 deck moved to D = 0.50, RL
       = 100 ohm at tt read VPEAK 7.5% low and vout still drifting, three of four model-check
       points stalled or did not settle, and d60_rl150 printed no figure.
     - blocker
     - Each whole-circuit bench computes its start values from the operating point (the model with
       the link's impedance) and trims VPEAK within its run.
     - model-check points and a sweep of at least six (D, RL) points at tt
     - Open. The decks still carry transmitter ratios found by runs, lowered by about 2% for the
       switched freewheel and the forward decision. An integrator on the transmitter inside
       the hold window wound up while the link's envelope was still building (design notes,
       Grounds and top level).
   * - 26
     - vrect, the high side's n-well, falls 0.25 to 0.49 V below vss at every V2 crossing that
       carries current, the substrate junctions conduct and every run that stopped early
       stopped there.
     - blocker
     - A freewheel device from vrect to pgnd, switched fully on by a pgnd-referenced comparator
       while vrect is below pgnd; the bridge bench sinks 60 mA through the crossing and every
       whole-circuit run prints vrect_min_v.
     - bridge bench at every corner; vrect_min_v in every whole-circuit, start-up and event run
     - Built. The bridge bench holds vrect and both terminals above -0.125, -0.130 and -0.151 V at
       60 mA (tt, ss_cold, ff_hot). d40_rl50, d32_rl50, sync and startup run to their ends at
       every corner. From the first microseconds on the lowest junction voltage is -0.11 to
       -0.20 V, but at ss_cold the bench start dips to -0.43 V while V2 is still small
       (pending, bench_start_substrate).
   * - 27
     - Passive mode does not charge CL from zero, because the reverse-current comparator takes its
       bias from vout and needs about 1.2 V.
     - major
     - The comparator's decisions work from vout = 0 and MP conducts only forward current.
     - reverse bench, passive case from vout = 0; the start-up from vout = 0 (make events)
     - Built. In the reverse bench's passive case vout rises from 0 to 1.78, 1.72 and 1.82 V in
       eight half periods (tt, ss_cold, ff_hot). In the whole circuit's start-up from vout = 0
       (make events) passive mode brings vout to 2.07, 1.64 and 2.56 V in 64 us, with IL no lower
       than -4.9 mA. The inrush then flows through a high-side junction while the bridge's
       compensation settles (pending, startup_body_diode).
   * - 28
     - MP turns on after every MN pulse whatever the current, so IL reverses to -11.5 to -13.9 mA
       before the next synchronizer edge turns MP off, and after a link loss MP turns on into
       reverse current.
     - major
     - MP turns on only where lx rises about 0.5 V above vout after MN, and the comparator opens it
       near IL's zero.
     - reverse bench at every corner; il_min_ma in every whole-circuit and event run
     - Built. MP opens 17.8, 9.1 and 3.9 ns after IL's zero at worst, with 4.3, 6.6 and 3.3 mA of
       reverse current, and an MN pulse with almost no forward current leaves MP off (reverse
       bench). The most negative IL of the row benches is -7.4 to -9.1 mA, taken over the
       whole run including the bench start.
   * - 29
     - One ground for power and control: vss bounces -0.12 to +0.13 V at the switch edges, and the
       1.8 V devices see 2.10 to 2.27 V.
     - major
     - A pgnd pin for MN, the bridge's low side and the freewheel, with its own bond wire; control
       and substrate on vss.
     - stress run at every corner
     - Built: pgnd, vss, vdd and vdrv each reach the die through their own 1 nH bond wire. The 1.8 V
       ratings are not met yet (pending, stress_1v8_supply_bounce and
       reverse_comparator_stress).
   * - 30
     - The stress table held the g5v0d10v5 gate-drain voltage to 5.5 V, where the kit's valid model
       ranges allow an off device's gate-drain voltage up to VDS.
     - minor
     - Rate g5v0d10v5 pairs by the valid model ranges (SKY130 device details, 5.0V/10.5V NMOS and
       PMOS FET: VGS 0 to 5.5 V, VDS 0 to 11.0 V).
     - scripts/stress.py and tests/test_stress.py; make stress
     - Built. The stress table cites the ranges and also checks vdrv - pgnd, vdd - pgnd and the
       higher of vout and lx against 5.5 V.
   * - 31
     - The over-voltage comparator was built but not in the top level, so vout reached 5.23 V at D =
       0.60, VPEAK = 3.0 V, ff_hot.
     - major
     - Wire ovp between pwm_en and the ramp's enable.
     - stress run; d32_rl50 and d40_rl50 at every corner with ovp in
     - Built and wired. d40_rl50 and d32_rl50 run to their ends at every corner with it in place.
   * - 32
     - The start-up stall was put on a NAND3's stack node, but the same stop had 20 to 50 mA in L at
       a V2 crossing with vrect below vss.
     - minor
     - Fix the crossing path first and rerun the start-up before touching the ramp.
     - startup at every corner
     - Closed by case 26. With the ramp unchanged the start-up bench runs its 140 us at every
       corner.
   * - 33
     - Each 100 us whole-circuit run takes 7 to 8 minutes when eight share the machine, and CI's 143
       CPU-minutes are close to the 150 budget.
     - minor
     - At most 5 CPU-minutes a whole-circuit run and CI within its budget.
     - .ci/run time
     - Open. The CI run of commit d6173c4 took 48.9 minutes and 293 CPU-minutes on 8 cores. On a
       slower machine the runs ran past their time-outs; with KLU and longer minutes keys the CI run
       of 190bead took 92.7 minutes and 595 CPU-minutes on 8 cores, the start-up runs of 140 us
       ending last.
   * - 34
     - While the transmitter ramps up, a synchronizer fires more than once in a half period at
       ss_cold, so the sequencer could reach 32 too early.
     - major
     - One ps edge per half period at every V2 amplitude from the smallest trip up.
     - startup at every corner; syncblock with a growing input
     - Met. The synchronizer alone gives one edge in each period of an input growing from zero
       at every corner (syncblock, growing_bad_periods = 0). In the start-up bench ps_n had fired
       51 ns early at ss_cold, because the low-side gates rested 0.2 V below vcn and both
       terminals floated 0.1 V above vss; with the gates held at vcn through 1 Mohm every corner
       counts 32 passive periods with no bad half period (startup).
   * - 35
     - With MP open at zero current the stage runs discontinuous at D = 0.60, RL = 150 ohm, and an
       ovp tripping at 4.8 V would blank the M(0.6) row's own point.
     - blocker
     - Trip near 5.15 V with the release above the row's VOUT plus ripple; vout rated against 5.5 V
       with lx's overshoot counted.
     - ovp bench; d60_rl150 at tt; stress run at D = 0.60, VPEAK = 3.0 V
     - Built: trip 5.152 to 5.165 V, release 5.056 to 5.081 V (ovp bench). m_ratio stays open
       (pending).
   * - 36
     - Start values from the model cannot place VPEAK within 1%, because the rectifier's fundamental
       current lags by 13 to 15 deg.
     - major
     - Start from the link's complex impedance and the model, trim the transmitter only inside the
       hold window and freeze it at release.
     - every whole-circuit bench at its own point
     - Open. A trim from the start of the hold window wound up on the link's building envelope and
       was withdrawn (design notes).
   * - 37
     - pgnd takes the bounce that vss had, so MN's 1.8 V driver and any 1.8 V device driven from vss
       logic with its source on pgnd sees 2.10 to 2.27 V.
     - major
     - Decouple vdrv to pgnd on chip, make the devices that straddle the grounds g5v0d10v5, give
       every supply pad its own bond wire.
     - stress run at every corner
     - Built: 220 pF from vdrv to pgnd with a 3 ohm, 650 pF damping leg, about 870 pF from vdd
       to vss, and the freewheel's comparator and drive and every stage of MN's driver in
       g5v0d10v5, so no 1.8 V device sits between vdrv and pgnd. In the stress run at D = 0.40,
       ff_hot, vdd - vss still reaches 1.99 V at MP's edges, and vdd - pgnd and vdrv - pgnd
       2.08 and 2.07 V from pgnd's bond wire (pending, stress_1v8_supply_bounce).
   * - 38
     - Driving the low-side pair on across the crossing carries no crossing current and shorts C2's
       current.
     - major
     - The crossing current goes through the switched freewheel device from vrect to pgnd.
     - bridge bench sinking 60 mA through the crossing
     - Built (case 26). One freewheel turn-on a crossing at every corner, with 14 to 21 mA flowing
       back for a few ns as it turns off (pending, freewheel_turn_off).
   * - 39
     - Gating MP's turn-on on lx above vout with a 30 ns decision stretches the non-overlap to about
       40 ns, and lx climbs 1.3 to 2.6 V above vout with the PNP carrying 47 to 67 mA.
     - major
     - A level decision at lx about 0.5 V above vout in parallel with the MN-off report, with the
       well switch driven from the same decision.
     - deadtime bench (non-overlap rows and lx above the well over its vout points)
     - Partly met. The non-overlap stays 6.99 to 9.34, 9.30 to 13.24 and 6.02 to 7.76 ns (tt,
       ss_cold, ff_hot), and MP's substrate charge falls to 0.19 to 1.68 pC a period, but lx
       still rises 0.56 to 0.59 V above the well at vout of 1.2 V and below (pending,
       mp_well_overshoot).
   * - 40
     - The duty law, vout's range, the reverse decision and the power-up order were stated beyond
       the conditions that hold them.
     - minor
     - State each with its conditions.
     - none (documents)
     - Stated. The mismatch case stays open (pending, reverse_trip_mismatch).
