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

**Transmitter step rang the link.** Each whole-circuit bench started the transmitter at full
amplitude, which rang the two coupled resonators: V2 reached 7.8 V at 1.4 us at ff_hot and 3.45 V
at tt, and in d60_rl150 the first MN pulse after pwm_en met a ringing V2 and a 250 mA inductor
current. Fix: the transmitter ramps up over 4 us.

**Held vout ran ahead of V2.** With the transmitter ramped and vout held at its final value from
t = 0, V2 was still building up while vout sat at M(D) VPEAK, so IL reversed through MP, CL pumped
the link and V2 rose to 4.6 V (d60_rl150 at tt). A hold that followed the filtered envelope of V2
instead lagged so far that vout crossed vdd slowly and the run stalled in the old selector's dead
zone. Fix: vout is held on a ramp that is no faster than V2's envelope (6 us, and 10 us at
RL = 150 ohm), and V2 now peaks 3 to 5% above VPEAK at start-up.

**Duty loop wound up on the first pulses.** Over the first 4 us, while V2 is small, MN's duty reads
about 0.2, and a duty loop that ran from pwm_en wound vd up to 0.39 V, where 0.31 V was due at tt.
Fix: the loop starts at 6 us, behind two 1 us poles instead of one 5 us pole, and reaches its trim
by about 12 us.

**Amplitude loop chased the build-up.** The resonators and vout take tens of microseconds to
settle, so an amplitude loop that ran from 10 to 16 us saw VPEAK 3 to 4% low, wound the transmitter
up, and VPEAK then overshot by 2 to 3% and drifted back over the rest of the run at every corner
(d40_rl50). A proportional path kicked the transmitter by 0.2 V when it was switched on, because
its filtered input still lagged. Fix: the start amplitude alone (VPEAK/1.585 at D = 0.40) was
within 0.5% at tt, ss_cold and ff_hot, so the integral-only loop starts once vout runs free and
only trims.

**vout settled with RL CL.** Released at its start value, vout settled with RL CL (50 us, and 150
us at RL = 150 ohm) and still drifted by about 1% between the last two windows when mstart was
1 to 3% off. Fix: from 10 to 30 us an integrator moves the held value until the hold source
carries no mean current, so vout is released at its own operating point.

**Duty taken over a partial PWM period.** The sync bench took duty over its last 9.2 us, which is
no whole number of PWM periods, and read 0.411 where the d40_rl50 run of the same circuit read
0.401. Fix: duty and VPEAK are taken over the last 10 us.

**Section bound read the wrong stop.** The section loop first told a point-bound stop from a
time stop by comparing the stop time with the section end, and ngspice's `stop when time > t`
can stop at a point that is not past t, so a clean run was reported as stalled (the measure test
measure_known). Fix: a section counts as stalled when it used its whole point allowance or made no
progress.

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

**Dead zone of the supply selector.** The cross-coupled selector had both devices off while vout
was within a PMOS threshold of vdd, and vhi then sat 0.4 to 0.75 V below max(vout, vdd). The
g5v0d10v5 pre-driver stopped, so at ss_cold (VOUT about 2.0 V) gp stayed low, MP stayed on and MN
never switched, and at tt the longest non-overlap was 45.4 ns with vout at 1.6 V. The deadtime
bench ran only at vout = 2.55 V and hid it. Fix: a small comparator with 40 mV of hysteresis
picks the higher supply and switches one of two 200 um PMOS onto vhi, so exactly one is on at
every vout. The deadtime bench now holds vout in turn from 0.3 to 4.8 V.

**Slow MP turn-off near MP's threshold.** gp was pulled up from vout alone, which barely conducted
at vout = 1.2 V at ss_cold, and the MP-off to MN-on gap was 32 ns. Fix: below vdd, gp is pulled
up from vdrv, enabled by the selector.

**gp coupled down at MN turn-on.** When lx fell, MP's gate-drain capacitance pulled gp down by 0.8
to 1.0 V, to MP's threshold, and up to 105 mA flowed while both switches were on (ff_hot, vout
0.6 to 1.8 V). Fix: gp's off level is vdrv below vdd, and the vout pull-up is 2000 um.

**Both pull-ups on at vout near vdd.** Without hysteresis the selector's comparator rested in its
linear range at tt, and 15 uA flowed from vout back into vdrv. Fix: the 40 mV of hysteresis.

**MN on while gp sat below MP's threshold.** At vout below MP's threshold the sense copy of MP never
conducts, so MN turned on at once and lx coupled gp down to -0.28 V (ff_hot, 0.6 V). Fix: MP counts
as off only once gp is also above an NMOS threshold, and a long NMOS leak keeps the sense node
from floating at low vout.

**Disabled pull-up lifted above vhi.** gp's edges lifted the gate of the disabled 2000 um pull-up
to 5.585 V with vout at 4.8 V, which forward-biased its drain into the well. Fix: its 2 um enable
device was widened to 24 um, for a peak of 5.23 V.

## MP drive and reverse-current comparator

MP is now started by a level decision and stopped by a zero-current decision, both in
spice/reverse_comparator.spice. After each MN pulse the comparator's allow latch is set only
once lx has risen about 0.5 V above vout (forward), and it is cleared when MP conducts with lx
below vout (stop) or when pwm rises. An arm latch, set by pwm and cleared by stop, lets forward
start MP only once after each MN pulse. In passive mode, where the idle timer reports no MN pulse
for about 2 us, the latch is set again once lx has stayed above the forward level for about 25 ns
since the last stop. While vout is below MP's threshold the replica carries no current and the
zero-current decision is held off, because MP, with its gate at vss, can't conduct in reverse
there. The deadtime block is unchanged: its MP request still waits for pwm low, the MN-off report
and allow.

