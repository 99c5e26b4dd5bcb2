# retimedrectifier datasheet

retimedrectifier is a PWM switching rectifier for the receiver of a 500 kHz near-field wireless
power link, on SKY130. It takes the voltage V2 of the receiver's parallel L2C2 resonator and
delivers a DC output VOUT with no DC-DC converter behind it. The duty cycle D sets the ratio
M(D) = VOUT/VPEAK, from below 1 up to about 1.6, and the inductor current follows abs(V2), so the
resonator sees a near-resistive load with a power factor of at least 0.90.

## How it works

A cross-coupled MOS bridge rectifies V2 into vrect. An external inductor L runs from vrect to the
switch node lx, where MN switches lx to pgnd and MP passes the inductor current to vout. Together
they form a boost stage that restarts at every zero crossing of V2. The power path returns through
pgnd, the control blocks and the substrate through vss, and the two grounds meet on the board.

Two phase synchronizers find the crossings, one for each half cycle. Each holds a capacitor at a
diode-connected threshold while charge accumulates, and a mirrored pair trips when its input rises
past that threshold. Each edge of ps_p or ps_n sets the PWM latch and starts the ramp, and MN
conducts until the two-stage PWM comparator finds the ramp at vd. The ramp's slope, and with it D
at a given vd, changes with process, supply and temperature. vd = 0.29 V gives D = 0.40 at tt
only, so set vd at each corner for the D that you need. A non-overlap generator, a level shifter
and tapered drivers turn MN and MP on in turn.

Near each crossing the bridge's channels run out of gate drive while L still carries current.
A comparator referenced to pgnd then switches a 4000 um freewheel device from vrect to pgnd fully
on, so vrect stays within about 0.15 V of ground and no substrate junction conducts, and switches
it off once the bridge takes the current back. MP's gate and its well are driven from
max(vout, vdd), so MP is controlled from vout = 0. MP turns on after MN only once lx has risen
about 0.5 V above vout, and a zero-current comparator opens it within 18 ns of IL's zero, with at
most 6.6 mA of reverse current (reverse bench). These figures are for nominal devices. With the
untrimmed mismatch of the sense pair, the decision can open MP well before IL's zero, or only
after a reverse current has built up, in passive mode as well, so some charge can flow back from
CL into the link.
An over-voltage comparator on vout clears the PWM above 5.15 V and releases it at 5.06 V. A
shunt clamp on each terminal, referenced to vref, takes current into pgnd above about 4.5 V (1 mA
at 4.43 to 4.52 V over the corners, clamp bench) and holds V2 below about 4.85 V where the link is
left unloaded, as after a reset at full output. It draws at most 2 uA from a terminal at 3.8 V.

