# retimedrectifier

retimedrectifier is a PWM switching rectifier for the receiver of a 500 kHz near-field wireless
power link, on SKY130. A cross-coupled MOS bridge rectifies the resonator voltage V2 into vrect,
and an external inductor L with two switches (MN to pgnd, MP to vout) forms a boost stage that
restarts at every zero crossing of V2. Two transistor-level phase synchronizers find those
crossings, a ramp started by them sets MN's on-time, and the duty cycle D sets
M(D) = VOUT/VPEAK, ideally 2/(pi (1 - D)). Because the inductor current follows abs(V2), the
resonator sees a near-resistive load, with a power factor of at least 0.90 where a
peak-detection bridge stays near 0.6, and no DC-DC converter has to follow.

```
 TX --C1--L1 )k=0.5( L2 --+-- ac_p --+-----------+ vrect    L (board)   lx
                          C2         |  bridge   |--------^^^^^^------+---- MP ----+-- vout -- CL, RL
                          +-- ac_n --+-----------+                    |  (well sw) |
                                |       |   freewheel vrect-pgnd      MN          ovp (trip 5.15 V)
                                |       |   clamps ac_p, ac_n-pgnd    |            |
                             sync_p  sync_n  (core)                   |            |
                                |       |                            pgnd      drive: deadtime,
                              ps_p    ps_n --> one-shots, latch, ramp CC, E1 --> shifter, drivers,
                                |                 ^         |                 forward and reverse
                                |              enable  pwm_comparator (core)  decisions of MP
                                |                 |          ^ vd, vref, ibias
                   sequencer (rtl/sequencer.sv) --+-- pwm_en (through ovp)
                       clk, rst_n
```