**MP started after every MN pulse.** The allow latch was reset by pwm, so MP turned on after every
MN pulse and IL reversed through it before the next synchronizer edge. Fix: allow is set by the
forward decision alone. With 0.01 V on L for 400 ns (under 3.3 mA at MN's turn-off) lx rings to
2.2 V against the held 2.5 V and MP stays off at the three corners (reverse bench, empty pulse).

**Forward decision too slow to share the non-overlap.** The former forward path had a 30 ns filter
cap and could not gate MP's turn-on without stretching the MN-off to MP-on interval. Fix: forward
is a mirror of the sense current at a tenth against the replica's current, with no filter, two
gates ahead of allow. The deadtime bench reads the same intervals as before (6.77 to 9.43 ns at
tt), so allow is up before the MN-off report at every vout.

**Comparator decision 26 to 42 ns late.** The sense and replica currents were 10 uA into
g5v0d10v5 diodes at L = 2, and the zero-current node needed some 20 ns to swing on the slow ramp
of MP's drop. Fix: 20 uA a branch into 1.8 V diodes and mirrors at L = 0.5, which the sense
current (1 to 2 mA with lx 1.5 V above vout) holds below about 1.4 V. The first cut with a 2 uA
floor and XSO 6% narrower tripped 13 mV early and turned MP off at 114 to 161 mA. The trip moves
by about 3 mV for 3% of XSO's width, and at 3% wider MP chattered and turned off up to 48 ns late.
XSO is now 1% wider than XRR with a 0.5 uA floor (results below).

**Undefined decisions at low vout.** Below about 1.2 V of vout the reference sink runs out of
headroom, the gate rests near vss and the replica current collapses. Fix: a 0.5 uA floor on the
level branch and on decide, so that forward needs some sense current and decide rests low where
the replica is off. From vout = 0 the sense device still compares lx with the gate near vss, and
MP, with its gate at vss and its source on lx, carries no reverse current while vout is below its
threshold.

**Decision nodes beyond the 1.8 V rating.** XDP, XQDN and XQDP saw 2.2 to 2.7 V in the stress
runs, with decide driven by 1.25 uA from g5v0d10v5 mirrors. decide is now driven by a quarter of
the 20 uA branch from 1.8 V devices. The stress runs have not been repeated.

**MP restarted by lx ringing in passive mode.** The idle timer held the arm latch set for the
whole of passive mode, so every time lx rose 0.5 V above vout after a turn-off, forward started
MP again, 10 to 15 times in 8 half periods, with 17 to 27 mA of reverse current (tt, ff_hot). Fix:
in passive mode the latch is set by the NAND of idle_ok and settled, and settled rises only after
lx has stayed below vout for about 100 ns (1 uA into an 8 x 8 um MIM, emptied by reverse_b). A
ring of lx after a turn-off near zero current dips below vout for much less than that.

**Gate charge counted as reverse current.** The reverse bench counted every negative current at
MP's vout pin while MP was on. At each turn-on gp's fall draws 10 to 15 mA of gate charge through
that pin for 2 to 3 ns with lx still above vout, which read as 12 mA of reverse current at
ff_hot. The bench now counts reverse current only while lx is below vout, and prints the total
reverse time of the passive run.

**Well left behind lx at low vout.** MP's well carries tens of pF to MP's gate, its source
junction and the substrate. At vout of 1.2 V and below, XMWO is off while MN is on, the well floats
0.3 to 0.6 V above vout, gp's off level is vdrv, and lx flies to about 2.8 V after MN's turn-off.
The 400 um XMWL could not pull the well up behind it, and lx ran 0.74 V above the well with up to
6 pC of substrate charge a period. Fix: XMWL is 2000 um. Above about 1.6 V of vout the well rides
up with lx through MP's own capacitance, and the largest lx over the well, 0.25 to 0.35 V, comes
at MP's turn-off with forward current, where XMWG lets go before MN turns on.

A well switch driven by the forward decision can't meet 0.3 V. While the well sits near vout,
lx is already 0.5 V above it when that decision is made, and lx slews at 1 to 4 V/ns through the
decision and the switch's delay. Meeting 0.3 V needs a well switch that conducts as lx passes
vout, not after it, for example XMWL with its gate held about a threshold below vout by a
replica instead of at vout. That has not been built or run.

**MN chain across the grounds.** The first MN driver stage took n_on_b from vss logic with its
source on pgnd, and the MN-off report sensed gn against vss and vdd, both as 1.8 V devices.
Fix: XMN1N, XMN1P, XSNN and XSNP are g5v0d10v5, the report's NMOS being the same type as MN so
that it trips near MN's threshold. The longest interval at ss_cold grew from 12.51 to 13.23 ns
(MN off to MP on at vout = 1.2 V), which leaves 1.8 ns to the specification's 15 ns.

| Run (schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| reverse, MP off after IL = 0, longest delay | 17.83 ns | 9.13 ns | 3.90 ns |
| reverse, peak reverse current in PWM mode | 4.32 mA | 6.59 mA | 3.25 mA |
| reverse, IL at MP off, largest forward | 6.95 mA | 6.86 mA | 7.14 mA |
| reverse, most MP turn-offs in one phase | 1 | 1 | 1 |
| reverse, passive from 0 V, vout after 8 half periods | 1.79 V | 1.74 V | 1.84 V |
| reverse, passive, MP turn-ons in 8 half periods | 8 | 8 | 8 |
| reverse, passive, peak reverse current and total time | 4.8 mA, 10.4 ns | 4.6 mA, 24.5 ns | 13.0 mA, 11.3 ns |
| deadtime, non-overlap | 6.78 to 9.30 ns | 8.73 to 13.11 ns | 5.92 to 7.75 ns |
| deadtime, lx over the well, vout 1.6 V and above | 0.37 V | 0.39 V | 0.35 V |
| deadtime, lx over the well, vout 1.2 V and below | 0.56 V | 0.56 V | 0.59 V |
| deadtime, substrate charge a period, worst vout | 0.26 pC | 0.00 pC | 1.69 pC |
| switches, lx over the well at MP's turn-off | 0.36 V | 0.40 V | 0.30 V |

The reverse and deadtime rows come from the gear runs with the reordered logic. The row of lx
over the well at 1.6 V and above and the switches row are from the runs before them, because the
deadtime bench prints only the largest value over every vout and the switches were not changed.

The 13.0 mA of passive reverse current at ff_hot is MP's gate charge at three turn-ons, drawn for
0.3 to 0.4 ns while lx sat within a few mV below vout. The largest reverse current at a passive
turn-off is 3.6 mA.

At 0.3 V of vout MP's channel closes on its own as lx falls below MP's threshold, 31 to 46 ns
before IL's zero with 7 mA still flowing, and the comparator's allow falls 24 to 28 ns after it.

Open:
- lx rises 0.55 to 0.59 V above the well after MN's turn-off at vout of 1.2 V and below, and 0.30
  to 0.40 V at MP's turn-off above that, against 0.3 V. The biased XMWL described above is the next
  step.
- The 1.8 V devices of the drive chain still exceed 1.98 V at ff_hot in the reverse and deadtime
  benches, mostly by 10 to 60 mV (table below).
- The early trip rests on a 1% width ratio with no mismatch run.

**1.8 V devices above 1.98 V.** The largest voltage on any terminal pair of each 1.8 V device in
the drive chain, over the reverse and deadtime benches at ff_hot (1.98 V supply, vss and pgnd
ideal in both benches), is in the table below. Most of the swing was numerical. Under the
trapezoidal rule the floating stack nodes of the NOR and NAND gates rang from step to step, and
stop_mid fell to -2.2 V while stop itself alternated by 0.04 V a step. The same deck under gear
holds stop_mid within 0.25 V of the rails, so both benches now integrate by gear, as the
switches bench already did.

What gear still showed was charge injection into a stack node left floating at a rail: the device
next to the rail turns off last, with the other one already off, and its gate edge and channel
charge pull the node 0.3 to 0.5 V past the rail. Fix: in each such gate the input that changes
last, or that rests on while the other toggles, is moved so that the node is charged from the
output or held by a conducting device when the edge comes:
- stop NOR: mp_off on the vdd side, reverse_b next to stop;
- rearm NAND: idle_ok on the vss side, settled next to rearm_b;
- block NAND: armed next to block, forward on the vss side;
- deadtime MN request: pwm_d on the vss side, mp_ok next to n_on_b;
- deadtime MP request: mn_ok next to p_off, then pwm_b, then allow.

The decisions keep their timing (results below). settle_b, the output of the weak inverter on
the settle timer, was kicked 0.18 V below vss when XRWN emptied the 8 x 8 um MIM in 0.5 ns.
XRWN is now 0.42 / 1 um and empties it in a few ns, against the 100 ns that the timer measures.

| Device (schematic, ff_hot) | Before (trapezoidal) | After (gear, reordered) | Node |
|---|---|---|---|
| XSPA, XSPB (stop NOR) | 4.28 V, 4.15 V | 2.07 V | stop_mid, mp_off |
| XGPE, XGPB, XGPA (MP request) | 2.97, 2.95, 2.58 V | 2.01, 2.03, 2.03 V | stack nodes |
| XGNA (MN request) | 2.38 V | 2.02 V | gn_mid |
| XRAM, XRAN (rearm NAND) | 2.83, 2.84 V | 1.99, 2.33 V | rearm_mid at the mode change |
| XBNA (block NAND) | 2.49 V | 2.34 V | block_mid in passive mode |
| XFN, XZN (decision mirrors) | 2.41 V | 2.41 V | sense to -0.43 V, vout 4.8 V |
| XKPE, XKPB (arm latch) | 2.22, 2.19 V | 2.21, 2.11 V | armed_b_low, armed_mid |
| XAPC (allow NOR) | 2.19 V | 2.13 V | allow_low |
| XDNN, XDNP, XDPN, XDPP, XSNB | 2.12 to 2.19 V | 2.12 to 2.13 V | mn_off and mp_off |
| XMN2N, XMN2P, XMN3N, XMN3P (MN driver) | 2.08, 2.09 V | 2.08, 2.09 V | vdrv to 2.08 V, gn to -0.11 V |
| XQRN, XQRP, XRBN, XRBP, XRWIP | 2.17 to 2.30 V | 2.00 to 2.02 V | decide_b, settle_b |
| every other device | 1.98 to 2.26 V | 1.98 to 2.07 V | logic outputs |

Of the 97 devices, 83 still read above 1.98 V, most of them by 10 to 60 mV. At 1.98 V of supply
any overshoot past a rail is a violation, and the ordinary gate-drain kick of a fast input edge
gives 20 to 60 mV on the outputs.

Still open:
- rearm_mid falls to -0.36 V when idle_ok falls at the first MN pulse after passive mode with
  settled low, and block_mid to -0.34 V in passive mode. Each of these gates has one order of
  events that leaves its node floating at vss. XRAN and XBNA, on those nodes, are now
  g5v0d10v5 (see below).
- sense fell to -0.43 V at lx's fall with vout at 4.8 V: XSO's gate-drain charge from lx into
  the diode XSD, which has no pull-up below vss. The follower XSK now holds it (see below).
- mn_off and mp_off overshoot vdd by 0.12 to 0.15 V, kicked through the gate-drain charge of
  the g5v0d10v5 sense and down-shift devices on gn and sense.
- MN's driver: vdrv rose to 2.08 V through its 1 ohm in the deadtime bench and rang to 2.22 V
  against pgnd on bond wires, with its last two stages in 1.8 V devices. Those stages are now
  g5v0d10v5 (see Grounds and top level).
- armed_b_low and allow_low rise 0.15 to 0.24 V above vdd in passive mode.

**Passive mode opened MP with forward current from vout = 0.** In the start-up from vout = 0
(`signoff sim benches/stress/events.toml startup`, a copy stopped at 24 us with the comparator's
nodes saved), the floor of the level branch declared reverse current whenever sense carried under
0.5 uA. With the replica off below MP's threshold of vout, that is whenever lx fell to about 1 V.
At ss_cold MP, 2500 times XSO's width over length, was then still carrying 10 mA forward, and
vout stayed at 0.03 V. Fix: a detector compares the replica's current with about 1 uA and holds
decide high (no reverse) below it, where MP's reverse current is at most 2.5 mA. MP then stays on as
a diode while vout is below its threshold, and the comparator takes over once the replica
conducts.

**Passive re-arm never came at low vout.** The re-arm waited for lx to stay below vout for
100 ns. From vout near 0 lx can't fall below vout for long, so after the first stop at 2 to 4 us
MP stayed off for the rest of passive mode, and IL ran through MP's channel with its gate at vdrv
and lx at 2.8 V (tt, vout 0.19 V at 24 us). Once vout had risen, the ring of lx about vrect near
each crossing (up to 1.5 V, about 50 ns a period) passed the forward level, started MP with no
current behind it, and the stop that followed left MP off for the rest of the half period, so
vout fell from 1.96 to 1.39 V between 32 and 60 us (tt). Fix: in passive mode the arm latch is set
once lx has stayed above the forward level for about 25 ns since the last stop (1 uA into a
4 x 4 um MIM, emptied while forward is low or stop is high). Ring peaks last under 20 ns. MP may
now start again within a half period after a stop that the ring set off.

| Start-up from vout = 0 (startup event, core extracted) | tt | ss_cold | ff_hot |
|---|---|---|---|
| vout at 64 us, before pwm_en, this revision | 2.07 V | 1.63 V | 2.56 V |
| vout at 64 us, before this revision | 0.34 V | 0.03 V | 1.34 V |
| largest \|V2\| in passive mode (32 to 64 us) | 3.6 to 3.8 V | 2.9 to 3.2 V | 4.2 to 4.4 V |
| most negative IL in passive mode | -4.0 mA | -4.3 mA | -4.9 mA |
| MP turn-ons a half period, last 20 us of passive mode | 3 | 1.25 to 2.5 | 2 to 2.5 |
| lowest of vrect, ac_p and ac_n over the run | -0.240 V | -0.319 V (5.69 us) | -0.228 V |

With vout at 2.07 V (tt) and 1.63 V (ss_cold) for a mean \|V2\| of 2/pi times 3.6 V and 2.9 V,
the bridge and MP drop about 0.2 V. The lowest junction voltage at ss_cold, -0.319 V against
-0.3 V, comes at a V2 crossing just after the transmitter's ramp, where IL is 70 mA because
MP now conducts from the start and the bridge's high side drops out with V2 still 0.7 V. The
first cut of this change, with the replica hold alone, stopped there at 5.69 us with the time
step at 2.5e-21 s at pgnd. Open, in the bridge's crossing path.

**Sense pulled below vss at lx's fall.** XSO's drain capacitance pulled sense to -0.43 V when lx
fell from 4.8 V at MN's turn-on, and the diode XSD can't pull it up. Fix: a follower from vdd with
its gate on the replica's diode, which is off while sense is within a threshold of the replica
and catches sense at about 0.1 V. XFN now reads at most 2.00 V and XZN 2.09 V (saved-node copies
of the reverse and deadtime benches, ff_hot, gear).

**Stack nodes left floating at vss.** block_mid fell 0.3 to 0.4 V below vss at each zero-current
stop, where armed falls with forward already low and allow still holding block low, and
rearm_mid at the mode change. The device above each node, between it and the gate's output, is
now g5v0d10v5 (XBNA at 4 / 0.5 um, XRAN at 1 / 0.5 um), so the 2.3 to 2.4 V that the node puts
across it is within its rating. The deadtime bench reads the same intervals as before.

| Run (schematic blocks, ff_hot unless said) | Before | This revision |
|---|---|---|
| XFN, XZN (sense) | 2.41 V | 2.00 V, 2.09 V |
| XBNA (block_mid) | 2.34 V, stress run 2.40 V | g5v0d10v5 |
| XRAN (rearm_mid) | 2.33 V | g5v0d10v5 |
| largest 1.8 V device of reverse_comparator, reverse bench | 2.41 V over both benches | 2.19 V (XKPE, armed_b_low, passive case) |
| largest 1.8 V device of reverse_comparator, deadtime bench | 2.41 V over both benches | 2.15 V (XKNA, armed at 2.15 V) |
| mn_off and mp_off (gate driver's sense), at XDNN, XDPN, XSNB | 2.12 to 2.13 V | 2.12 to 2.13 V |
| MN driver, XMN2N to XMN3P | 2.08 to 2.09 V | 2.08 to 2.09 V |

vdd stayed at 1.98 V at every one of these peaks in both benches, which supply vdd through 1 ohm,
so none of them is rail bounce. They are overshoots of logic nodes past vdd or vss by 10 to
200 mV, driven through the gate-drain charge of fast edges, and 89 of the drive chain's 102 1.8 V
devices still read above 1.98 V. Open.

d40_rl50 at tt (core extracted) reads PF 0.966, iq 111.2 uA, PCE 94.3% and M 1.015 with these
changes. The stress run stress_d40_rl50 was not repeated.

**lx over MP's well at low vout.** The deadtime bench still reads 0.59 V at ff_hot with vout at
1.2 V or below. The well is switched in spice/switches.spice, and the biased XMWL above is the next
step. Not attempted in this revision.

| Block benches (schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| reverse, MP off after IL = 0, longest delay | 18.50 ns | 9.39 ns | 4.14 ns |
| reverse, allow's fall after IL = 0, above MP's threshold | 12.06 ns | 4.33 ns | 0.79 ns |
| reverse, peak reverse current in PWM mode | 4.49 mA | 6.84 mA | 3.45 mA |
| reverse, passive from 0 V, vout after 8 half periods | 1.78 V | 1.72 V | 1.82 V |
| reverse, passive, MP turn-ons in 8 half periods | 8 | 8 | 8 |
| reverse, passive, peak reverse current and total time | 4.9 mA, 11.0 ns | 4.8 mA, 25.7 ns | 5.2 mA, 10.5 ns |
| deadtime, non-overlap | 6.79 to 9.32 ns | 8.75 to 13.13 ns | 5.96 to 7.78 ns |
| deadtime, lx over the well, worst vout | 0.56 V | 0.55 V | 0.59 V |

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

**Low-side reference collapsed in the whole circuit.** vcn was fed by a 2 uA mirror alone, and
gates refreshed after a lifted or negative terminal returned their charge into it through the
refresh switches. At ff_hot the whole circuit pulled vcn to 0.1 V, and in one run to -0.5 V, so
the low terminal fell to -0.30 V at each crossing and the synchronizer edges came 11 deg late.
Fix: a follower over a replica copies a 2 uA bias stack. A 0.2 V drop of vcn now draws 160 to
240 uA from the follower, and a 0.2 V rise sinks 55 to 120 uA into the replica.

**Replica deep in weak inversion.** A replica at 1/28 of the low side's width carrying 2 uA put
vcn 0.23 to 0.32 V below the low side's threshold, worst at ff_hot. Fix: a replica at 1/140,
which puts vcn 0.17 to 0.22 V below the threshold at every corner (0.64, 0.76 and 0.51 V at tt,
ss_cold and ff_hot, bridge bench). Each idle low-side device now draws about 0.3 mA, and the
bridge bench's loss changes by -0.18 to +0.74 mW.

**Follower headroom at ss_cold.** A 2/1 follower needed 0.82 V of gate-source voltage at ss_cold,
because its source sits at vcn and the body effect raises its threshold, which left the PMOS
source above it almost no headroom at 1.62 V. Fix: 60/1 followers in weak inversion.

**Substrate current at ff_hot.** The 2000 um freewheel device carried the bench's 10 mA crossing
current only with vrect at -0.38 V, and the bridge PNPs sent 50 to 250 uA into the substrate.
Fix: 4000 um with a 40 pF gate filter holds vrect at about -0.32 V, and the mean substrate
current is 8 uA at ff_hot (bridge bench).

**Stray MN pulse from a half-flipped latch.** With a 10 ns maximum time step, the simulator took
a 4 ns step across the comparator's edge and accepted a point at which the PWM latch had half
flipped (q at 0.78 V). The discharge switch turned on for that step, the ramp fell from 0.36 to
0.12 V below vd, the latch recovered, and the pulse ran on for another 240 ns (d40_rl50 at ff_hot,
54.2 us). Such pulses also showed at D = 0.32 at tt. Fix: the whole-circuit benches limit the time
step to 2 ns, which costs about 45% more time points.

**Supply bounce against the 1.8 V rating.** The 1.98 V rating of the 1.8 V devices equals the
ff_hot supply, so any bounce of vss against vdd puts the rail-to-rail logic over it. The 1 nH vss
bond wire carries the switch current and bounces vss by -0.13 to -0.27 V at the switch turn-off
edges (stress run, D = 0.40 at ff_hot). Open.

**Time step collapsed at vrect.** With ngspice's default gmin of 1e-12 S the whole-circuit
transient failed with a time step of 1e-20 s at node vrect, where the bridge's PNPs and well
diodes turn on near a crossing (d40_rl50 at tt at 33.8 us, d60_rl150 at tt at 2.64 us). The same
deck ran through with gmin = 1e-10 S at an unchanged point count, and with Gear integration at
2.3 times the points. Fix: the whole-circuit benches set gmin = 1e-10 S.

**Bridge resistance at slow and hot.** The crossing runs (doc/crossing-results.md) read the
bridge's weighted resistance at 0.837 ohm at ss, 85 C, 1.62 V, against 0.558 ohm at ss_cold and
the plan's 0.8 ohm. The threshold-compensated gates keep the same overdrive at every
temperature, so the lower threshold at 85 C buys nothing while the mobility falls (low side +74%,
high side +36%). The plan's budget corner should have been slow and hot. Open: about 25 to 30%
more low-side width, not simulated yet.

**Slow high-side settling with low MIM capacitance.** With cap low, the high-side gate pull-down
loop drains about 40% less charge a cycle, and the bridge needs about 20 cycles to settle at ss
devices with low passives, against 6 at ss_cold (crossing runs). Open.

**Planted overlap fault stopped under gear.** With the deadtime bench integrated by gear, the
planted fault tests/faults/deadtime_short.patch drove 1.5 A of shoot-through at vout = 4.8 V at
ff_hot and the run stopped at 0.10 us with the time step at 2.5e-22 s, so the row gave no value
at that corner and the fault check of a CI run failed. Fix: the deadtime bench integrates by the
trapezoidal rule again. The clean bench then reads 6.80 to 9.36, 8.77 to 13.14 and 5.94 to
7.74 ns (tt, ss_cold, ff_hot), within 0.06 ns of gear, and the patched copy reads -5.30 ns at
ff_hot. The reverse and switches benches keep gear.

## Bridge crossing path

The freewheel device XMF (4000 um of g5v0d10v5 from vrect to pgnd) is switched fully on by a
common-gate comparator referenced to pgnd while vrect is below pgnd, and off once the bridge
takes the current back. The comparator and its five-stage gate drive run from vdrv. Figures
below are from the bridge bench's third case, which draws a constant 60 mA from vrect through
its bond wire, unless said otherwise.

**Freewheel biased at vcn conducted too late.** With its gate filtered from vcn, XMF carried a
constant 60 mA only with vrect at -0.46 V (tt), and the run stopped at the first crossing with
the time step at 2.5e-22 s at pgnd. Fix: the comparator drives the gate to vdrv, and vrect sits
about 60 mV below pgnd at 60 mA.

**Turn-off lagged the current.** The first comparator (3.5 times the reference's width at 4
times its current, three 1.8 V inverters) tripped 7 mV below pgnd in a DC sweep, but its sense
node lagged the slow rise of vrect at the end of a crossing by about 20 mV, and 28 mA flowed back
into pgnd at tt. Fix: a higher comparator current, shorter devices on the sense node, and a trip
set against the measured delay.

**1.8 V drive above its rating.** With vdrv fed through 0.5 ohm and its bond wire, vdrv - pgnd
rang up to 2.00 V at ff_hot each time the freewheel gate was charged. Fix: every device between
vdrv and pgnd is g5v0d10v5. MN's driver, on the same supply, is g5v0d10v5 too (see Grounds and
top level).

**Slow g5v0d10v5 inverter at ss_cold.** At 1.62 V both devices of the first inverter are near
threshold around its trip, and on the slow input at the end of a crossing it took 8 to 10 ns to
move, so 13 to 23 mA flowed back at ss_cold. Fix: 20 uA of positive feedback onto the sense
node while the freewheel is off, and five stages with a taper of about three in place of three.

**Chatter at a light crossing current.** With the turn-off trip about 20 mV below pgnd, the
bench's first case (10 mA at the crossing, 1 nF on vrect) turned the freewheel on 12 times a
crossing at tt, because 4000 um fully on holds vrect at about -10 mV, above the trip. vdrv then
drew 98 to 128 uA. Fix: the trip sits a few mV below pgnd, and each crossing has one turn-on at
every corner. The cost is reverse current at the end of each crossing (see below).

**Reverse current at the end of a crossing.** The turn-off still comes after the current has
reversed: 15 mA peak and 44 pC a crossing at tt, 21 mA and 92 pC at ss_cold, 14 mA and 34 pC at
ff_hot. Open: a faster decision on the slowly rising sense node.

**Bridge figures moved with the crossing path.** With the freewheel switched and the bench's
own grounds, the boost case's r_mean_ohm fell from 0.99 to 0.84 ohm at tt (1.21 to 0.98 ohm at
ss_cold, 0.93 to 0.80 ohm at ff_hot), because the sink's current at the end of each half cycle
no longer drives vrect below vss. The model reads this figure. r_weighted_ohm moved by less
than 0.015 ohm and off_leak_ma fell at tt and ff_hot.

**Whole-circuit runs at tt.** d40_rl50 ran its 100 us with one freewheel turn-on a crossing,
and vrect stayed above -0.106 V against vss from 5 us on (a copy of the deck with vrect saved).
The start-up bench, which had stalled in passive mode at 37.9 us, ran its 130 us with vrect and
both terminals above -0.150 V and the first MN pulse at 63.9 us. It printed no figure, because
VPEAK at the end read 2.473 V, 1.1% off its target.

**Passive inrush through the high side's junction at start-up.** Once passive mode charged CL
from vout = 0, the start-up runs of `make events` showed up to 120 mA in L in the first 5 us, while
the high side's gate compensation was still settling. At tt ac_p stood 0.78 V above vrect at
3.7 us, so the inrush flowed through the high side's p+ to n-well junction, and the bridge's
estimated PNPs carried 142 mA (tt), 229 mA (ss_cold) and 146 mA (ff_hot) peak into the substrate.
Before that fix passive mode barely charged CL and the peaks were 17 to 24 mA. Open: the high
side's compensation must settle within the first V2 periods, or the passive inrush be limited.

## Grounds and top level

The power path returns through pgnd (MN, the bridge's low side and the freewheel), the control
blocks and the substrate through vss, each on its own 1 nH bond wire, and vdd and vdrv reach the
die through their own bond wires too. vdrv is decoupled on chip to pgnd (about 220 pF, with a
3 ohm and 650 pF damping leg beside it) and vdd to vss (about 870 pF). No 1.8 V device touches
vdrv or pgnd: MN's driver, the freewheel's comparator and MP's gate pull-down, which returns to
pgnd, are g5v0d10v5. The over-voltage comparator sits between pwm_en and the ramp's enable.

**Stall at pgnd with the old freewheel.** With pgnd split from vss but the freewheel still biased
at vcn, d40_rl50 and sync at tt stopped at 3.69 us with the time step at 2.5e-21 s at node pgnd.
A copy of the sync deck with the power path saved stopped at 5.75 us in the same state: at the
end of a half cycle the high side, whose gate compensation has not settled yet while the
transmitter ramps up, stopped conducting with ac_p still 0.46 V up and 19 mA in L, so vrect fell
to -0.27 V and the high side's p+ to n-well junction (the PNP's emitter) was forward-biased by
0.73 V. Fix: the switched freewheel of the bridge (above), after which sync at tt ran its 40 us
with vrect no lower than -0.17 V and a lag of 2.04 deg.

**VPEAK 2% low after the forward decision.** With MP turned on only into forward current,
d40_rl50 at tt ran its 100 us but read VPEAK 2.449 V against 2.5 V, so it printed no figure.
Tried: an integrator on the transmitter amplitude from the start of the hold window (10 us) to
vout's release (30 us). The link's envelope builds with a time constant of about 8 us, so at
10 us VPEAK was only 1.55 V, the trim wound up to +16% and VPEAK then settled at 2.85 V in
d40_rl50 and 2.82 V in d32_rl50 at tt. Withdrawn. Fix: the transmitter ratios of the D = 0.40
and D = 0.32 decks are 2% lower.

**Start-up bench stalled at ss_cold in its bench start.** With the held vout on a 6 us ramp, the
start-up bench at ss_cold stopped at 4.66 us with the time step at 2.5e-21 s at pgnd. The held
vout (1.1 V) was far below V2's first peaks (2.15 V), so 61 mA flowed through L in passive mode
while the high side's gate compensation had not settled yet. The high side then dropped out with
ac_n still 0.63 V up, vrect fell at about 70 mV/ns and reached -0.26 V before the freewheel's
decision, which takes about 5 ns at ss_cold. Fix: the held vout reaches its passive-mode value
within 1 us, which MP's forward-only conduction makes safe. The run then went through its 130 us
at every corner with the lowest junction voltage at -0.18 to -0.24 V. At ss_cold it still prints
no figure: ps_n fires about 60 ns early at 1.94 us, where V2 is near 0.1 V and both terminals
float about 0.1 V above vss, and MN's duty at the end reads 0.4065. Open.

**One synchronizer edge a period under a growing input.** The three ps_p edges in one half
period that the start-up bench found at ss_cold came with the stall's crossing. The synchronizer
alone, under a half-wave input whose amplitude grows from zero to VPEAK over 12 us, gives exactly
one edge in each of its eight periods at tt, ss_cold and ff_hot (syncblock bench,
growing_bad_periods = 0), with the trip at 35 to 44 mV on the first period's slow slope.

**Supply pairs above 1.98 V at ff_hot.** At ff_hot every supply sits at 1.98 V, which is also the
rating of the 1.8 V devices, so any excursion of an on-chip supply pair above its DC value
overstresses them. A copy of the deadtime bench with vdd, vdrv, vss and pgnd each on a 1 nH bond
wire (decoupled as at the top level) read vdrv - pgnd from 1.70 to 2.22 V and vdd - vss up to
2.05 V, and MN's 1.8 V driver stages saw up to 2.22 V. A copy of the D = 0.40 stress run at
ff_hot that also kept the bond-wire currents read vdd - vss 2.01 V, vdd - pgnd 2.08 V and
vdrv - pgnd 2.11 V. Three causes were found in those waveforms:

| Cause | Effect at ff_hot |
|---|---|
| At MN's turn-off IL (0.2 to 0.3 A) moves from MN to MP within about 1.5 ns, so the current in pgnd's bond wire steps by IL | pgnd falls 0.11 V (stress run) to 0.23 V (deadtime copy, vout 5.15 V) below the board, and vdrv, held by 220 pF against its own wire, cannot follow so fast a dip |
| XMP4N emptied MP's gate (about 240 pC at vout = 3 V) into vss in about 4 ns, with 60 mA in vss's wire | vss rose 0.05 V and then fell 0.02 V, and vdd - vss reached 2.007 V at each MP turn-on (stress run) |
| lx falls 3 to 5 V in 0.5 ns at MN's turn-on, and MN's drain junction pulls that charge out of the substrate | vss dipped 50 mV below the board and vdd, held by 110 pF, did not follow (deadtime copy, vdd - vss 2.01 to 2.02 V) |

Fixes:
- MN's driver is g5v0d10v5 in every stage. XMN2 and XMN3 keep the drive that the 1.8 V stages
  had at ss_cold, and XMN1 is widened to drive them. pgnd's bounce now stresses only g5v0d10v5
  devices.
- XMP4N's source is on pgnd, so MP's gate charge returns with the power currents.
- vdd is decoupled to vss by 870 pF (0.43 mm2 of MIM) instead of 110 pF, so that vdd follows
  vss's fast dips. In the deadtime copy 440 pF left vdd - vss at 2.005 V, and 1.7 nF read at
  most 3 mV below 870 pF.
- A damping leg of 3 ohm (62 res_high_po in parallel) and 650 pF (0.32 mm2) beside XCVDRV took
  vdrv - pgnd in the deadtime copy from 2.13 to 2.23 V down to 2.08 to 2.15 V.

| Run (schematic, extracted core) | Corner | vdd - vss | vdd - pgnd | vdrv - pgnd | Ramp's worst pair |
|---|---|---|---|---|---|
| stress_d40_rl50 before | ff_hot | 2.01 V | 2.08 V | 2.11 V | 2.17 V (XLQA) |
| stress_d40_rl50 | tt | 1.83 V | 1.89 V | 1.88 V | 1.90 V (XLBA) |
| stress_d40_rl50 | ss_cold | 1.68 V | 1.70 V | 1.69 V | 1.76 V (XLBA) |
| stress_d40_rl50 | ff_hot | 1.99 V | 2.08 V | 2.07 V | 2.08 V (XBLGA) |

The deadtime bench reads its non-overlap at 6.97 to 9.35 ns (tt), 9.29 to 13.24 ns (ss_cold) and
6.05 to 7.71 ns (ff_hot), against 6.80 to 9.36, 8.77 to 13.14 and 5.94 to 7.74 ns before. The
longer MP-off to MN-on interval at ss_cold comes from XMN1P, which charges a larger XMN2. MN's
gate rises in 3.64 ns and falls in 2.14 ns at ss_cold at most (gn_rise_ns, gn_fall_ns). The
deadtime copy on bond wires reads vdrv - pgnd at most 1.97 V (tt), 1.78 V (ss_cold) and 2.16 V
(ff_hot), and vdd - vss at most 1.81, 1.64 and 1.99 V. d40_rl50 at tt reads a power factor of
0.965 (0.966 before), and the reverse bench at tt reads the same delays and currents as before
within 0.4 ns and 0.1 mA.

Tried: a 1 nF and 3 ohm leg across vdd - vss beside the old 110 pF left vdd - vss at 2.013 to
2.020 V in the deadtime copy, where 870 pF alone reads 1.990 to 1.992 V, because most of the
excursion is the fast dip itself and not a ring. A 1.3 nF and 2 ohm leg across vdrv - pgnd read
only 10 to 30 mV better than the 650 pF one for twice its area. Halving XMN3N slowed MN's
turn-off, but pgnd still fell 0.17 V (vout 4.8 V), so XMN3N keeps its width.

Still open:
- vdd - pgnd and vdrv - pgnd reach 2.08 and 2.07 V at ff_hot, set by pgnd's bond wire at MN's
  turn-off. No 1.8 V device sits across either pair now, but the stress table still holds both
  to 1.98 V.
- vdd - vss reaches 1.989 V at ff_hot from 10 us on (1.993 V at the first MN pulse). The
  largest events come at MP's edges: at its turn-off vdd - vss dips 12 mV and rings back 9 mV
  above its DC value with the 870 pF and the two wires, and at its turn-on gp's fall still
  pulls vss down by 15 mV. A 1.5 ohm and 440 pF damping leg across vdd - vss (another 0.22 mm2)
  read 1.988 V in the same stress run, so it was left out.

**Floating stack nodes in the ramp.** In three gates of the ramp the input that changes last
sat next to the rail, so the stack node was left floating at the rail and kicked past it:
blank_mid rose 0.17 V above vdd for each one-shot (XBKC, 2.02 V at tt and 2.15 V at ff_hot in
the stress run), q_mid and qb_mid sat 0.18 V below vss for whole PWM pulses (XLQA and XLBA,
2.17 and 2.15 V at ff_hot), and set_mid fell 0.13 V below vss after each reset (XSTA and XSTB,
2.11 V). Fix: shot is next to request in the blanking NOR, each latch NAND has its feedback
input next to its output, and the set NAND has ready next to set_b and shot next to vss. XBKC
then reads 1.63 V at tt. The ramp bench reads the same on-times within 0.2 ns at every corner.
At ff_hot, most of the ramp's devices still read 1.99 to 2.01 V with vdd - vss, and several
outputs are kicked 50 to 100 mV past vdd by their inputs' edges (ready, set_b, reset_b and
discharge). pwm_en, driven from the testbench against the board's ground, reads 2.00 V against
the die's vss.

## Open at the corners

**No PWM at ss_cold.** In d40_rl50 at ss_cold, MN's duty read 0 and VOUT fell to 1.1 V. The
cause was the supply selector's dead zone (see the drive notes above), and d40_rl50 now runs at
ss_cold.

**d32_rl50 did not settle.** At tt VOUT still moved by 0.8 to 1.4% between the last two windows
at 80 us, because the amplitude loop took most of the run to reach its trim. The bench start
described above (held and trimmed vout, the expected transmitter amplitude) settles it to within
0.01% at every corner.

**Whole-circuit runs that do not finish.** At ff_hot (d40_rl50) and in d60_rl150 at tt the
transient had not finished after signoff's 30 minute time-out in the CI run, although each run
was bounded at 120000 accepted time points. One stall was traced to the first MN pulse after
pwm_en while V2 still rang from the transmitter's step (see the notes on the bench start above).
Fix: the run goes in 2 us sections, each allowed 10000 time points, about seven times what a
normal section needs, so a stall ends its run within one section. Each whole-circuit bench also
has signoff's minutes key as a last bound.

**M(0.6) run does not finish.** Three attempts at d60_rl150 at tt (schematic, core extracted),
none of which printed a figure:
1. vout held at its final 3.6 V from t = 0 while the transmitter ramped: IL reversed through MP,
   V2 rose to 4.6 V and the run ended at its section bound at 10.7 us.
2. vout held on a 10 us ramp with pwm_en at 2 us: the time step collapsed at vrect at 2.64 us,
   with MN just off, vout at 0.92 V and lx at 2.4 V.
3. vout on an 8 us ramp, pwm_en at 4 us and gmin raised: the run went to 63 us, but IL reversed
   at every crossing, by -40 mA at first and -195 mA at the end, vout climbed to 3.9 V and V2 to
   4.8 V, and a section then exceeded its point bound.
At D = 0.60 and RL = 150 ohm IL falls to zero before each crossing, and with MP still on it
reverses, so CL pumps the link through the bridge, which conducts both ways. The cause is the
missing reverse-current comparator on MP.
4. With the reverse-current comparator (below) the run went through 100 us with no stall, MP
   off at zero current, but VPEAK read 2.19 V against 2.5 V and vout still drifted by 2.2%
   between the last two windows (M about 1.9, the boost now in discontinuous conduction), so no
   figure was printed. A start of mstart = 1.65 and a ratio of 1.37 stalled at 7.8 us.
5. A transmitter ratio of 1.40 for VPEAK = 2.5 V, a start of mstart = 1.80 and a 10 us hold ramp
   stalled at 10.7 us, at a V2 crossing with the duty loop still far from its trim.

**Reverse current through MP at D = 0.60.** With MP held on until the next MN pulse, IL fell to
zero before each crossing at D = 0.60, RL = 150 ohm and then reversed, so CL pumped the link
through the bridge (d60_rl150 at tt, see above). Fix: a reverse-current comparator across MP
(spice/reverse_comparator.spice) ends MP's conduction when lx falls below vout, and a latch keeps
MP off until the next pwm edge. The block bench (reverse) reads a turn-off 26 to 42 ns after IL
crosses zero and at most 32 mA of reverse current at the three corners, against a 20 ns target.

**Cascode starved by body effect.** The comparator's first sense path put a 1.8 V diode under a
g5v0d10v5 cascode with its gate at vdd, and with its source at 0.8 V the cascode passed only 5 uA
of the 10 uA needed. Fix: a g5v0d10v5 diode and mirrors on the sense device's drain.

**Comparator trip moved with vout.** Channel-length modulation moved the trip from 0.4 mV late at
vout = 2 V to 13 mV late at 4.8 V. Fix: a copy of the sense device on vout with the same drain
load sets the trip current.

**Comparator gate kicked by lx.** With a 100 um sense device on one bias unit, the lx jump at MN
turn-off pushed the shared gate 0.5 V above vout for 100 ns, and the latch blocked MP while 50 mA
still flowed forward. Fix: a 40 um sense device, 40 uA of bias from vout and 0.29 pF to vout.

**Slow decision on a slow input.** MP's drop changes by only 0.03 to 0.3 mV/ns, so the decision
took 20 to 45 ns. Fix: the sense device is 4% narrower than its copy, so it trips about 2 mV early.

**Re-arm chatter.** After a turn-off near zero current lx rings a few hundred mV above vout, and
the forward detector re-armed MP up to 7 times in one phase. Fix: forward detection may clear the
latch only after about 2 us without an MN pulse, behind a 30 ns filter.

**Operating point.** signoff noted that the operating points of d40_rl50, d32_rl50 and sync
converged only through ngspice's transient fallback. With the benches' stated initial state
(vout at 0 V on a held ramp, the loop integrators set by .ic) the logs of every corner show the
operating point converging by dynamic gmin stepping, with no transient fallback.

**Stress runs with the reverse-current comparator.** The stress runs were repeated with the
comparator in place (make stress, doc/stress-results.md). The D = 0.60 runs at tt and ff_hot now
go through 100 us, where they had stopped at 53 to 69 us, but two new faults show. The
comparator's 1.8 V devices XDP, XQDN and XQDP see 2.2 to 2.7 V in every run, because its decision
nodes swing beyond vdd. The D = 0.60, VPEAK = 3.0 V run at ss_cold stops at its section bound at
4.8 us, with pwm high and vout at 1.7 V, while gp rises slowly and lx flies above vout near a V2
crossing. Both stand in signoff/pending (reverse_comparator_stress, stress_d60_ss_cold_stall).
The stress decks had also lost the comparator's cell in their configuration and the new nets in
their save list, and `make stress` had returned success with no run read, because its report went
through a pipe. The configuration and the save list are regenerated and the target now returns
the report's status.

**Whole-circuit runs timed out in CI.** In one CI run on 8 cores, d40_rl50 at tt and ff_hot and
d32_rl50 at ss_cold reached signoff's 8 minute time-out with no figure, while the runs that
finished took 7.7 to 8.0 minutes (d60_rl150 8.4 minutes against its 12). Each run was
inside its time-point bound. The runs of an earlier CI run had all finished just inside 8
minutes, so the keys had no margin over the CPU time of eight runs sharing eight cores. Fix: the
minutes keys are 15 for d40_rl50 and d32_rl50 and 20 for d60_rl150, and the point bound of
benches/board/transient.spice stays the bound that ends a stalled run. The runs still take
about 8 minutes each under that load, above the plan's 5 CPU-minutes a run.

**CI at 48.9 minutes.** The CI run of commit d6173c4 took 48.9 minutes and 293 CPU-minutes on 8
cores, against 36.1 minutes and 230 CPU-minutes at 6268e7f. signoff starts the benches in the
order of the rows, so the start-up runs begin only at about 16.5 minutes, once the D = 0.40 and
D = 0.32 runs free their cores, and each then takes about 25 minutes: the run is 140 us long and
needs 216000 to 230000 time points, where the 130 us run had needed 171000 to 185000 before the
changes to MP's drive and MN's driver. The steady-state runs take 15 to 16 minutes each
(135000 to 145000 points), and the planted faults add 5.5 minutes at the end. Open: the CPU budget
of the next revision.

**Whole-circuit runs ran past their time-outs on a slower machine.** In the CI run of 291527c
every whole-circuit run reached its minutes key with no figure: d40_rl50 at tt had reached 66 of
100 us at 30 minutes and the start-up run 74 of 140 us at 40. The circuit was that of d6173c4,
whose CI run had passed, but d40_rl50 at tt alone took about 22 CPU-seconds a simulated
microsecond on that machine against 9 before. Fix: the whole-circuit testbench solves with KLU
(`.options klu` in benches/board/whole.spice), and d40_rl50 at tt then took 1366 s for its 100 us
with the same figures to the README's digits. The minutes keys were raised to about twice the run
times expected among eight runs (60 for the 100 us runs, 30 for sync, 90 for the start-up run and
the model bench), and the model's own bound on its whole-circuit run to 60 minutes. The CI run of
190bead then took 92.7 minutes and 595 CPU-minutes on 8 cores: among eight runs the 100 us runs
took 31 to 36 minutes and the start-up runs 45 to 48, ending last. Open: the CPU budget.

## Sequencer, flow and start-up

**A ps_p already high at reset release counted as an edge.** The first cut reset its ps_p
synchronizer to zeros, so when rst_n was released during the high half of ps_p the edge detector
saw a rising edge at once, and pwm_en rose after 31 real periods (sequencer testbench, power-up
case). Fix: the synchronizer stages reset high, so only a rising edge that follows a sampled low
is counted.

**Testbench counted an edge inside the reset release.** The sequencer leaves reset two clocks
after rst_n rises, and one testbench release fell on a ps_p edge, which the testbench counted and
the sequencer could not see (33 edges read against 32). Fix: the testbench releases rst_n 300 ns
after a ps_p edge, so no edge falls inside the release.

**Flow report took INF for a slack.** OpenSTA prints INF where no path is constrained, and the
first report reader took it as a number, so the worse of setup and hold became the other one
(test case flow_slow_garbled). Fix: a slack must be a finite number, or the flow prints no figure.

**Half periods miscounted in the start-up measure.** The edge count of each passive half period
is a mean times a length, which is not exactly 1, so the first start-up run at tt marked all 37
half periods bad. Fix: the count is compared with 1 within 0.5.

**Start-up run stalls in passive mode.** The start-up bench stops at its section bound in
passive mode, before the first MN pulse, at every corner run so far. At tt with vout free from
30 us it stopped at 37.90 us, and with vout held until 62 us it stopped at 43.90 us. At ss_cold
(vout held) it stopped at 31.89 us. A run of the same bench body without the sequencer (pwm_en
held low, every node saved, tt) stopped at 37.90 us as well, on a rising edge of ps_n. There the
time step fell to 2e-18 s while ps_n, the output stage of the ps_n synchronizer
(xcore.xsync_n_ob) and the ramp's ps_n one-shot and set path (xramp.n_tail, xramp.shot_mid,
xramp.set_mid) moved together. With pwm_en low, set_mid sits between XSTA and XSTB with XSTB off,
so it is held by junctions and gmin alone. The sequencer and its co-simulation take no part in the
stall. Open: the fix belongs in the ramp or the synchronizer, and the start-up rows stay open.

