# Design notes

Each entry is a failure met while the design was built, with its cause and its fix. Figures
name the bench and corner that showed them. Schematic runs unless said otherwise.

## Board and testbench

**Series C2 distorted V2.** With C2 in series with the receiver coil, the coil's leakage
inductance, L2(1 - k^2) = 3.4 uH, sits in series with the boost inductor. Each MN turn-off step
then appears on V2. An ideal-switch model of the link and boost stage (ngspice, ideal diodes for
the bridge, not part of the project's benches) gave at D = 0.40, RL = 50 ohm a PF of 0.98 with
C2 in series against 0.99 with C2 across the coil, and at D = 0.60, RL = 150 ohm a PF of 0.68
to 0.82 with C2 in series, with V2 peaks of 2.8 V on a 1.4 to 1.9 V fundamental. Fix: C2 is
placed across the coil as a parallel resonator. The same model then needs about 1.6 V of
transmitter amplitude for VPEAK = 2.5 V at D = 0.40, which sets the start value of the
amplitude loop (vpeak / 1.56).

**Bond wires rang at hundreds of MHz.** The 1 nH bond wires with the pad capacitance rang with
almost no damping, and the whole-circuit run took about 9 s per simulated microsecond with a
third of its time points rejected. Fix: 2 ohm across each bond wire stands for its loss at
those frequencies. The run went to about 2 s per microsecond.

**Stray PWM pulses from the time step.** With ngspice's default truncation tolerance
(trtol = 7), the simulator stepped over the PWM latch's reset in one 6.5 ns step and landed on
the set state again. MN pulses then ran on to the next ramp crossing (11 to 516 ns wide where
410 ns was due, d40_rl50 at tt). With trtol = 1 every pulse was 408 to 415 ns. Fix: the
whole-circuit testbench sets trtol = 1. A drive of the discharge switch through two inverters
was added as well, so that a partial flip of the latch cannot discharge the ramp.

**Amplitude loop rang.** An integral-only loop on the transmitter amplitude, fed from a single
4 us pole, rang with a period of about 50 us, and VOUT still moved by 0.7% between the last two
windows after 80 us (d40_rl50 at tt). Fix: a proportional path next to the integral one, after
two 2 us poles that take out the ripple at 1 MHz. The loops start at 25 us, once the link has
built up, and each bench starts the transmitter near its final amplitude (vpeak/1.58 at
D = 0.40, vpeak/1.69 at D = 0.32).

**Stray PWM count.** The measure counted a pulse already on at the start of the final window as
a new one and reported 21 PWM cycles where 20 were run (d40_rl50 at tt). Fix: only rising edges
between two points inside the window count, and the test case
tests/cases/measure_pulse_at_window_start.sp holds that.

**Choice of L.** The boost inductor is 4.7 uH with 0.1 ohm DCR. The ideal-switch model gave a
current at the V2 crossings of 1.6 to 2 mA at D = 0.40, RL = 50 ohm with 4.7 uH, 15 to 18 mA
with 6.8 uH and 23 to 33 mA with 10 uH. The sync bench at tt then read -1.9 to +0.5 mA at the
crossings with the transistor circuit.

## Phase synchronizers and comparator

**S1 as a PMOS was too weak.** With its gate on ps and its n-well at vdd, it barely conducted
at VC of about 0.5 V, VC lagged M1's drain by 60 to 100 mV and the delay was 26 ns. Fix: an
NMOS S1 driven from the inverted internal node, which brought the delay to 17 ns (syncblock,
tt).

**Comparator input pair in triode.** At L = 0.5 the PMOS pair needed 1.1 V of source-gate
voltage at ss_cold, so the tail left saturation with inputs at 0.45 V and the delay was 45 to
73 ns. Fix: L = 0.15, a 20 uA tail and an 18 fF Miller capacitor, for 18 to 22 ns.

**M2 gate-drain stress.** M2 saw 2.03 V at ff_hot with a -0.8 V input. Fix: a g5v0d10v5
cascode, which brings it to 1.98 V.

**Too much hysteresis.** Switching 2 uA of M3 gave 26 mV of hysteresis and left the falling
trip only 7 mV above vss. Fix: 1 uA is switched.

## Ramp, deadtime and drivers

**Narrow current source.** One 1 um wide source gave 2.4 uA instead of 1.67 uA and did not
track the bias unit over corners. Fix: six unit devices in series, with CC at 1.86 pF.

**Forward-biased well junction in the MP driver.** vhi sits a diode drop below vout while
vout - vdd is under a PMOS threshold, which forward-biased the source-to-well junction of the
vout-sourced PMOS devices. Fix: their n-wells are on vout.

**Unequal non-overlap.** The MN-off to MP-on edge gave 3.7 ns at ff_hot. Fix: that delay's
MIM went from 3 x 3 to 5 x 5 um.

**MP gate charge on vhi.** MP has about 80 pF of gate, which would have needed several hundred
pF of decoupling on vhi. Fix: the MP output stage pulls up to vout, so its charge comes from
CL, and only the pre-driver runs from vhi.

**Stray set after a pulse.** In the whole circuit, the terminal held at vss by the bridge
bounced past its synchronizer's trip when MN turned off, and the extra edge set the latch again
(d40_rl50 at tt). Fix: the set is blanked for 100 ns after each reset, which no true crossing
can fall into because E1 ends every pulse by 0.7 TL. A first attempt that took an edge only
while the other synchronizer reported its terminal low delayed the true edges by up to 100 ns,
because ps of the falling terminal drops only below its 15 to 20 mV falling trip, so it was
dropped.

**Second set from a terminal that dipped.** Near a crossing the terminal that is rising can dip
back below its falling trip for a few tens of ns and recover, so its ps falls and rises again and
the one-shot fires a second set, which the 100 ns blanking only covers right after a reset
(d40_rl50 at tt, 67.3 us, an extra 400 ns pulse). Fix: each one-shot re-arms through a 0.6 uA
source, so its ps must stay low for about 200 ns before the next edge fires.

**Latch flipped in one simulator step.** With trtol = 1 the PWM latch was still seen to change
state within one 1 to 20 ns step with both of its inputs steady (d40_rl50 at tt, at 67.3 us and
75.85 us), which started or ended a pulse at random. The charge that a latch node swings, a few
fF times 1.8 V, was below ngspice's charge tolerance of 10 fC, so the step control never looked
at it. Setting chgtol to 1e-16 C made the run more than ten times slower. Fix: a 50 fF MIM on
each latch node, which also hardens the latch against ground bounce.

## Power path

**Floating MP well.** The cross-coupled well switch is off while lx and vout are within a
threshold, which is all of MP's conduction, and the well floated 0.5 V away from lx. Fix: a
third PMOS ties the well to lx while gp is low.

**Overstated well capacitance.** The PNP's collector junction, scaled by m, counted the well
sidewall many times over, and lx rose 0.53 V above the well. Fix: the diode covers only the
area that the PNP does not, and the vout-side PNP is left out.

**Bridge high-side reference lost at the crossing.** The refresh switch stayed on until the
crossing, where vrect collapses, so the stored shift was lost. Fix: the reference hangs from the
coupling terminal itself.

**First bridge missed its budget at ss_cold.** The first bridge (12 mm NMOS and 24 mm PMOS
cross-coupled, with separate threshold-compensated helper devices) read 1.00 ohm at tt and
2.56 ohm at ss_cold against 0.8 ohm (bridge bench), with junction conduction for 735 ns of each
half cycle at ss_cold. Its high-side gates started about 0.8 V too high, and the 5 uA reference
sink was their only way down, so they took tens of cycles to settle. Fix: the compensated devices
are now the main devices (28 mm NMOS at L = 0.8, 64 mm PMOS), with a fast pull-down loop on the
high-side gates that senses the replica through a res_high_po drop.

**Nothing carried the current at the crossing.** At V2 = 0 neither pair can carry 10 mA without
an equal off-state leakage, so the terminals fell to about -0.4 V and vrect below vss. Fix: a
freewheel NMOS from vss to vrect with its gate at the low-side reference, and L = 0.8 on the low
side, which leaks about three times less with its gate near threshold.

**Cascoded freewheel stalled the simulator.** With the freewheel device under a cascode (gate at
vdd), the whole-circuit transient collapsed to steps below 1e-18 s at a V2 crossing and never
recovered, more than ten times slower than with the first bridge. Fix: one freewheel device whose
gate takes the reference through a 2 Mohm, 20 pF filter, which keeps vrect's swing off the
reference. The whole circuit then ran 20 us in 36 s at tt, as fast as with the first bridge.

**Bridge at ff_hot in the whole circuit.** At ff_hot the whole-circuit transient still stalls,
with V(ac_n) at 4.4 V against a 3.0 V target, the low-side reference pulled to about 0.08 V and
vss bounced to -0.15 V. The low-side reference is held up only by its 2 uA mirror. It stays open,
and the testbenches set delmin = 1e-14 s so that such a run stops at once.

## Open at the corners

**No PWM at ss_cold.** In d40_rl50 at ss_cold, MN's duty reads 0 and VOUT falls to 1.1 V, so
the PWM never starts in the whole circuit, although the ramp, comparator and deadtime block
benches work at ss_cold. The cause is not found yet.

**d32_rl50 does not settle.** At tt VOUT still moves by 0.8 to 1.4% between the last two
windows at 80 us, in either direction from one run to the next, so the PCE row prints no figure.
The transmitter amplitude needed at D = 0.32 is 8% below the one at D = 0.40, and the amplitude
loop takes most of the run to get there. Doubling the loop's integral gain made the d40_rl50 run
at tt exceed its point budget, so it was set back.

**Whole-circuit runs that do not finish.** At ff_hot (d40_rl50) and in d60_rl150 at tt the
transient had not finished after signoff's 30 minute time-out in the CI run, although each run
is bounded at 120000 accepted time points. The bound counts accepted points only, and a stalled
run spends its time in rejected ones.

**Operating point.** signoff notes that the operating points of d40_rl50, d32_rl50 and sync
converge only through ngspice's transient fallback, so a node may start unsettled. The latch and
one-shots have defined states once pwm_en is low, but the cause is not found yet.