With a loss resistance R in the power path (bridge, switches, L's DCR and bond wires),

    M(D) = (2/pi) (1 - D) / ((1 - D)^2 + R/RL)

which is 2/(pi (1 - D)) for a lossless stage: 1.0 at D = 0.363 and 1.59 at D = 0.60.

## Modes

| Mode | pwm_en | MN | MP | M |
|---|---|---|---|---|
| Passive diode | 0 | off | on only while lx is above vout | about 2/pi, less the bridge drop |
| PWM | 1 | on for D of each half period, from each synchronizer edge | on after MN's turn-off once lx is above vout, off near IL's zero | M(D) |

After reset the start-up sequencer (rtl/sequencer.sv) holds pwm_en low for exactly 32
synchronizer periods (64 us), counted on ps_p, and then raises it. The first MN pulse starts at
the next synchronizer edge. When no ps_p edge arrives for 80 clocks of its 10 MHz clock (four
V2 periods), it clears pwm_en and counts again.

Note these limits of the present revision, each with its runs in the open items:
- At ss_cold the bench start of the D = 0.40 run and the start-up from vout = 0 take vrect or a
  terminal to -0.31 to -0.32 V against vss for a moment while V2 is still small, against -0.3 V.
- lx rises up to 0.59 V above MP's well at MN's turn-off with vout at 1.2 V or below, against the
  plan's 0.3 V.
- At ff_hot, where the supplies sit at the 1.8 V devices' 1.98 V rating, vdd - vss reaches
  1.99 V at MP's edges and many 1.8 V devices of MP's drive and the ramp are kicked 10 to 200 mV
  past a rail by fast edges. MN's driver is g5v0d10v5 and sees no such limit.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| ac_p, ac_n | inout | -0.3 to 5.0 V | resonator terminals, V2 = V(ac_p) - V(ac_n) |
| vrect | output | power | bridge output, to the external L |
| lx | inout | power | switch node, the other end of L |
| vout | output | at most 5.15 V (ovp trip). lx rises above vout at each MN turn-off, so max(lx, vout) exceeds 5.5 V at D = 0.60, RL = 150 ohm. | output to CL and RL |
| pgnd | ground | | power ground: MN, the bridge's low side and its freewheel |
| vss | ground | | control ground and substrate, joined to pgnd on the board only |
| vdd | supply | 1.62 to 1.98 V | control supply. vdd and vdrv must be within their range before the link delivers power to ac_p and ac_n. If the link comes first, vrect and the terminals fall below -0.3 V while vdd is low. |
| vdrv | supply | equal to vdd | supply of MN's driver and the freewheel's comparator, decoupled on chip to pgnd. vdd and vdrv must be within their range before the link delivers power to ac_p and ac_n. If the link comes first, vrect and the terminals fall below -0.3 V while vdd is low. |
| vd | input | 0 to 0.48 V | duty control. D = vd/vref plus fixed delays at tt. A vd low enough that the pulse ends within the 100 ns blanking gives no MN pulse, and the rectifier then runs in passive-diode mode. |
| vref | input | 0.8 V | ramp full scale |
| ibias | input | 10 uA into the pin | bias reference for every block |
| pwm_en | input | 1.8 V logic | 0 selects passive-diode mode, 1 the PWM; driven by the sequencer |
| ps_p, ps_n | output | 1.8 V logic | synchronizer outputs, to the sequencer and for test |

The sequencer is a separate digital block with its own pins:

| Pin | Direction | Function |
|---|---|---|
| clk | input | 10 MHz clock |
| rst_n | input | reset, asserted low, asynchronous assert and synchronous release |
| ps_p | input | positive synchronizer output, asynchronous to clk |
| pwm_en | output | to the rectifier's pwm_en |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Link frequency | | 500 | | kHz |
| VPEAK, peak of V2 | 2.0 | 2.5 | 3.0 | V |
| vdd, vdrv | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| vd | 0 | | 0.48 | V |
| VOUT | | | 5.15 (ovp trip) | V |

vdd and vdrv must be within their range before the link delivers power to ac_p and ac_n. If the
link comes first, vrect and the terminals fall below -0.3 V while vdd is low.

## Board parts

The IP needs these parts outside the die. The testbenches model them in benches/board/.

| Part | Value | Note |
|---|---|---|
| L | 4.7 uH, 0.1 ohm DCR | between vrect and lx; sets the inductor current near zero at each crossing |
| CL | 1 uF, 10 mohm ESR | on vout |
| L2, C2 | 4.48 uH (Q = 20), 22 nF | receiver resonator, with C2 across the coil |
| Bond wires | 1 nH, 30 mohm | on every power and supply pad (vdd, vdrv, pgnd, vss) |

## Results

The figures come from the CI run of commit 190bead: `.ci/run` on a clean clone with an empty HOME, 8
cores, 92.7 minutes and 595 CPU-minutes (user plus system), which ended SIGNOFF PASS for core and
SIGNOFF OPEN for retimedrectifier with 17 of 18 rows and all three planted faults caught. Each
figure is the one that run printed for its bench and corner. The rows' limits are the
specification's. The Source column says where a figure comes from: sch means the blocks'
hand-written netlists, ext means that the drawn core is simulated from its capacitance extraction
while the other blocks stay schematic, model means the real-number model, and RTL or routed means
the sequencer. You can run any bench alone with `signoff sim signoff/retimedrectifier.toml BENCH
--corner CORNER`.

| Figure | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| Power factor, D = 0.40, RL = 50 ohm | >= 0.90 | 0.966 | 0.961 | 0.967 | ext | d40_rl50 |
| Output power, D = 0.40, RL = 50 ohm | >= 80 mW at tt | 129.0 mW | 82.7 mW | 187.9 mW | ext | d40_rl50 |
| PWM cycles in the final ten V2 periods | 20 | 20 | 20 | 20 | ext | d40_rl50 |
| Control current from vdd | <= 200 uA at tt | 125.3 uA | 107.0 uA | 153.0 uA | ext | d40_rl50 |
| M = VOUT/VPEAK, D = 0.40, RL = 50 ohm | | 1.016 | 1.017 | 1.017 | ext | d40_rl50 |
| Rectifier PCE, D = 0.40, RL = 50 ohm | | 94.3% | 93.4% | 94.2% | ext | d40_rl50 |
| Rectifier PCE, D = 0.32, RL = 50 ohm | >= 75% | 95.0% | 94.2% | 94.8% | ext | d32_rl50 |
| Power factor, D = 0.32, RL = 50 ohm | | 0.974 | 0.971 | 0.976 | ext | d32_rl50 |
| M(0.6), RL = 150 ohm, VPEAK = 2.5 V | >= 1.4 at tt | no figure (open) | | | ext | d60_rl150 |
| Synchronizer lag, worst of both | <= 8 deg | 1.74 deg | 3.10 deg | 2.15 deg | ext | sync |
| Trip difference, sigma of 30 samples | <= 20 mV | 2.91 mV | | | ext | trip |
| Gate non-overlap, shortest over vout | >= 3 ns | 6.99 ns | 9.30 ns | 6.02 ns | sch | deadtime |
| Gate non-overlap, longest over vout | <= 15 ns | 9.34 ns | 13.24 ns | 7.76 ns | sch | deadtime |
| Model VOUT against the transistors, D = 0.40 | <= 3% | 1.49% | 2.85% | 1.15% | model, ext | model |
| Passive periods after reset | 32 | 32 | 32 | 32 | ext, RTL | startup |
| M at the end of the start-up run | >= 0.90 | 1.015 | 1.017 | 1.017 | ext, RTL | startup |
| Failed checks of the sequencer's testbench | 0 | 0 | | | RTL, model | logic |
| Unknown outputs after reset | 0 | 0 | | | RTL | logic |
| Worst slack, slow corner, 5% derate | >= 0 ns | 0.863 ns | | | routed | flow |
| Worst slack, fast corner, 5% derate | >= 0 ns | 0.107 ns | | | routed | flow |
| Routing, DRC and antenna violations | 0 | 0 | | | routed | flow |
| Lowest of vrect, ac_p, ac_n against vss, D = 0.40 run | | -0.125 V | -0.308 V | -0.129 V | ext | d40_rl50 |
| Most negative IL, D = 0.40 run | | -8.4 mA | -7.9 mA | -9.1 mA | ext | d40_rl50 |
| Largest V2 of the D = 0.40 run | | 2.55 V | 2.06 V | 3.07 V | ext | d40_rl50 |
| Power factor, stretch | >= 0.97 at tt | 0.966 (missed) | | | ext | d40_rl50 |
| PCE at D = 0.32, stretch | >= 85% at tt | 95.0% | | | ext | d32_rl50 |

The D = 0.60 run at tt prints no figure (see the README and the open items). The sequencer's figures
come from its RTL in Icarus and from the flow's routed layout, timed by OpenSTA with the flow's
extracted parasitics. The largest V2 of any row run is 4.36 V, in the start-up run at ff_hot (the
run prints no time for it).

## Curves

The model's curves take each corner's parameters from the block benches (bridge, switches,
deadtime, ramp and syncblock, schematic) of the previous revision, before the switched freewheel
and the forward decision, and come from `make model-curves`, which also writes
the tables in [model-results.md](model-results.md). M(D) describes a stage in continuous
conduction. At RL = 150 ohm most points leave it, so the real M there is higher than the curve
(the table marks those points).

![M(D) from the model](model-m.png)

![PF from the model](model-pf.png)

![PCE from the model](model-pce.png)

The waveforms around a V2 crossing come from `make plots` (bench crossing, D = 0.40,
RL = 50 ohm, tt, core extracted, the last two V2 periods of a 100 us run), run on the previous
revision and not yet repeated. IL follows abs(V2)
and returns to near zero at each crossing, so the link current i2 stays in phase with V2.
Each synchronizer edge comes 8 to 10 ns after its crossing (about 1.6 deg).

![V2, IL and the gates around a crossing](crossing-waves.png)

## Layout

The core (both synchronizers and the PWM comparator) is drawn by layout/core.py with klayout.db.
Each synchronizer's matched devices are placed in common centroid with dummies, and the
comparator's input pair as a cross-quad. signoff/core.toml checks it with DRC (KLayout and Magic)
and LVS, and simulates its trip difference from the extraction. The image comes from
`make layout-image`.

![Core layout](core-layout.png)

## Open items

Every row that is not met and every part that is not finished stands in
[signoff/pending](../signoff/pending) with its reason, and the design notes
([design-notes.md](design-notes.md)) keep each failure with its cause and fix. Only a sign-off
run that ends with SIGNOFF PASS is signed off, and this one is not.