**Extra synchronizer edges in passive mode at ss_cold.** The same ss_cold run found three half
periods without exactly one edge on each synchronizer: a ps_n edge early in the half period from
1.11 to 1.99 us while the transmitter still ramps up, and three ps_p edges in the half period
from 7.93 to 8.88 us. The start-up measure refuses to print in that case. The three ps_p edges
went with the crossing path (see the bridge notes), and the early ps_n edge is described next.

**Low-side gates below vcn at ss_cold.** With the crossing path in place, the start-up bench at
ss_cold still counted two bad half periods, because ps_n rose 51 ns before the V2 crossing at
1.99 us. Both terminals sat 0.1 V above vss there, with V2 only 0.32 V at its peak. The low-side
gates rested at 0.55 V against vcn at 0.75 V, so the low side carried about 2 uA where it should
idle at about 0.3 mA, and the synchronizers' own 2 uA bias lifted both terminals. The gates were
held at vcn through a g5v0d10v5 NMOS with its gate at vdd, which at ss_cold can pass only vdd less
its threshold with body effect, about 0.55 V. The refresh switches take over only once V2 swings a
gate a threshold above vcn, above about 1.3 V of V2. Fix: each gate is held at vcn through 1 Mohm
of res_high_po. The same run then counted 63 passive half periods with none bad, the terminals
sat within 10 mV of vss at the first crossings, and the first MN pulse came at 64.0 us.