The power path returns through pgnd (MN, the bridge's low side and its freewheel), and the
control blocks and the substrate through vss, each on its own bond wire. At every V2 crossing a
pgnd-referenced comparator switches a freewheel device from vrect to pgnd on while vrect is below
pgnd, so vrect and the terminals stay near ground. MP turns on only after lx has risen above vout
and opens near zero current, so it works as a diode in passive mode from vout = 0. Its
zero-current decision is not trimmed, so with mismatch some charge can flow back from CL into the
link. Where the link is left unloaded (a reset at full output), a shunt clamp on each terminal
holds it below about 4.7 V. The start-up sequencer (rtl/sequencer.sv,
[doc/sequencer.md](doc/sequencer.md)) holds the rectifier in passive-diode mode for 32
synchronizer periods after reset and then enables the PWM, through the over-voltage comparator.
A real-number SystemVerilog model (model/rectifier.sv) gives M(D), PF and efficiency from the
block benches' figures. The user guide with pins, ranges, every row at each corner and the
curves is the datasheet, [doc/datasheet.md](doc/datasheet.md).

## Results

The table gives each locked row at each corner. Each figure names its bench (run it with `signoff
sim signoff/retimedrectifier.toml BENCH --corner CORNER`) and says where it comes from: schematic
(sch) means the blocks' hand-written netlists, extracted (ext) means that the drawn core is
simulated from its capacitance extraction of build/gds/core.gds (written by Magic) while the other
blocks stay schematic, model means the real-number model (model/rectifier.sv), and RTL or routed
means the sequencer. signoff's own table marks every row of this models configuration "on the
schematic", whatever netlist a cell was simulated from. The figures come from the CI run of commit
190bead: `.ci/run` on a clean clone with an empty HOME, 8 cores, 92.7 minutes and 595 CPU-minutes
(user plus system), which ended SIGNOFF PASS for core and SIGNOFF OPEN for retimedrectifier with 17
of 18 rows and all three planted faults caught. Each figure is the one that run printed for its
bench and corner.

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

The lowest junction voltage at ss_cold (-0.31 V) comes in the bench start of the D = 0.40 run,
while V2 is still small; from the first microseconds on it stays above -0.20 V. The D = 0.60 run
at tt goes through its 100 us but its VPEAK reads 2.16 V and vout still drifts by 2.2%, so it
prints no M. Both stand in the open items.

Only a run of `signoff run` that ends with **SIGNOFF PASS** is signed off. The rectifier is not:
every row that is not met yet, and every part that is not built, stands in
[signoff/pending](signoff/pending) with its reason, and CI ends with SIGNOFF OPEN.

The core (both synchronizers and the PWM comparator) is drawn by layout/core.py and signed off on
its own by signoff/core.toml: DRC (KLayout and Magic) and LVS clean, 88.6 x 95.5 um (8458 um2),
and a trip-difference sigma of 2.91 mV over 30 mismatch samples on the extraction.

![Core layout](doc/core-layout.png)

## Use

You need the sign-off command `signoff` (installed on the machine, not part of this project),
ngspice, Icarus Verilog with ngspice's d_cosim library, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with the klayout and matplotlib modules, and
the sky130A PDK under `$PDK_ROOT`. Both commands below check for them, install the Debian
packages that are missing, and install the Python modules from PyPI where they are missing.

| Command | What it does |
|---|---|
| `make main` | Draws the core and simulates the whole rectifier at D = 0.40, RL = 50 ohm at the typical corner, with the core extracted, and prints its figures (about 23 minutes on a free core: d40_rl50 at tt took 1366 s, 14 CPU-seconds a simulated microsecond, in a run of this revision). `make main CORNER=ss_cold` picks another corner. |
| `make test` | Runs the measure tests, draws the core, then `signoff run` on every configuration in signoff/, and prints the open items. CI runs exactly this: 92.7 minutes on 8 cores and 595 CPU-minutes in the CI run of commit 190bead, four times the 150 CPU-minute budget (design review row 33). |

Other targets write records that CI does not run:

| Command | What it does |
|---|---|
| `make layout` | Draws the core into build/gds/core.gds. |
| `make layout-image` | Redraws doc/core-layout.png from the GDS. |
| `make crossings` | Runs the block benches at the crossing corners (fast and hot at 1.62 V, slow and hot, and passives against transistors) and writes doc/crossing-results.md. |
| `make blocks` | Runs the block benches at the three locked corners and writes doc/block-results.md. |
| `make stress` | Runs the whole rectifier at D = 0.40 and at D = 0.60, RL = 150 ohm with VPEAK = 3.0 V at every corner and writes each MOSFET's worst terminal voltages against the PDK's ratings to doc/stress-results.md. |
| `make events` | Runs the start-up from VOUT = 0, a reset at D = 0.40 and at full output, and a link loss at ff_hot, and writes doc/protection-results.md. |
| `make model-curves` | Runs the block benches at each corner and writes the model's M(D), PF and PCE curves (doc/model-*.png, doc/model-results.md). |
| `make model-check` | Runs four whole-circuit points at tt and compares each with the model in doc/model-results.md. |
| `make plots` | Runs the whole rectifier at tt and redraws doc/crossing-waves.png. |
| `make logic`, `make flow` | Run the sequencer's Icarus testbenches and its OpenROAD flow alone (`make cosim` builds the sequencer's co-simulation image). |
## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| ac_p, ac_n | inout | -0.3 to 5.0 V | resonator terminals, V2 = V(ac_p) - V(ac_n) |
| vrect | output | power | bridge output, to the external L |
| lx | inout | power | switch node, the other end of L |
| vout | output | at most 5.15 V (ovp trip). lx rises above vout at each MN turn-off, so max(lx, vout) exceeds 5.5 V at D = 0.60, RL = 150 ohm. | output to CL and RL; ovp blanks MN above 5.15 V and releases at 5.06 V |
| pgnd | ground | | power ground: MN, the bridge's low side and its freewheel, on its own bond wire |
| vss | ground | | control ground and substrate, on its own bond wire, joined to pgnd on the board only |
| vdd | supply | 1.62 to 1.98 V | control supply. vdd and vdrv must be within their range before the link delivers power to ac_p and ac_n. If the link comes first, vrect and the terminals fall below -0.3 V while vdd is low. |
| vdrv | supply | equal to vdd | supply of MN's driver and the freewheel's comparator, decoupled on chip to pgnd (220 pF) so that gate charge stays out of vdd. vdd and vdrv must be within their range before the link delivers power to ac_p and ac_n. If the link comes first, vrect and the terminals fall below -0.3 V while vdd is low. |
| vd | input | 0 to 0.48 V | duty control. D = vd/vref plus fixed delays at tt. A vd low enough that the pulse ends within the 100 ns blanking gives no MN pulse, and the rectifier then runs in passive-diode mode. |
| vref | input | 0.8 V | ramp full scale |
| ibias | input | 10 uA into the pin | bias reference |
| pwm_en | input | 1.8 V logic | 0 selects passive-diode mode, 1 the PWM |
| ps_p, ps_n | output | 1.8 V logic | synchronizer outputs |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, the core wrapper core.spice and the top level retimedrectifier.spice |
| layout/ | core.py, which draws the core with klayout.db, and image.py for its picture |
| benches/ | ngspice testbenches; benches/board/ holds the link, L, CL, RL, the bench start, the bounded transient and the measures; benches/crossings/ the configuration of the crossing corners |
| signoff/ | the sign-off configurations (retimedrectifier.toml for the rows, core.toml for the drawn core), the locked limits and the open items |
| scripts/ | set-up and the generators of the recorded tables |
| tests/ | measure tests (tests/run_tests.py), their decks in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review, design notes, recorded results and plots |
