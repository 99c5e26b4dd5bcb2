# retimedrectifier

retimedrectifier is a PWM switching rectifier for the receiver of a 500 kHz near-field wireless
power link, on SKY130. A cross-coupled MOS bridge rectifies the resonator voltage V2 into vrect,
and an external inductor L with two switches (MN to vss, MP to vout) forms a boost stage that
restarts at every zero crossing of V2. Two transistor-level phase synchronizers find those
crossings, a ramp started by them sets MN's on-time, and the duty cycle D sets
M(D) = VOUT/VPEAK, ideally 2/(pi (1 - D)). Because the inductor current follows abs(V2), the
resonator sees a near-resistive load, with a power factor of at least 0.90 where a
peak-detection bridge stays near 0.6, and no DC-DC converter has to follow.

```
 TX --C1--L1 )k=0.5( L2 --+-- ac_p --+-----------+ vrect    L (board)   lx
                          C2         |  bridge   |--------^^^^^^------+---- MP ----+-- vout -- CL, RL
                          +-- ac_n --+-----------+                    |            |
                                |       |                             MN          drive: deadtime,
                             sync_p  sync_n  (core)                   |           shifter, drivers
                                |       |                            vss              ^
                              ps_p    ps_n --> one-shots, latch, ramp CC, E1 --> pwm -+
                                                  ^         |
                                                  |   pwm_comparator (core) <-- vd
                                               pwm_en      vref, ibias
```

## Results

Schematic simulations in ngspice with the sky130 device models. Each figure names the bench
that made it (`signoff sim signoff/retimedrectifier.toml BENCH --corner CORNER`) and its
corner. Nothing is drawn or extracted yet, and no figure comes from the model.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Power factor, D = 0.40, RL = 50 ohm | >= 0.90 | 0.957 | open | open | d40_rl50 |
| Output power, D = 0.40, RL = 50 ohm | >= 80 mW | 127 mW | | | d40_rl50 |
| M = VOUT/VPEAK, D = 0.40, RL = 50 ohm | | 1.007 | | | d40_rl50 |
| Rectifier PCE, D = 0.40, RL = 50 ohm | | 94.3% | | | d40_rl50 |
| Control current from vdd | <= 200 uA | 56 uA | | | d40_rl50 |
| Rectifier PCE, D = 0.32, RL = 50 ohm | >= 75% | open | open | open | d32_rl50 |
| M(0.6), RL = 150 ohm | >= 1.4 | open | | | d60_rl150 |
| Synchronizer lag | <= 8 deg | 0.28 deg | 5.6 deg | open | sync |
| Trip difference, sigma of 30 samples | <= 20 mV | 2.95 mV | | | trip |
| Gate non-overlap, shortest | >= 3 ns | 6.69 ns | 8.45 ns | 5.78 ns | deadtime |
| Gate non-overlap, longest | <= 15 ns | 7.91 ns | 9.79 ns | 6.81 ns | deadtime |
| Bridge conduction-weighted resistance | <= 0.8 ohm (plan) | 0.558 ohm | 0.599 ohm | 0.565 ohm | bridge |

The whole-circuit and trip figures come from `signoff run signoff/retimedrectifier.toml` on this
revision's netlists. The bridge row comes from the bridge block bench. An entry marked open is
not met yet and is listed in signoff/pending with its reason. At ss_cold the PWM does not start
in the whole circuit, and at ff_hot the whole-circuit run stalls near the crossings, so those
figures are not printed yet.

Only a run of `signoff run` that ends with **SIGNOFF PASS** is signed off. The rectifier is not:
every row that is not met yet, and every part that is not built, stands in
[signoff/pending](signoff/pending) with its reason, and CI ends with SIGNOFF OPEN.

## Use

You need the sign-off command `signoff` (installed on the machine, not part of this project),
ngspice, Python 3 and the sky130A PDK under `$PDK_ROOT`. Both commands below check for them
and install the Debian packages that are missing.

| Command | What it does |
|---|---|
| `make main` | Simulates the whole rectifier at D = 0.40, RL = 50 ohm at the typical corner and prints its figures (about 4 minutes on one core). `make main CORNER=ss_cold` picks another corner. |
| `make test` | Runs the measure tests, then `signoff run` on every configuration in signoff/, and prints the open items. CI runs exactly this. It took 33 minutes on 8 cores (88 CPU-minutes), most of it in two whole-circuit runs that reach signoff's time-out. |

`make blocks` runs the block benches (bridge, switches, syncblock, comparator, ramp) at every
corner and writes doc/block-results.md.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| ac_p, ac_n | inout | -0.8 to 5.0 V | resonator terminals, V2 = V(ac_p) - V(ac_n) |
| vrect | output | power | bridge output, to the external L |
| lx | inout | power | switch node, the other end of L |
| vout | output | at most 5.0 V | output to CL and RL |
| vss | ground | | one ground for power and control |
| vdd | supply | 1.62 to 1.98 V | control supply |
| vdrv | supply | equal to vdd | MN driver supply, kept apart so that gate charge stays out of vdd |
| vd | input | 0 to 0.48 V | duty control, D = vd / vref plus fixed delays |
| vref | input | 0.8 V | ramp full scale |
| ibias | input | 10 uA into the pin | bias reference |
| pwm_en | input | 1.8 V logic | 0 selects passive-diode mode, 1 the PWM |
| ps_p, ps_n | output | 1.8 V logic | synchronizer outputs |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level retimedrectifier.spice |
| benches/ | ngspice testbenches; benches/board/ holds the link, L, CL, RL, the bench loops and the measures |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | measure tests (tests/run_tests.py), their decks in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review, design notes and block results |