**Duty off its target at the end of the start-up run at ss_cold.** With the sequence clean, the
start-up bench at ss_cold read MN's duty at 0.4066 over its final two V2 periods (0.005 allowed),
so it printed no figure. A copy with MN's gate saved showed why: MN's turn-on after each ps edge
came 3 ns sooner (18.2 to 15.0 ns) as the free-running vout passed 2.0 V in the run's last 5 us,
and the duty loop, with a time constant of about 7 us, could not follow before the run ended.
Tried: twice the loop gain, which left 0.4045 and then 0.4048 after MN's driver moved to
g5v0d10v5. Fix: the run goes to 140 us with twice the gain, and reads 0.3996 at ss_cold and
0.3997 at ff_hot. vout still rises at the end of the run, so VPEAK moved with the longer run, and
at tt it read 2.542 V against 2.5 V; the tt transmitter ratio went from 1.525 to 1.550.

## Model

The model (model/rectifier.sv) is compared with the transistors by the command bench `model`
(model/agreement.py), which runs the block benches bridge, switches, deadtime, ramp and syncblock
and then the whole circuit at D = 0.40, RL = 50 ohm (benches/model/d40_rl50.sp, 90 us) at one
corner, and runs the model at that run's measured D, VPEAK and RL (RL from vout and the output
power, 49.96 to 50.03 ohm). The figures below come from
`signoff sim signoff/retimedrectifier.toml model --corner CORNER`, with the schematic blocks and
the core extracted.

| Corner | D | VPEAK | VOUT, transistors | VOUT, model | vout_error_pct |
|---|---|---|---|---|---|
| tt | 0.39995 | 2.4897 V | 2.5151 V | 2.4763 V | 1.54 |
| ss_cold | 0.39999 | 2.0002 V | 2.0133 V | 1.9588 V | 2.71 |
| ff_hot | 0.40000 | 2.9985 V | 3.0340 V | 2.9994 V | 1.14 |

**Switch resistance at the bench's gate drive.** The switches bench gives MN and MP at 1.62 V of
gate drive, but in the circuit MN's driver runs from vdrv and MP's from max(vout, vdd), about
2.5 V at tt, so MP conducts at about half the bench's resistance. With the bench's values the
model read VOUT 2.4% low at tt. Fix: the model scales each switch's resistance by its overdrive,
with the thresholds that the deadtime bench prints, which brought the error to 1.7% with the same
bridge figure.

**Forced crossing current in the bridge bench.** The first sink shaped like the boost's current
started each half cycle at the lossless crossing current (3 mA at tt) and read the bridge's mean
drop over mean current at 1.04 ohm. Near each crossing that sink forces current through the
bridge while abs(V2) is below the channels' threshold, and the drop there is about 0.3 V. In the
circuit MP's reverse-current comparator leaves the current near zero at the crossing. Fix: the
sink restarts from zero, which reads 0.99 ohm at tt, 1.21 ohm at ss_cold and 0.93 ohm at ff_hot.

**Bridge bench reads more drop than the circuit.** The d40_rl50 deck run at tt by ngspice alone
(100 us, with vrect, lx and the inductor current saved) gave a mean bridge drop over mean inductor
current of 0.68 ohm over the final 20 us, against 0.99 ohm from the bridge bench. In the first
50 ns after each crossing the inductor current is about -10 mA, as MP's reverse-current comparator
turns off 26 to 42 ns after the zero (reverse bench), and that reverse current holds
vrect 0.2 to 0.3 V above abs(V2) and gives back part of the drop. No sink in the bridge bench
reproduces it, so the model reads VOUT 1 to 3% low at every corner, most at ss_cold. Open: a
reverse-current comparator that meets its 20 ns target should shrink the difference.

**Overshoot area from a held vout.** The deadtime bench holds vout and runs the inductor at 84
to 150 mA, more than the model's waveform carries at MN's turn-off (117 mA at tt and 94 mA at
ss_cold), and its lx overshoot area above vout (8.9 V ns at tt, 12.4 V ns at ss_cold) enters
the model as a mean lx excess of 8.9 and 12.4 mV. In the same d40_rl50 run at tt, lx's mean
excess over vout while MN is off, from MP's resistance, the bond wires and the overshoot together,
is 14.5 mV against the model's 19.3 mV, which leaves about 4 mV for the overshoot. Open.

**M(D) in discontinuous conduction.** At RL = 150 ohm the inductor current reaches zero before
each crossing and MP's reverse-current comparator holds it there, so the stage leaves the
continuous conduction that M(D) describes and M rises above it. The d60_rl150 body at tt (make
model-check, not settled, vout drifting by 2.1% between the last two windows) reads VOUT 4.14 V
at VPEAK 2.18 V, M = 1.89, where the model gives 1.51 at the same D and VPEAK. Open: the model
has no discontinuous branch, and doc/model-results.md marks the points where its waveform leaves
continuous conduction.

## Protections

The runs named here are the event runs of `make events` (doc/protection-results.md), with the
drawn core from its extraction and the other blocks from their schematics, and the ovp block
bench.

**Passive mode leaves CL uncharged.** The reverse-current comparator takes its bias from vout,
so below about 1.2 V of vout forward never rises and MP stays off. MP's well follows lx, so
nothing else conducts from lx to vout either. In the analog start-up from vout = 0, vout reached
only 0.28 V after 64 us of passive mode at tt. PWM then started with lx flying 0.77 V above the
well and 41 mA peaks of substrate current, and the run stopped at 67.9 us after four MN pulses
of 386 to 398 ns. At ss_cold vout reached 0.01 V, and the eight MN pulses before the stop at
71.8 us were 455 to 474 ns long, 14 to 19% above D TL at the vd for which the ramp bench reads D
TL within 25 ns, against the 10% that the drive chain is allowed at low vout. A fix that held
the comparator's allow high while the supply selector picks vdd let vout rise from 0 to 2.1 V in
60 us of passive mode at tt, but it was withdrawn. After a link loss at ff_hot, vout fell below
vdd (1.98 V) within 25 us, MP was then held on with no link, and CL pumped the resonator through
MP and the bridge: IL reached -218 mA and V2 4.48 V. Passive mode needs a forward detector that
works from vout = 0 and never turns MP on in reverse. The forward-only MP drive removed the
reverse conduction, and the zero-current decision held off below MP's threshold with the dwell
re-arm (MP drive notes) let passive mode charge CL from zero: vout at 64 us reads 2.07, 1.63 and
2.56 V at tt, ss_cold and ff_hot in the start-up from vout = 0, with IL no lower than -4.9 mA in
passive mode (`signoff sim benches/stress/events.toml startup`, before MN's driver moved to
g5v0d10v5).

**Runs stall at a V2 crossing with current in L.** Every run that stopped early stopped at a V2
crossing with 8 to 60 mA still in L, where PWM at D = 0.40 and near its settled vout leaves
under 1.1 mA (sync bench). The freewheel device then holds vrect at -0.25 to -0.49 V, the
bridge's well-to-substrate junctions and PNPs start to conduct, and the time step falls to about
1e-17 s. The stop of the reset run at tt (see below) had only 8 to 18 mA in L. The start-up from
vout = 0 stopped this way in its first PWM microseconds, at 67.9 us at tt (IL 52 to 60 mA, vrect
down to -0.40 V) and at 71.8 us at ss_cold (IL 37 to 43 mA, vrect down to -0.38 V). With the
withdrawn fix above, passive mode ran as a choke-input rectifier with IL at 20 to 50 mA at every
crossing, and the start-up stopped at 61.9 us at tt (58.9 us with Gear integration) and at 6.9
us at ss_cold. The reset run at full output stops at 7.8 us in the same state, with MP turning
off slowly near zero current, which resembles the stress run's stop at D = 0.60, ss_cold. Open.

**Substrate current at the bench start.** The reset run at tt starts as the row benches do,
with pwm_en at 2 us while the transmitter ramps up and vout is still on its hold ramp. In its
first microseconds lx rose 0.68 V above MP's well (2.5 us), MP's PNP carried up to 39 mA and
the bridge's PNP on ac_p up to 127 mA into the substrate (3.7 us), with a mean of 5.2 mA over
the microsecond from 3 us. The row benches measure only their final 20 us and do not see it.
Open.

**vout above its rating at full output.** The stress run at D = 0.60, VPEAK = 3.0 V read vout up
to 5.23 V at ff_hot, above the 5.0 V pin rating and close to MP's 5.5 V gate rating. An
over-voltage comparator is built for it (spice/ovp.spice). It divides vout by 12 on 24 equal
res_high_po segments and compares it with half of vref. Above 4.8 V it pulls the ramp's enable
low, which resets the PWM latch and blanks MN, and MP then works as a diode as in passive mode.
Shorting one segment while tripped gives about 0.2 V of hysteresis. Its block bench
(`signoff sim benches/stress/events.toml ovp --corner CORNER`, schematic) reads:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trip, vout rising at 30 mV/us | 4.816 V | 4.813 V | 4.825 V |
| Release, vout falling at 30 mV/us | 4.601 V | 4.592 V | 4.615 V |
| Current from vdd | 2.97 uA | 1.70 uA | 3.45 uA |
| Current from vout at 4.4 V | 2.10 uA | 1.92 uA | 2.33 uA |

The block is not in the top level yet. With it wired between pwm_en and the ramp, d40_rl50 gave
the same figures as before at every corner except iq_ua, which rose by about 3 uA (84.7 uA at
tt, 71.4 uA at ss_cold, 107.5 uA at ff_hot). sync read 1.49, 1.80 and 2.14 deg and d32_rl50 at
ff_hot a PCE of 94.5%, but d32_rl50 at tt made no progress after 68.8 us and printed no figure,
so the wiring was taken out. d32_rl50 at ss_cold was not rerun.
The stress runs were not repeated with the block, so its action at D = 0.60, VPEAK = 3.0 V is
not simulated either. Open.

**Switching goes on after a link loss.** In the link-loss run at ff_hot, V2 fell from 3.0 V to
1.0 V within 2 us of the transmitter's stop and to 0.07 V 28 us later, but the synchronizers
fired on every crossing, MN kept pulsing at its duty from vd, and the sequencer's 80-clock
time-out never came. After each MN pulse MP turns on with lx at vout and almost no forward
current, so IL reverses at once and reaches -7 to -21 mA before the reverse-current comparator
turns MP off. lx then falls to -0.49 to -0.56 V through MN's body diode, against -0.3 V. A
missing-edge timer reset by each edge would not act here. Open.

**Reset from PWM.** In the reset run at tt, pwm_en fell at 50 us with vout at 2.52 V. V2 rose
from 2.55 V to 4.47 V within 1.3 us (ac_p at 4.46 V) and then held near 3.4 V while vout fell
through RL, so V2 did not run away. IL reversed by at most 15.9 mA before the comparator turned
MP off. The run stopped at 69.9 us at a V2 crossing (IL 8 to 18 mA, vrect down to -0.34 V), and
the same deck with the ovp block wired in ran to its end at 80 us with the same figures. The
reset at full output has no result, because its run stops at 7.8 us, before its reset at 24 us.

**Clamp and missing-edge timer not built.** No finished run put ac_p or ac_n above 4.5 V (the
largest is 4.46 V, reset at tt), but the reset at full output and the start-up at ff_hot, where
V2 can rise furthest, have no result, so the clamp stays open. The missing-edge timer would not
act in the link-loss run, because the synchronizer edges never stop there.

**Passive mode stalled the simulator at the V2 crossings.** A whole-circuit run held in passive
mode (the d40_rl50 body with pwm_en low, vout released at 30 us, tt) stopped at its section bound
at 38.9 us, on a synchronizer edge at a V2 crossing, with IL at 21 mA and vrect at -0.27 V. The
time step fell by factors of eight to 1e-17 s. These runs, each to 50 us at tt, told the cause
apart: at RL = 150 ohm, with less current at the crossings, it ran through. The schematic core
stopped at 17.9 us, the ramp's set gate with its pwm_en device moved next to set_b at 37.9 us,
itl4 = 100 at the same point and Gear integration one period later. Without the bridge's and MP's estimated PNPs it stopped at 4.9 us,
and without the estimated well-to-substrate diodes it ran through. Tried: each well diode reaches
vss through 20 ohm, an estimate of the substrate's spreading resistance to the taps. The passive
run at tt then ran through 50 us, but at ss_cold it stopped at 34.9 us, where MP had turned off at
zero current, lx rang down to -0.63 V and the reverse-current comparator's decision nodes toggled
on every step. In a whole sign-off run the same change stopped d40_rl50 and sync at tt at 6.8 us
and d32_rl50 at tt at 68.8 us, so it was withdrawn. The row benches at tt sit close to stalls at
those two points: a probe source added to the d40_rl50 body (IL from a B source) stopped it at
6.8 us too, and wiring in the ovp comparator stopped d32_rl50 at 68.8 us. Open
(event_runs_stall).

**Event runs with the switched freewheel.** With the switched freewheel, the forward decision
and ovp in the top level, every event run of `make events` reaches its end: the start-up from
vout = 0 at tt, ss_cold and ff_hot (140 us), the reset from D = 0.40 at tt (80 us), the reset at
full output (54 us) and the link loss at ff_hot. The lowest junction voltage of any of them is
-0.27 V (start-up at ff_hot) and the most negative IL -9.6 mA (link loss). What they still show
is in doc/protection-results.md and the open items: after the reset at full output MP stays off
as a diode should, so the link is left unloaded and V2 rises to 6.13 V, which makes the clamp
necessary; passive mode from vout = 0 leaves vout at 0.34 V (tt) and 0.03 V (ss_cold) after
64 us, which the reverse bench's passive case did not show; lx falls to -0.505 V after an MN
pulse during the link loss.

**Full-output decks ran at the corner's VPEAK.** The reset at full output and the stress run at
D = 0.60 set `.param vpeak=3.0` to raise the received amplitude, but signoff defines the corner's
vpeak after the deck and ngspice keeps the last definition, so both ran at 2.5 V (tt), 2.0 V
(ss_cold) and 3.0 V (ff_hot), as their vpeak_target node showed. Fix: whole.spice takes the run's
amplitude from vpeak_link, which defaults to the corner's vpeak, and those decks set
vpeak_link = 3.0 below their include. Their figures from before this change are figures at the
corner's VPEAK.

## Measures, stress ratings and ovp levels

**A save card in the run file dropped V2 from bare decks.** The whole-run figures vrect_min_v
and il_min_ma are printed by benches/board/transient.spice, which now saves the nodes that they
read. A deck whose only save card is that one keeps nothing else, so the first cut printed an
empty v2_max_v in a test deck that saved nothing of its own. Fix: the same card saves v(v2). IL
is read from the inductor's own branch current (l.xinductor.lboost#branch), so no sense source
is added to the power path. The saves do not move the time steps: sync at tt on the pgnd top
level stopped at 3.687 us after 4247 time points with and without them (node pgnd, time step
2.5e-21 s), and printed vrect_min_v = -0.267 V at the stop and il_min_ma = -3.65 mA.

**The stress table held off devices to the gate-source limit.** scripts/stress.py held the
gate-drain voltage of every g5v0d10v5 device to 5.5 V and named source and drain after the
schematic, so MN's 6.41 V from gate to drain at D = 0.60, ff_hot read as a break, while a
device whose channel terminals swap roles was rated on the wrong pair. Fix: the ratings are the
ranges in which the kit's models are valid (SKY130 PDK documentation, Device Details, sections
5.0V/10.5V NMOS FET and 5.0V/10.5V PMOS FET), 5.5 V from gate and body to source and 11.0 V from
gate and body to drain and from drain to source, with the source taken at each instant as the
lower channel terminal of an NMOS and the higher of a PMOS. vout is now held to 5.5 V against vss
with lx's overshoot counted, and vdd - pgnd and vdrv - pgnd to 1.98 V beside vdd - vss. The save
list lacked pgnd and is regenerated by `python3 scripts/stress.py saves RUN_FOLDER` from any
whole-circuit run folder of the current netlist. A net that a run did not save fails the report.

**ovp blanked MN at the M(0.6) row's own point.** With a trip at 4.8 V and a release at 4.6 V,
the block would blank MN at D = 0.60, RL = 150 ohm and VPEAK = 2.5 V, where VOUT is 4.85 to
5.0 V. The release must sit above that VOUT and its ripple, with the trip near 5.15 V. Two equal
segments below the tap and a 0.4 V reference give steps of 0.2 V at vout, so a whole number of
equal segments cannot place both levels. Fix: 23 equal segments above the tap set the ratio,
and a 0.32 segment on top and a 0.37 segment next to the tap, which the hysteresis switch
shorts, place the levels. The ovp bench (`signoff sim benches/stress/events.toml ovp --corner
CORNER`, schematic, vout ramped from 4.8 to 5.4 V and back at 30 mV/us) reads:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trip, vout rising | 5.155 V | 5.152 V | 5.165 V |
| Release, vout falling | 5.065 V | 5.056 V | 5.081 V |
| Hysteresis | 0.090 V | 0.096 V | 0.084 V |
| Current from vdd | 2.96 uA | 1.67 uA | 3.45 uA |
| Current from vout at 4.8 V | 2.14 uA | 1.96 uA | 2.37 uA |

## Clamp

The clamp on each AC terminal divides the terminal onto a tap (about 6.3 Mohm of res_high_po
with a matched MIM divider beside it), compares the tap with vref in a weak-inversion NMOS pair
on about 7 uA from vbn, and lets the pair's current pull a 250 kohm resistor down from the
terminal. A PMOS on that resistor drives the gate of a 2000 um g5v0d10v5 shunt to pgnd. The
drive stage and the shunt draw their current from the terminal, and only the pair's tail comes
from vdd. The figures below are from `signoff sim benches/stress/events.toml clamp --corner
CORNER`, schematic, from the block bench alone.

**A level from thresholds alone spreads too far.** The g5v0d10v5 thresholds at 0.1 uA per square
are 0.55, 0.70 and 0.82 V (NMOS) and 0.75, 0.91 and 1.05 V (PMOS) at ff_hot, tt and ss_cold. A
self-biased stack of four PMOS diodes over the shunt's threshold would put the level at 3.5 V at
ff_hot and 5.0 V at ss_cold, which the window between 3.8 V (leakage) and 5.0 V (clamped) cannot
hold. No such circuit was built. The clamp takes its level from vref through the divider ratio,
and so needs vdd and ibias, which every run of the rectifier has.

**A current mirror into the shunt gate leaked.** The first drive mirrored the pair's current
200 to 1 from the terminal into the gate resistor. It multiplied the pair's off-side current too,
and the terminal drew 16 to 35 uA at 3.8 V (tt, ff_hot). A resistor across the mirror's diode
removed the leakage but left the mirror's input node, 500 kohm against an 800 um gate, with a
time constant near 1 us. Fix: the pair's current goes into a 250 kohm resistor on the terminal,
and a 24 um PMOS on it drives the gate, so no node of the drive is both large and slow.

**The capacitive divider read low.** With 0.45 pF over 2.45 pF the tap reached 0.76 V on a
4.9 V peak, where the resistor ratio gives 0.89 V, because each resistor segment's own
capacitance to vss and the sense gate load the tap. The clamp then carried 1.6 mA at a 4.8 V
peak, where its DC curve gives about 100 mA (link bench at tt). Fix: 2 pF on top and a bottom cap
set by an AC run, so the ratio is flat within 1% from DC to 10 MHz at every corner.

**The drive lagged the peaks.** With 400 kohm and a 5 uA tail, the terminal rose 0.3 V past the
clamp level before the gate came up, and the shunt then pulled 300 mA out of C2 in a spike. Fix:
250 kohm on one vbn unit, which leaves an overshoot of about 0.08 V at each clamped peak and no
ringing.

**The simulator's node resistors moved the level.** The whole-circuit testbench sets rshunt =
1e9, which puts 1 Gohm from every node to ground. With nine divider segments those resistors took
about 2% of the divider's current, and the 1 mA point moved from 4.45 to 4.55 V (tt). Fix: three
long segments above the tap and one below, which leaves the shift under 1%.

**The bench ran at the corner's VPEAK.** signoff appends each corner's parameters after the deck,
and the last definition of a parameter holds, so a `.param vpeak=3.0` in a deck is overridden.
The first clamp run at tt drove the link with 2.0 V instead of 2.4 V and read a peak of 132 mA
where 254 mA was due. Fix: the bench gives the top of the range its own name, vpeak_top.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ac_p at 1 mA (clamp_onset_v) | 4.479 V | 4.521 V | 4.434 V |
| Current into ac_p at 3.8 V | 1.50 uA | 1.19 uA | 1.98 uA |
| Current into ac_p at 3.1 V | 0.571 uA | 0.509 uA | 0.754 uA |
| Peak clamp current, unloaded link at VPEAK = 3.0 V | 254 mA | 297 mA | 206 mA |
| ac_p at that current, DC (clamp_v_at_max) | 4.677 V | 4.674 V | 4.701 V |
| Largest V2 in the link run | 4.711 V | 4.706 V | 4.734 V |
| Current from vdd, both clamps | 14.3 uA | 13.0 uA | 15.3 uA |

The peak current comes from the transmitter's 4 us ramp, which rings the resonators above their
steady amplitude. Once the link has settled, each clamped peak carries about 100 to 150 mA. At
3.1 V most of the leakage is the divider's own current. In the link run the 1.8 V devices see
at most 1.81 V from drain to source (XSBP and XSBN at ff_hot) and vdd - vss (1.98 V) to the
body, the tap stays below 0.89 V, and the shunt's gate rises at most 1.98 V above pgnd.

In the top level the clamp sits on both terminals, with its shunt current returned through
pgnd. The reset at full output at tt, now at VPEAK = 3.0 V (see the note on vpeak_link under
Protections), reads a largest V2 of 4.85 V, vrect no lower than -0.27 V and IL no lower than
-10.9 mA (`signoff sim benches/stress/events.toml reset_full --corner tt`). Without the clamp the
same run had taken V2 to 6.13 V at the corner's 2.5 V. d40_rl50 at tt with the clamp reads
PF 0.966, Pout 128.8 mW and iq 124.3 uA, the clamps' tails adding 14 uA to iq. Before the clamp
was wired in, the reset at full output at ff_hot stopped at 8.76 us in its bench start, at a V2
crossing with both clamp gates below 0.09 V, and the run without the clamp stopped in the same
section at 9.76 us, so the stop is not the clamp's. That run is not part of `make events`.
