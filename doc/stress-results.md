# Voltage stress

The stress runs simulate the whole rectifier as the row benches do, with the drawn core from its extraction, and keep the voltage of every MOSFET terminal. The worst absolute voltage of each terminal pair over a run is compared with its rating. A 1.8 V device is held to 1.98 V on every pair. A g5v0d10v5 device is held to the ranges in which the kit's models are valid (SKY130 PDK documentation, Device Details, sections 5.0V/10.5V NMOS FET and 5.0V/10.5V PMOS FET): 5.5 V from gate to source, 11.0 V from gate to drain and from drain to source, 5.5 V from body to source and 11.0 V from body to drain. The source is taken at each instant as the channel terminal at the lower voltage for an NMOS and at the higher for a PMOS, so the gate-drain voltage of an off device may reach its VDS. The body pairs are given only where the body is not tied to a channel terminal. Device names are those of the schematic below the rectifier instance, and the fingers of an extracted device count as one.

The higher of vout and lx against vss is compared with 5.5 V, the gate-source limit of MP and the vout-domain devices, whose gates can be pulled to vss. ovp acts on vout alone, with its trip at 5.15 V, and lx rises above vout at each MN turn-off, so max(lx, vout) exceeds 5.5 V at D = 0.60, RL = 150 ohm. The gate-source voltages of those devices are in the tables below. V(vdd) - V(vss), V(vdd) - V(pgnd), V(vdrv) - V(pgnd) must each stay at or below 1.98 V, because 1.8 V devices sit across them.

You regenerate this file with `make stress`, which runs the benches of benches/stress/stress.toml at every corner into build/stress and then `python3 scripts/stress.py report --markdown doc/stress-results.md`. Do not edit it by hand.

## Runs

Duty, VPEAK (pi/2 times the mean of |V2|) and VOUT are the means over the final 20 us of a run, or over its second half where it stopped early. A stress run needs no trim to hold, only a run that got through, and a run that stops gives its worst voltages up to the time that it reached. vrect_min_v (the lowest of vrect, ac_p and ac_n against vss) and il_min_ma (the most negative current in L) are printed by the deck over the whole run.

| Run | Corner | Condition | Time points | Reached | Duty | VPEAK | VOUT | Largest \|V2\| | vrect_min_v | il_min_ma | Notes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| stress_d40_rl50 | tt | D = 0.40, RL = 50 ohm, VPEAK of the corner | 143605 | 100.0 us | 0.400 | 2.500 V | 2.538 V | 2.55 V at 31.280 us | -0.130 V | -8.4 mA |  |
| stress_d40_rl50 | ss_cold | D = 0.40, RL = 50 ohm, VPEAK of the corner | 140537 | 100.0 us | 0.400 | 2.001 V | 2.031 V | 2.05 V at 19.225 us | -0.434 V | -7.8 mA |  |
| stress_d40_rl50 | ff_hot | D = 0.40, RL = 50 ohm, VPEAK of the corner | 142370 | 100.0 us | 0.400 | 3.012 V | 3.062 V | 3.07 V at 7.306 us | -0.143 V | -9.1 mA |  |
| stress_d60_rl150 | ss_cold | D = 0.60, RL = 150 ohm, VPEAK = 3.0 V, pwm_en at 3 us | 13388 | 4.5 us | 0.279 | 1.518 V | 1.189 V | 1.77 V at 4.282 us | -0.647 V | -1.3 mA | the section before 6.00022E-06 s took more than 10000 time points, the run stops at 4.51018E-06 s |

## Worst voltage of each device kind

Each cell gives the worst voltage over the kind's devices and the device that has it.

### nfet_01v8

| Run | \|VGS\| (max 1.98 V) | \|VGD\| (max 1.98 V) | \|VDS\| (max 1.98 V) | \|VBS\| (max 1.98 V) | \|VBD\| (max 1.98 V) |
|---|---|---|---|---|---|
| d40_rl50 tt | 1.96 V, xdrive.xdeadtime.xdnn | 1.96 V, xdrive.xdeadtime.xdnn | 2.28 V **over**, xdrive.xreverse.xbna | 1.67 V, xramp.xblga | 1.89 V, xdrive.xreverse.xbna |
| d40_rl50 ss_cold | 1.81 V, xdrive.xdeadtime.xdnn | 1.81 V, xdrive.xdeadtime.xdnn | 2.08 V **over**, xdrive.xreverse.xbna | 1.37 V, xcore.xsync_p.xs1 | 1.70 V, xramp.xsta |
| d40_rl50 ff_hot | 2.14 V **over**, xdrive.xreverse.xanc | 2.17 V **over**, xdrive.xreverse.xfn | 2.40 V **over**, xdrive.xreverse.xbna | 1.79 V, xdrive.xdeadtime.xgpa | 2.08 V **over**, xdrive.xreverse.xbna |
| d60_rl150 ss_cold | 1.81 V, xdrive.xdeadtime.xdnn | 1.81 V, xdrive.xdeadtime.xdnn | 1.87 V, xdrive.xreverse.xbna | 1.38 V, xcore.xsync_p.xs1 | 1.69 V, xramp.xsta |

### pfet_01v8

| Run | \|VGS\| (max 1.98 V) | \|VGD\| (max 1.98 V) | \|VDS\| (max 1.98 V) | \|VBS\| (max 1.98 V) | \|VBD\| (max 1.98 V) |
|---|---|---|---|---|---|
| d40_rl50 tt | 1.94 V, xdrive.xreverse.xbpc | 1.96 V, xdrive.xdeadtime.xdnp | 2.02 V **over**, xramp.xbkc | 1.67 V, xramp.xrsc | 1.98 V **over**, xdrive.xreverse.xbpc |
| d40_rl50 ss_cold | 1.81 V, xdrive.xdeadtime.xdnp | 1.81 V, xdrive.xdeadtime.xdnp | 1.84 V, xramp.xbkc | 1.57 V, xdrive.xreverse.xkpe | 1.84 V, xdrive.xreverse.xbpc |
| d40_rl50 ff_hot | 2.14 V **over**, xdrive.xreverse.xbpc | 2.14 V **over**, xdrive.xreverse.xapc | 2.15 V **over**, xramp.xbkc | 1.64 V, xramp.xrsc | 2.13 V **over**, xdrive.xreverse.xbpc |
| d60_rl150 ss_cold | 1.78 V, xdrive.xdriver.xmn3p | 1.81 V, xdrive.xdeadtime.xdnp | 1.90 V, xdrive.xreverse.xkpe | 1.62 V, xramp.xrsc | 1.83 V, xdrive.xreverse.xbpc |

### nfet_g5v0d10v5

| Run | \|VGS\| (max 5.50 V) | \|VGD\| (max 11.00 V) | \|VDS\| (max 11.00 V) | \|VBS\| (max 5.50 V) | \|VBD\| (max 11.00 V) |
|---|---|---|---|---|---|
| d40_rl50 tt | 2.86 V, xdrive.xdriver.xspn | 3.89 V, xswitches.xmn | 4.02 V, xswitches.xmn | 1.84 V, xdrive.xdriver.xpdc | 3.94 V, xswitches.xmn |
| d40_rl50 ss_cold | 2.39 V, xbridge.xmnn | 3.40 V, xswitches.xmn | 3.57 V, xswitches.xmn | 1.66 V, xbridge.xmcs | 3.50 V, xswitches.xmn |
| d40_rl50 ff_hot | 3.44 V, xdrive.xdriver.xspn | 4.30 V, xswitches.xmn | 4.53 V, xswitches.xmn | 2.44 V, xdrive.xdriver.xpdc | 4.42 V, xswitches.xmn |
| d60_rl150 ss_cold | 2.02 V, xbridge.xmnp | 2.11 V, xbridge.xmi1n | 2.02 V, xswitches.xmn | 1.62 V, xbridge.xmcs | 2.02 V, xswitches.xmn |

### pfet_g5v0d10v5

| Run | \|VGS\| (max 5.50 V) | \|VGD\| (max 11.00 V) | \|VDS\| (max 11.00 V) | \|VBS\| (max 5.50 V) | \|VBD\| (max 11.00 V) |
|---|---|---|---|---|---|
| d40_rl50 tt | 3.12 V, xdrive.xshifter.xmpb | 3.11 V, xswitches.xmp | 3.12 V, xdrive.xshifter.xmpa | 2.23 V, xbridge.xspp | 3.10 V, xswitches.xmp |
| d40_rl50 ss_cold | 2.78 V, xdrive.xreverse.xso | 2.68 V, xswitches.xmp | 2.67 V, xswitches.xmp | 1.90 V, xbridge.xspp | 2.66 V, xswitches.xmp |
| d40_rl50 ff_hot | 3.58 V, xdrive.xshifter.xmpb | 3.53 V, xswitches.xmp | 3.58 V, xdrive.xshifter.xmpa | 2.48 V, xbridge.xspp | 3.52 V, xswitches.xmp |
| d60_rl150 ss_cold | 2.19 V, xdrive.xshifter.xmpb | 2.11 V, xbridge.xmch | 2.19 V, xdrive.xshifter.xmpa | 1.46 V, xbridge.xspn | 2.11 V, xbridge.xmch |

## Switch node and output

MP turns off where gp rises through half of max(vout, vdd), and MN where gn falls through half of vdd. The turn-off figures take the largest V(lx) - V(well) from 5 ns before to 60 ns after each such edge, over the whole run or from 30 us, where vout runs free of the testbench's hold.

| Run | Largest vout | max(V(vout), V(lx)) - V(vss) (max 5.5 V) | lx above vout | lx below vss | lx above well | at MP turn-off | at MP turn-off from 30 us | at MN turn-off |
|---|---|---|---|---|---|---|---|---|
| d40_rl50 tt | 2.64 V at 30.222 us | 3.94 V at 30.222 us | 1.53 V at 3.363 us | 0.58 V at 5.803 us | 0.63 V at 2.455 us | 0.21 V at 2.618 us | 0.15 V at 84.805 us | 0.63 V at 2.455 us |
| d40_rl50 ss_cold | 2.11 V at 7.310 us | 3.50 V at 7.310 us | 1.69 V at 3.397 us | 0.65 V at 6.782 us | 0.71 V at 3.389 us | 0.10 V at 34.812 us | 0.10 V at 34.812 us | 0.71 V at 3.389 us |
| d40_rl50 ff_hot | 3.18 V at 35.220 us | 4.42 V at 32.219 us | 1.64 V at 2.398 us | 0.50 V at 6.810 us | 0.42 V at 2.395 us | 0.19 V at 2.724 us | 0.12 V at 70.806 us | 0.42 V at 2.395 us |
| d60_rl150 ss_cold | 1.61 V at 4.510 us | 2.02 V at 3.284 us | 0.86 V at 3.284 us | 0.29 V at 4.510 us | 0.78 V at 3.255 us | 0.49 V at 3.283 us | none | none |

## Supply on the die

vdd, vdrv, vss and pgnd each reach the board through their own bond wire, so the switch currents move both grounds against the supplies and against each other.

| Run | V(vdd) - V(vss) (max 1.98 V) | V(vdd) - V(pgnd) (max 1.98 V) | V(vdrv) - V(pgnd) (max 1.98 V) | vss lowest | vss highest | pgnd lowest | pgnd highest |
|---|---|---|---|---|---|---|---|
| d40_rl50 tt | 1.83 V at 3.659 us | 1.89 V at 13.238 us | 1.91 V at 13.238 us | -0.02 V at 13.819 us | 0.03 V at 46.230 us | -0.09 V at 13.238 us | 0.11 V at 16.818 us |
| d40_rl50 ss_cold | 1.67 V at 5.619 us | 1.70 V at 7.309 us | 1.71 V at 7.310 us | -0.04 V at 5.620 us | 0.05 V at 5.617 us | -0.08 V at 7.310 us | 0.05 V at 16.821 us |
| d40_rl50 ff_hot | 2.01 V at 87.229 us **over** | 2.08 V at 19.223 us **over** | 2.11 V at 19.224 us **over** | -0.03 V at 21.818 us | 0.05 V at 69.227 us | -0.11 V at 19.224 us | 0.15 V at 18.819 us |
| d60_rl150 ss_cold | 1.64 V at 3.883 us | 1.79 V at 4.510 us | 1.78 V at 4.510 us | -0.02 V at 3.882 us | 0.17 V at 4.510 us | -0.16 V at 4.510 us | 0.05 V at 3.882 us |

## Synchronizer hold switch S1

| Run | xsync_p.xs1 \|VGS\| | xsync_n.xs1 \|VGS\| | xsync_p.xs1 \|VGD\| | xsync_n.xs1 \|VGD\| |
|---|---|---|---|---|
| d40_rl50 tt | 1.47 V at 17.539 us | 1.47 V at 6.595 us | 1.80 V at 45.233 us | 1.80 V at 62.234 us |
| d40_rl50 ss_cold | 1.49 V at 6.843 us | 1.51 V at 5.853 us | 1.62 V at 3.640 us | 1.62 V at 4.669 us |
| d40_rl50 ff_hot | 1.61 V at 18.741 us | 1.61 V at 21.741 us | 1.98 V at 45.231 us | 1.98 V at 36.230 us |
| d60_rl150 ss_cold | 1.38 V at 4.509 us | 1.37 V at 2.680 us | 1.62 V at 3.660 us | 1.62 V at 4.505 us |

## Ratings broken

Each row is one device in one run. It lists every terminal pair above its rating with its worst voltage, the time of the worst of them, and the longest time that any of them spends above the rating over the run.

| Run | Device | Kind | Pairs above the rating | Worst at | Time above |
|---|---|---|---|---|---|
| d40_rl50 tt | xdrive.xreverse.xbna | nfet_01v8 | DS 2.28 V | 2.611 us | 851.9 ns |
| d40_rl50 tt | xramp.xbkc | pfet_01v8 | DS 2.02 V | 18.819 us | 320.3 ns |
| d40_rl50 tt | xdrive.xreverse.xapc | pfet_01v8 | DS 2.01 V | 2.612 us | 7.1 ns |
| d40_rl50 tt | xdrive.xreverse.xbpc | pfet_01v8 | BD 1.98 V | 3.751 us | 0.0 ns |
| d40_rl50 tt | xdrive.xreverse.xkpb | pfet_01v8 | DS 1.98 V | 2.612 us | 0.2 ns |
| d40_rl50 ss_cold | xdrive.xreverse.xbna | nfet_01v8 | DS 2.08 V | 31.806 us | 386.6 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xbna | nfet_01v8 | GS 2.01 V, GD 2.14 V, DS 2.40 V, BD 2.08 V | 7.799 us | 1670.6 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xfn | nfet_01v8 | GD 2.17 V, DS 1.99 V | 6.809 us | 33915.3 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xzn | nfet_01v8 | GD 2.17 V, DS 2.02 V | 6.809 us | 33913.9 ns |
| d40_rl50 ff_hot | xramp.xlqa | nfet_01v8 | GS 2.04 V, GD 2.06 V, DS 2.17 V, BD 2.01 V | 21.818 us | 2001.5 ns |
| d40_rl50 ff_hot | xramp.xbkc | pfet_01v8 | GD 2.01 V, DS 2.15 V, BD 2.01 V | 1.200 us | 2370.3 ns |
| d40_rl50 ff_hot | xramp.xlba | nfet_01v8 | GS 2.04 V, GD 2.04 V, DS 2.15 V, BD 2.01 V | 9.220 us | 2209.3 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xanc | nfet_01v8 | GS 2.14 V, GD 2.08 V, DS 2.02 V | 7.799 us | 2275.1 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xapc | pfet_01v8 | GS 2.03 V, GD 2.14 V, DS 2.13 V, BD 2.06 V | 7.799 us | 2289.8 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xbnc | nfet_01v8 | GS 2.02 V, GD 2.14 V, DS 2.08 V | 7.799 us | 2295.9 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xbpc | pfet_01v8 | GS 2.14 V, GD 2.07 V, DS 2.04 V, BD 2.13 V | 7.799 us | 2252.6 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdnn | nfet_01v8 | GS 2.12 V, GD 2.12 V, DS 1.99 V, BD 1.99 V | 6.813 us | 1290.4 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdnp | pfet_01v8 | GS 2.00 V, GD 2.12 V, DS 2.00 V | 6.813 us | 1255.3 ns |
| d40_rl50 ff_hot | xramp.xsta | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.11 V, BD 2.04 V | 35.229 us | 21691.4 ns |
| d40_rl50 ff_hot | xramp.xstb | nfet_01v8 | GS 2.11 V, GD 2.11 V | 35.229 us | 25851.6 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xkpb | pfet_01v8 | GS 2.01 V, GD 2.10 V, DS 2.11 V, BD 2.06 V | 5.795 us | 2345.0 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn2p | pfet_01v8 | GS 2.11 V, GD 2.10 V, DS 2.09 V | 19.224 us | 53957.9 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn2n | nfet_01v8 | GS 2.10 V, GD 2.10 V, DS 2.10 V, BD 2.05 V | 19.224 us | 53970.4 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn3n | nfet_01v8 | GS 2.10 V, GD 2.09 V, DS 2.07 V, BD 2.01 V | 19.224 us | 54462.6 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xknb | nfet_01v8 | GS 2.10 V, GD 2.05 V, DS 2.01 V | 7.799 us | 2387.8 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xkne | nfet_01v8 | GS 2.01 V, GD 2.10 V, DS 2.05 V | 7.799 us | 2363.7 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xkpe | pfet_01v8 | GS 2.10 V, GD 2.07 V, DS 2.01 V, BD 2.03 V | 7.799 us | 2354.2 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpf | pfet_01v8 | GS 2.10 V, GD 2.05 V, DS 2.01 V | 8.805 us | 1944.1 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xapb | pfet_01v8 | GS 2.10 V, GD 2.10 V | 5.820 us | 2129.0 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn3p | pfet_01v8 | GS 2.09 V, GD 2.09 V, DS 2.09 V | 18.820 us | 54133.4 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xspa | pfet_01v8 | GS 1.99 V, GD 2.02 V, DS 2.09 V, BD 2.01 V | 70.806 us | 2665.9 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpin | nfet_01v8 | GS 2.08 V, GD 2.05 V, DS 2.02 V | 5.793 us | 2093.7 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpip | pfet_01v8 | GS 2.01 V, GD 2.08 V, DS 2.02 V | 5.793 us | 2099.4 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xbpb | pfet_01v8 | GS 2.07 V, GD 2.06 V | 70.802 us | 469.8 ns |
| d40_rl50 ff_hot | xramp.xlqc | pfet_01v8 | GS 2.06 V, GD 2.06 V, DS 2.01 V | 2.045 us | 1994.7 ns |
| d40_rl50 ff_hot | xramp.xstc | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.06 V | 2.045 us | 2489.1 ns |
| d40_rl50 ff_hot | xramp.xstd | pfet_01v8 | GS 2.03 V, GD 2.05 V, DS 2.06 V | 2.045 us | 420.6 ns |
| d40_rl50 ff_hot | xramp.xstf | pfet_01v8 | GS 2.01 V, GD 2.05 V, DS 2.06 V | 2.045 us | 1319.7 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xbsn | nfet_01v8 | GS 2.03 V, GD 2.03 V, DS 2.06 V | 93.219 us | 2431.2 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgnb | nfet_01v8 | GS 2.06 V, GD 2.06 V | 93.219 us | 882.4 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgnc | pfet_01v8 | GS 2.01 V, GD 2.06 V, DS 2.02 V | 93.219 us | 2172.4 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xknc | nfet_01v8 | GS 2.01 V, GD 2.05 V, DS 2.05 V | 7.799 us | 1265.4 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xknd | nfet_01v8 | GS 2.02 V, GD 2.05 V, DS 2.05 V | 7.799 us | 515.3 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpa | nfet_01v8 | GS 2.01 V, GD 2.03 V, DS 2.00 V, BD 2.05 V | 5.793 us | 1767.1 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xsnb | nfet_01v8 | GS 2.03 V, GD 2.05 V, DS 2.05 V | 82.808 us | 1249.0 ns |
| d40_rl50 ff_hot | xramp.xopga | nfet_01v8 | GS 2.00 V, GD 2.04 V, DS 2.04 V, BD 2.05 V | 81.819 us | 6043.9 ns |
| d40_rl50 ff_hot | xramp.xopgd | pfet_01v8 | GS 2.05 V, GD 2.01 V, DS 2.01 V | 31.817 us | 1400.3 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xanb | nfet_01v8 | GS 2.05 V, GD 2.04 V, DS 2.02 V | 82.808 us | 1252.6 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xkna | nfet_01v8 | GS 2.05 V, GD 2.04 V, DS 2.01 V | 82.808 us | 2159.7 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xsna | nfet_01v8 | GS 2.02 V, GD 2.02 V, DS 2.05 V | 82.808 us | 2305.7 ns |
| d40_rl50 ff_hot | xramp.xopgc | pfet_01v8 | GS 2.04 V, GD 2.01 V, DS 2.01 V | 0.635 us | 1390.5 ns |
| d40_rl50 ff_hot | xramp.xblga | nfet_01v8 | GS 2.01 V, GD 2.03 V, DS 2.04 V, BD 2.02 V | 24.818 us | 4661.2 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xkpd | pfet_01v8 | GS 2.04 V, GD 2.01 V | 9.834 us | 1503.2 ns |
| d40_rl50 ff_hot | xramp.xrsa | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.04 V | 17.224 us | 8230.1 ns |
| d40_rl50 ff_hot | xramp.xrsb | nfet_01v8 | GS 2.01 V, GD 2.04 V, DS 2.04 V | 17.224 us | 8230.1 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdnin | nfet_01v8 | GS 1.99 V, GD 2.03 V, DS 2.04 V | 55.805 us | 1716.7 ns |
| d40_rl50 ff_hot | xramp.xlbc | pfet_01v8 | GS 2.02 V, GD 2.04 V, DS 2.01 V | 17.224 us | 772.9 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xbfn | nfet_01v8 | GS 2.01 V, GD 2.03 V, DS 2.03 V | 9.834 us | 2437.9 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdnip | pfet_01v8 | GS 2.03 V, GD 2.00 V, DS 2.01 V | 11.808 us | 1071.2 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdpn | nfet_01v8 | GS 2.03 V, GD 2.03 V, DS 2.01 V, BD 2.01 V | 4.257 us | 1752.7 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdpp | pfet_01v8 | GS 2.03 V, GD 2.03 V, DS 1.99 V | 4.257 us | 1687.1 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xbsp | pfet_01v8 | GS 2.01 V, GD 2.03 V, DS 2.01 V | 9.834 us | 2356.8 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xspb | pfet_01v8 | GS 2.03 V, GD 2.03 V | 82.808 us | 1587.5 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xbfp | pfet_01v8 | GS 2.03 V, GD 2.01 V, DS 2.01 V | 40.805 us | 2393.7 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpd | pfet_01v8 | GS 2.03 V, GD 2.01 V, DS 2.01 V | 9.220 us | 1467.0 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xrcp | pfet_01v8 | GS 1.99 V, GD 2.03 V, DS 2.03 V | 5.820 us | 2726.6 ns |
| d40_rl50 ff_hot | xramp.xdb2n | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.03 V | 7.821 us | 7770.4 ns |
| d40_rl50 ff_hot | xramp.xdis | nfet_01v8 | GS 2.03 V, GD 2.03 V | 7.821 us | 2094.2 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xrcn | nfet_01v8 | GS 2.03 V, GD 2.01 V, DS 2.02 V | 5.820 us | 3677.1 ns |
| d40_rl50 ff_hot | xramp.xblgc | pfet_01v8 | GS 2.03 V, GD 2.01 V, DS 2.01 V | 16.821 us | 1460.3 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xrbn | nfet_01v8 | GS 2.01 V, GD 2.02 V, DS 2.03 V | 2.037 us | 10553.2 ns |
| d40_rl50 ff_hot | xramp.xste | nfet_01v8 | GS 2.02 V, GD 2.02 V | 18.819 us | 19309.7 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdpin | nfet_01v8 | GS 2.01 V, GD 2.02 V, DS 2.02 V | 30.218 us | 1571.2 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpe | nfet_01v8 | GS 2.02 V, GD 2.02 V, DS 1.99 V | 33.804 us | 1244.2 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xana | nfet_01v8 | GS 2.01 V, GD 2.02 V, DS 2.02 V | 33.804 us | 2030.9 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xapa | pfet_01v8 | GS 2.02 V, GD 2.01 V | 4.798 us | 1808.8 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xrbp | pfet_01v8 | GS 2.02 V, GD 2.01 V, DS 2.01 V | 2.037 us | 8337.1 ns |
| d40_rl50 ff_hot | xramp.xrsc | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 1.99 V, BD 2.02 V | 2.001 us | 2114.6 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xdp | pfet_01v8 | GS 2.00 V, GD 2.02 V, DS 2.01 V | 2.394 us | 1518.3 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgna | nfet_01v8 | GS 2.01 V, GD 2.01 V, BD 2.02 V | 5.820 us | 2010.5 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdpip | pfet_01v8 | GS 2.02 V, GD 2.01 V, DS 2.01 V | 2.391 us | 1548.4 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xrwip | pfet_01v8 | GS 2.02 V, GD 2.01 V, DS 2.00 V | 18.819 us | 3088.4 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xrwp | pfet_01v8 | DS 2.02 V | 18.819 us | 534.8 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xqrn | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.02 V | 18.819 us | 2563.5 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xrwn | nfet_01v8 | GS 2.02 V, GD 2.01 V, DS 1.98 V | 18.819 us | 2297.6 ns |
| d40_rl50 ff_hot | xramp.xbkb | nfet_01v8 | GS 2.02 V, GD 2.02 V, DS 2.01 V | 39.829 us | 584.6 ns |
| d40_rl50 ff_hot | xramp.xsha | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V, BD 2.02 V | 39.829 us | 7004.6 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xqrp | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.02 V | 2.742 us | 2676.4 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgnd | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.02 V | 21.818 us | 1730.1 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xkpa | pfet_01v8 | GS 2.01 V, GD 2.01 V | 18.819 us | 2710.5 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xqdp | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 16.229 us | 1959.0 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xn3 | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 98.829 us | 2889.4 ns |
| d40_rl50 ff_hot | xramp.xrsd | pfet_01v8 | GS 2.01 V, GD 2.01 V | 52.218 us | 2440.4 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xn3 | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 25.827 us | 2892.6 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xbpa | pfet_01v8 | GS 2.01 V, GD 2.01 V | 7.799 us | 2061.2 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xqdn | nfet_01v8 | GS 2.00 V, GD 2.01 V, DS 2.01 V | 22.222 us | 1887.5 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xtip | pfet_01v8 | GS 1.99 V, GD 1.99 V, DS 2.01 V | 2.036 us | 656.1 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xtop | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 2.036 us | 2174.8 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xton | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 1.99 V | 2.036 us | 1498.4 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xrwin | nfet_01v8 | GS 1.98 V, GD 2.01 V, DS 2.01 V | 18.819 us | 5365.8 ns |
| d40_rl50 ff_hot | xramp.xenn | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 2.001 us | 3077.1 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xp3 | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 50.829 us | 2863.8 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xp3 | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 13.833 us | 2877.2 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xtn | nfet_01v8 | GS 2.01 V, GD 2.01 V | 7.183 us | 917.2 ns |
| d40_rl50 ff_hot | xramp.xob2n | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 7.183 us | 2855.8 ns |
| d40_rl50 ff_hot | xramp.xbka | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 8.204 us | 3329.4 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xqfp | pfet_01v8 | GD 1.99 V, DS 2.01 V | 87.229 us | 2034.9 ns |
| d40_rl50 ff_hot | xovp.xen | nfet_01v8 | GS 1.99 V, GD 2.01 V, DS 2.01 V | 57.229 us | 3065.6 ns |
| d40_rl50 ff_hot | xramp.xblbn | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 57.229 us | 2100.2 ns |
| d40_rl50 ff_hot | xramp.xblgb | nfet_01v8 | GS 2.01 V, GD 2.01 V | 57.229 us | 2424.0 ns |
| d40_rl50 ff_hot | xbridge.xmfo | nfet_01v8 | BD 2.01 V | 87.229 us | 3227.1 ns |
| d40_rl50 ff_hot | xramp.xob1n | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 87.229 us | 2849.4 ns |
| d40_rl50 ff_hot | xramp.xrqa | nfet_01v8 | GD 2.01 V, DS 2.01 V | 57.229 us | 3322.4 ns |
| d40_rl50 ff_hot | xramp.xrqb | nfet_01v8 | GD 2.01 V, DS 2.01 V | 57.229 us | 3322.4 ns |
| d40_rl50 ff_hot | xramp.xongb | nfet_01v8 | GS 2.01 V, GD 2.01 V | 57.229 us | 8062.3 ns |
| d40_rl50 ff_hot | xramp.xonga | nfet_01v8 | GS 2.00 V, GD 2.01 V, DS 2.01 V, BD 2.01 V | 57.229 us | 6428.4 ns |
| d40_rl50 ff_hot | xramp.xonbn | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 57.229 us | 4747.2 ns |
| d40_rl50 ff_hot | xramp.xshb | nfet_01v8 | GS 2.01 V, GD 2.01 V | 57.229 us | 10561.4 ns |
| d40_rl50 ff_hot | xramp.xopan | nfet_01v8 | GS 1.98 V, GD 2.01 V, DS 2.01 V | 57.229 us | 1551.1 ns |
| d40_rl50 ff_hot | xramp.xopbn | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 57.229 us | 4574.0 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xran | nfet_01v8 | GS 1.99 V, GD 2.01 V, BD 2.01 V | 57.229 us | 3651.8 ns |
| d40_rl50 ff_hot | xramp.xopgb | nfet_01v8 | GS 2.01 V, GD 2.01 V | 68.230 us | 7325.1 ns |
| d40_rl50 ff_hot | xovp.xgnb | nfet_01v8 | GS 2.01 V, GD 2.01 V | 57.229 us | 2573.7 ns |
| d40_rl50 ff_hot | xovp.xq1n | nfet_01v8 | GD 2.00 V, DS 2.01 V | 57.229 us | 2573.6 ns |
| d40_rl50 ff_hot | xovp.xq2n | nfet_01v8 | GS 2.01 V, GD 2.01 V | 57.229 us | 2573.6 ns |
| d40_rl50 ff_hot | xramp.xonan | nfet_01v8 | GS 1.98 V, GD 2.01 V, DS 2.01 V | 68.230 us | 1565.2 ns |
| d40_rl50 ff_hot | xramp.xenp | pfet_01v8 | GS 1.98 V, GD 2.01 V, DS 2.01 V | 57.229 us | 2415.5 ns |
| d40_rl50 ff_hot | xramp.xe1in | nfet_01v8 | GD 2.00 V, DS 2.01 V | 57.229 us | 2957.3 ns |
| d40_rl50 ff_hot | xramp.xe1jn | nfet_01v8 | GS 2.01 V, GD 2.01 V | 57.229 us | 2631.6 ns |
| d40_rl50 ff_hot | xramp.xdb1p | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 57.229 us | 2413.5 ns |
| d40_rl50 ff_hot | xramp.xdb2p | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 57.229 us | 9266.3 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xkpc | pfet_01v8 | GS 2.01 V, GD 2.01 V | 87.229 us | 1777.9 ns |
| d40_rl50 ff_hot | xramp.xob2p | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 87.229 us | 2408.0 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xn2 | nfet_01v8 | GS 2.00 V, GD 2.01 V, DS 2.01 V | 57.229 us | 6598.5 ns |
| d40_rl50 ff_hot | xramp.xdb1n | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 57.229 us | 2415.9 ns |
| d40_rl50 ff_hot | xramp.xlqb | nfet_01v8 | GS 2.01 V, GD 2.01 V | 57.229 us | 2215.2 ns |
| d40_rl50 ff_hot | xramp.xe1jp | pfet_01v8 | GD 2.01 V, DS 2.01 V | 57.229 us | 2466.3 ns |
| d40_rl50 ff_hot | xramp.xrqd | pfet_01v8 | GS 2.01 V, GD 2.01 V | 57.229 us | 2841.7 ns |
| d40_rl50 ff_hot | xovp.xq2p | pfet_01v8 | GD 2.01 V, DS 2.01 V | 87.229 us | 2376.5 ns |
| d40_rl50 ff_hot | xramp.xopbp | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 87.229 us | 2104.6 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xraq | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 1.99 V | 87.229 us | 1919.8 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xn2 | nfet_01v8 | GS 2.00 V, GD 2.01 V, DS 2.01 V | 68.230 us | 6560.5 ns |
| d40_rl50 ff_hot | xramp.xongc | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 57.229 us | 1609.3 ns |
| d40_rl50 ff_hot | xramp.xonbp | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 66.229 us | 2116.1 ns |
| d40_rl50 ff_hot | xramp.xongd | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 66.229 us | 1609.2 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xrap | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 1.99 V | 57.229 us | 2576.1 ns |
| d40_rl50 ff_hot | xramp.xbkd | pfet_01v8 | GS 2.01 V, GD 2.01 V | 87.229 us | 1809.6 ns |
| d40_rl50 ff_hot | xramp.xshc | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 87.229 us | 3250.1 ns |
| d40_rl50 ff_hot | xramp.xshd | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 87.229 us | 3245.6 ns |
| d40_rl50 ff_hot | xramp.xonap | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 87.229 us | 926.7 ns |
| d40_rl50 ff_hot | xovp.xep | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 1.98 V | 57.229 us | 2229.3 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpb | nfet_01v8 | GS 2.01 V, GD 2.01 V, BD 1.99 V | 68.230 us | 1104.4 ns |
| d40_rl50 ff_hot | xovp.xgpa | pfet_01v8 | GS 1.98 V, GD 2.01 V, DS 2.01 V | 87.229 us | 2393.4 ns |
| d40_rl50 ff_hot | xovp.xgpb | pfet_01v8 | GD 2.01 V, DS 2.01 V | 87.229 us | 2134.0 ns |
| d40_rl50 ff_hot | xramp.xlbd | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 57.229 us | 1949.8 ns |
| d40_rl50 ff_hot | xramp.xlqd | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 57.229 us | 2130.5 ns |
| d40_rl50 ff_hot | xramp.xob1p | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 57.229 us | 2094.5 ns |
| d40_rl50 ff_hot | xramp.xopap | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 66.229 us | 912.5 ns |
| d40_rl50 ff_hot | xramp.xblgd | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 57.229 us | 3090.3 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xtin | nfet_01v8 | GD 1.99 V, DS 2.01 V | 57.229 us | 1498.4 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xp2 | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 68.230 us | 4474.5 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xp2 | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 57.229 us | 4507.8 ns |
| d40_rl50 ff_hot | xramp.xrqc | pfet_01v8 | GS 2.01 V, GD 2.01 V | 57.229 us | 1877.2 ns |
| d40_rl50 ff_hot | xcore.xcomp.xp1 | pfet_01v8 | GD 1.99 V, DS 2.01 V | 57.229 us | 12147.0 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpc | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 57.229 us | 1323.7 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xbnb | nfet_01v8 | GS 2.01 V, GD 2.01 V | 2.725 us | 368.2 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xp1 | pfet_01v8 | GS 1.99 V, GD 1.99 V, DS 2.01 V | 53.229 us | 2396.2 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xp1 | pfet_01v8 | GS 1.99 V, GD 1.99 V, DS 2.01 V | 68.230 us | 2382.1 ns |
| d40_rl50 ff_hot | xramp.xsrc6 | pfet_01v8 | BD 2.01 V | 57.229 us | 1293.7 ns |
| d40_rl50 ff_hot | xramp.xblap | pfet_01v8 | GS 2.00 V, GD 2.00 V, DS 2.01 V | 87.229 us | 1322.9 ns |
| d40_rl50 ff_hot | xramp.xblbp | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.01 V | 87.229 us | 2058.3 ns |
| d40_rl50 ff_hot | xramp.xblan | nfet_01v8 | GS 1.98 V, GD 2.00 V, DS 2.01 V | 2.725 us | 1057.7 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xqfn | nfet_01v8 | GS 1.99 V, GD 1.99 V, DS 2.01 V | 2.725 us | 1136.2 ns |
| d40_rl50 ff_hot | xramp.xopn | nfet_01v8 | GS 2.01 V, GD 2.01 V, BD 1.98 V | 53.229 us | 917.0 ns |
| d40_rl50 ff_hot | xramp.xonn | nfet_01v8 | GS 2.01 V, GD 2.01 V, BD 1.98 V | 68.230 us | 911.2 ns |
| d40_rl50 ff_hot | xramp.xopp | pfet_01v8 | GS 1.98 V, GD 2.01 V, DS 1.99 V, BD 2.01 V | 53.229 us | 916.4 ns |
| d40_rl50 ff_hot | xramp.xonp | pfet_01v8 | GS 1.98 V, GD 2.01 V, DS 1.99 V, BD 2.01 V | 68.230 us | 910.9 ns |
| d40_rl50 ff_hot | xovp.xgna | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 1.99 V, BD 1.99 V | 18.819 us | 3075.4 ns |
| d40_rl50 ff_hot | xramp.xlbb | nfet_01v8 | GS 2.01 V, GD 2.00 V | 18.819 us | 814.7 ns |
| d40_rl50 ff_hot | xramp.xblp | pfet_01v8 | GS 2.01 V, GD 2.00 V, DS 2.00 V | 18.819 us | 722.4 ns |
| d40_rl50 ff_hot | xramp.xe1b | pfet_01v8 | BD 2.00 V | 53.229 us | 3803.8 ns |
| d40_rl50 ff_hot | xramp.xe1ip | pfet_01v8 | GS 2.00 V, GD 2.00 V | 53.229 us | 3806.9 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xn1 | nfet_01v8 | GD 1.99 V, DS 2.00 V | 46.230 us | 6580.1 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xn1 | nfet_01v8 | GD 1.99 V, DS 2.00 V | 41.230 us | 6542.3 ns |
| d40_rl50 ff_hot | xramp.xbln | nfet_01v8 | GS 2.00 V, GD 2.00 V, DS 1.98 V, BD 1.98 V | 2.001 us | 3116.4 ns |
| d40_rl50 ff_hot | xovp.xq1p | pfet_01v8 | GS 2.00 V, GD 2.00 V | 2.725 us | 354.5 ns |
| d40_rl50 ff_hot | xovp.xcb | pfet_01v8 | BD 2.00 V | 2.725 us | 344.3 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xzp | pfet_01v8 | DS 2.00 V | 2.725 us | 267.2 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xdf | nfet_01v8 | DS 2.00 V | 2.725 us | 212.4 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xdn | nfet_01v8 | DS 2.00 V | 2.725 us | 212.4 ns |
| d40_rl50 ff_hot | xcore.xcomp.xm6 | nfet_01v8 | DS 1.99 V | 21.818 us | 14501.2 ns |
| d40_rl50 ff_hot | xcore.xcomp.xn1 | nfet_01v8 | GS 1.99 V, GD 1.99 V | 21.818 us | 14510.4 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xtp | pfet_01v8 | DS 1.99 V | 47.229 us | 641.2 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xram | nfet_01v8 | GS 1.99 V, GD 1.99 V | 2.037 us | 11.9 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xmh | pfet_01v8 | GD 1.99 V, DS 1.99 V, BD 1.99 V | 24.827 us | 103.1 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xmh | pfet_01v8 | GD 1.99 V, DS 1.99 V, BD 1.99 V | 25.827 us | 103.3 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xs1 | nfet_01v8 | GD 1.98 V, BD 1.98 V | 36.230 us | 100.1 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xs1 | nfet_01v8 | GD 1.98 V, BD 1.98 V | 45.231 us | 99.9 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xm1 | nfet_01v8 | BD 1.98 V | 33.229 us | 88.6 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xm1 | nfet_01v8 | BD 1.98 V | 36.230 us | 87.7 ns |

Each row is an output or supply figure above its rating, or one that a run could not give because its nets were not saved.

| Run | Figure | Worst | Rating |
|---|---|---|---|
| d40_rl50 ff_hot | V(vdd) - V(vss) | 2.01 V at 87.229 us | 1.98 V |
| d40_rl50 ff_hot | V(vdd) - V(pgnd) | 2.08 V at 19.223 us | 1.98 V |
| d40_rl50 ff_hot | V(vdrv) - V(pgnd) | 2.11 V at 19.224 us | 1.98 V |

## Every device

The worst voltage of each device over every run. The last column names the run and the terminal pair that come nearest to the device's rating, as a share of it.

| Device | Kind | \|VGS\| | \|VGD\| | \|VDS\| | \|VBS\| | \|VBD\| | Nearest its rating |
|---|---|---|---|---|---|---|---|
| xbias.xmn1 | nfet_01v8 | 0.92 | 0.00 | 0.92 |  |  | 46%, GS in d40_rl50 ss_cold |
| xbias.xmn2 | nfet_01v8 | 0.92 | 0.77 | 0.74 |  |  | 46%, GS in d40_rl50 ss_cold |
| xbridge.xmbs | nfet_01v8 | 0.92 | 0.61 | 0.94 |  |  | 48%, DS in d40_rl50 ff_hot |
| xbridge.xmcb | nfet_01v8 | 0.92 | 0.67 | 1.09 |  |  | 55%, DS in d40_rl50 ff_hot |
| xbridge.xmfo | nfet_01v8 | 0.81 | 0.96 | 1.52 | 0.76 | 2.01 | 101%, BD in d40_rl50 ff_hot |
| xbridge.xmfs | nfet_01v8 | 0.70 | 0.00 | 0.70 | 0.75 | 1.45 | 73%, BD in d40_rl50 ss_cold |
| xbridge.xmsn | nfet_01v8 | 1.06 | 0.89 | 1.19 |  |  | 60%, DS in d40_rl50 ff_hot |
| xbridge.xmsp | nfet_01v8 | 1.07 | 0.89 | 1.19 |  |  | 60%, DS in d40_rl50 ff_hot |
| xbridge.xmzsn | nfet_01v8 | 0.92 | 0.91 | 1.05 |  |  | 53%, DS in d40_rl50 ff_hot |
| xbridge.xmzsp | nfet_01v8 | 0.94 | 0.91 | 1.05 |  |  | 53%, DS in d40_rl50 ff_hot |
| xcore.x42 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d40_rl50 tt |
| xcore.x68 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d40_rl50 tt |
| xcore.x69 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d40_rl50 tt |
| xcore.x77 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d40_rl50 tt |
| xcore.xcomp.xm3 | nfet_01v8 | 0.89 | 0.00 | 0.89 |  |  | 45%, GS in d40_rl50 ss_cold |
| xcore.xcomp.xm4 | nfet_01v8 | 0.89 | 0.87 | 0.87 |  |  | 45%, GS in d40_rl50 ss_cold |
| xcore.xcomp.xm6 | nfet_01v8 | 0.87 | 1.95 | 1.99 |  |  | 101%, DS in d40_rl50 ff_hot |
| xcore.xcomp.xmb | nfet_01v8 | 0.92 | 0.72 | 0.81 |  |  | 46%, GS in d40_rl50 ss_cold |
| xcore.xcomp.xn1 | nfet_01v8 | 1.99 | 1.99 | 1.76 |  |  | 101%, GS in d40_rl50 ff_hot |
| xcore.xsync_n.xm1 | nfet_01v8 | 0.75 | 0.00 | 0.75 | 1.43 | 1.98 | 100%, BD in d40_rl50 ff_hot |
| xcore.xsync_n.xm2 | nfet_01v8 | 1.56 | 1.56 | 1.18 |  |  | 79%, GS in d40_rl50 ff_hot |
| xcore.xsync_n.xmb | nfet_01v8 | 0.92 | 0.75 | 0.84 |  |  | 46%, GS in d40_rl50 ss_cold |
| xcore.xsync_n.xn1 | nfet_01v8 | 1.98 | 1.99 | 2.00 |  |  | 101%, DS in d40_rl50 ff_hot |
| xcore.xsync_n.xn2 | nfet_01v8 | 2.00 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xcore.xsync_n.xn3 | nfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 102%, DS in d40_rl50 ff_hot |
| xcore.xsync_n.xs1 | nfet_01v8 | 1.61 | 1.98 | 0.51 | 1.56 | 1.98 | 100%, GD in d40_rl50 ff_hot |
| xcore.xsync_p.xm1 | nfet_01v8 | 0.75 | 0.00 | 0.75 | 1.43 | 1.98 | 100%, BD in d40_rl50 ff_hot |
| xcore.xsync_p.xm2 | nfet_01v8 | 1.56 | 1.56 | 1.18 |  |  | 79%, GS in d40_rl50 ff_hot |
| xcore.xsync_p.xmb | nfet_01v8 | 0.92 | 0.77 | 0.83 |  |  | 46%, GS in d40_rl50 ss_cold |
| xcore.xsync_p.xn1 | nfet_01v8 | 1.98 | 1.99 | 2.00 |  |  | 101%, DS in d40_rl50 ff_hot |
| xcore.xsync_p.xn2 | nfet_01v8 | 2.00 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xcore.xsync_p.xn3 | nfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 102%, DS in d40_rl50 ff_hot |
| xcore.xsync_p.xs1 | nfet_01v8 | 1.61 | 1.98 | 0.51 | 1.56 | 1.98 | 100%, GD in d40_rl50 ff_hot |
| xdrive.xdeadtime.xbfn | nfet_01v8 | 2.01 | 2.03 | 2.03 |  |  | 103%, DS in d40_rl50 ff_hot |
| xdrive.xdeadtime.xbsn | nfet_01v8 | 2.03 | 2.03 | 2.06 |  |  | 104%, DS in d40_rl50 ff_hot |
| xdrive.xdeadtime.xdnin | nfet_01v8 | 1.99 | 2.03 | 2.04 |  |  | 103%, DS in d40_rl50 ff_hot |
| xdrive.xdeadtime.xdnn | nfet_01v8 | 2.12 | 2.12 | 1.99 | 1.10 | 1.99 | 107%, GS in d40_rl50 ff_hot |
| xdrive.xdeadtime.xdns | nfet_01v8 | 0.92 | 0.91 | 1.10 |  |  | 56%, DS in d40_rl50 ff_hot |
| xdrive.xdeadtime.xdpin | nfet_01v8 | 2.01 | 2.02 | 2.02 |  |  | 102%, DS in d40_rl50 ff_hot |
| xdrive.xdeadtime.xdpn | nfet_01v8 | 2.03 | 2.03 | 2.01 | 1.12 | 2.01 | 103%, GS in d40_rl50 ff_hot |
| xdrive.xdeadtime.xdps | nfet_01v8 | 0.92 | 0.92 | 1.12 |  |  | 57%, DS in d40_rl50 ff_hot |
| xdrive.xdeadtime.xgna | nfet_01v8 | 2.01 | 2.01 | 1.82 | 1.67 | 2.02 | 102%, BD in d40_rl50 ff_hot |
| xdrive.xdeadtime.xgnb | nfet_01v8 | 2.06 | 2.06 | 1.67 |  |  | 104%, GS in d40_rl50 ff_hot |
| xdrive.xdeadtime.xgpa | nfet_01v8 | 2.01 | 2.03 | 2.00 | 1.79 | 2.05 | 104%, BD in d40_rl50 ff_hot |
| xdrive.xdeadtime.xgpb | nfet_01v8 | 2.01 | 2.01 | 0.48 | 1.79 | 1.99 | 101%, GS in d40_rl50 ff_hot |
| xdrive.xdeadtime.xgpe | nfet_01v8 | 2.02 | 2.02 | 1.99 |  |  | 102%, GS in d40_rl50 ff_hot |
| xdrive.xdeadtime.xgpin | nfet_01v8 | 2.08 | 2.05 | 2.02 |  |  | 105%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xmn2n | nfet_01v8 | 2.10 | 2.10 | 2.10 | 0.33 | 2.05 | 106%, GD in d40_rl50 ff_hot |
| xdrive.xdriver.xmn3n | nfet_01v8 | 2.10 | 2.09 | 2.07 | 0.33 | 2.01 | 106%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xana | nfet_01v8 | 2.01 | 2.02 | 2.02 |  |  | 102%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xanb | nfet_01v8 | 2.05 | 2.04 | 2.02 |  |  | 103%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xanc | nfet_01v8 | 2.14 | 2.08 | 2.02 |  |  | 108%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xbna | nfet_01v8 | 2.01 | 2.14 | 2.40 | 1.65 | 2.08 | 121%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xbnb | nfet_01v8 | 2.01 | 2.01 | 1.65 |  |  | 101%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xbnc | nfet_01v8 | 2.02 | 2.14 | 2.08 |  |  | 108%, GD in d40_rl50 ff_hot |
| xdrive.xreverse.xdf | nfet_01v8 | 0.95 | 1.17 | 2.00 |  |  | 101%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xdn | nfet_01v8 | 0.86 | 1.55 | 2.00 |  |  | 101%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xfn | nfet_01v8 | 1.72 | 2.17 | 1.99 |  |  | 110%, GD in d40_rl50 ff_hot |
| xdrive.xreverse.xkna | nfet_01v8 | 2.05 | 2.04 | 2.01 |  |  | 103%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xknb | nfet_01v8 | 2.10 | 2.05 | 2.01 |  |  | 106%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xknc | nfet_01v8 | 2.01 | 2.05 | 2.05 |  |  | 104%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xknd | nfet_01v8 | 2.02 | 2.05 | 2.05 |  |  | 104%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xkne | nfet_01v8 | 2.01 | 2.10 | 2.05 |  |  | 106%, GD in d40_rl50 ff_hot |
| xdrive.xreverse.xqdn | nfet_01v8 | 2.00 | 2.01 | 2.01 |  |  | 102%, GD in d40_rl50 ff_hot |
| xdrive.xreverse.xqfn | nfet_01v8 | 1.99 | 1.99 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xqrn | nfet_01v8 | 2.01 | 2.01 | 2.02 |  |  | 102%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xram | nfet_01v8 | 1.99 | 1.99 | 1.49 |  |  | 101%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xran | nfet_01v8 | 1.99 | 2.01 | 1.77 | 1.49 | 2.01 | 101%, BD in d40_rl50 ff_hot |
| xdrive.xreverse.xrbn | nfet_01v8 | 2.01 | 2.02 | 2.03 |  |  | 102%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xrcn | nfet_01v8 | 2.03 | 2.01 | 2.02 |  |  | 102%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xrf | nfet_01v8 | 0.92 | 0.63 | 1.23 |  |  | 62%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xrm | nfet_01v8 | 0.86 | 1.22 | 1.23 |  |  | 62%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xrrd | nfet_01v8 | 0.86 | 0.00 | 0.86 |  |  | 43%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xrs | nfet_01v8 | 0.95 | 0.90 | 1.03 |  |  | 52%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xrwin | nfet_01v8 | 1.98 | 2.01 | 2.01 |  |  | 102%, GD in d40_rl50 ff_hot |
| xdrive.xreverse.xrwn | nfet_01v8 | 2.02 | 2.01 | 1.98 |  |  | 102%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xsd | nfet_01v8 | 1.72 | 0.19 | 1.72 |  |  | 87%, GS in d40_rl50 ss_cold |
| xdrive.xreverse.xsna | nfet_01v8 | 2.02 | 2.02 | 2.05 |  |  | 103%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xsnb | nfet_01v8 | 2.03 | 2.05 | 2.05 |  |  | 104%, GD in d40_rl50 ff_hot |
| xdrive.xreverse.xtin | nfet_01v8 | 1.98 | 1.99 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xtm | nfet_01v8 | 0.92 | 0.77 | 0.68 |  |  | 46%, GS in d40_rl50 ss_cold |
| xdrive.xreverse.xtn | nfet_01v8 | 2.01 | 2.01 | 1.98 |  |  | 101%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xton | nfet_01v8 | 2.01 | 2.01 | 1.99 |  |  | 102%, GD in d40_rl50 ff_hot |
| xdrive.xreverse.xzn | nfet_01v8 | 1.72 | 2.17 | 2.02 |  |  | 110%, GD in d40_rl50 ff_hot |
| xdrive.xselect.xsdd | nfet_01v8 | 0.92 | 0.66 | 1.01 |  |  | 51%, DS in d40_rl50 ff_hot |
| xdrive.xselect.xsod | nfet_01v8 | 0.92 | 0.91 | 1.07 |  |  | 54%, DS in d40_rl50 ff_hot |
| xovp.xcc | nfet_01v8 | 0.84 | 0.00 | 0.84 |  |  | 42%, GS in d40_rl50 ss_cold |
| xovp.xcd | nfet_01v8 | 0.84 | 0.84 | 0.02 |  |  | 42%, GS in d40_rl50 ss_cold |
| xovp.xen | nfet_01v8 | 1.99 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xovp.xgna | nfet_01v8 | 2.01 | 2.01 | 1.99 | 0.07 | 1.99 | 101%, GS in d40_rl50 ff_hot |
| xovp.xgnb | nfet_01v8 | 2.01 | 2.01 | 0.07 |  |  | 101%, GS in d40_rl50 ff_hot |
| xovp.xhs | nfet_01v8 | 0.24 | 0.28 | 0.04 | 0.24 | 0.28 | 14%, BD in d40_rl50 ff_hot |
| xovp.xq1n | nfet_01v8 | 0.02 | 2.00 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xovp.xq2n | nfet_01v8 | 2.01 | 2.01 | 0.00 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xbka | nfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xbkb | nfet_01v8 | 2.02 | 2.02 | 2.01 |  |  | 102%, GS in d40_rl50 ff_hot |
| xramp.xblan | nfet_01v8 | 1.98 | 2.00 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xblbn | nfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xblga | nfet_01v8 | 2.01 | 2.03 | 2.04 | 1.67 | 2.02 | 103%, DS in d40_rl50 ff_hot |
| xramp.xblgb | nfet_01v8 | 2.01 | 2.01 | 1.67 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xbln | nfet_01v8 | 2.00 | 2.00 | 1.98 | 1.26 | 1.98 | 101%, GS in d40_rl50 ff_hot |
| xramp.xbls | nfet_01v8 | 0.92 | 0.89 | 1.26 |  |  | 64%, DS in d40_rl50 ff_hot |
| xramp.xdb1n | nfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xdb2n | nfet_01v8 | 2.01 | 2.01 | 2.03 |  |  | 102%, DS in d40_rl50 ff_hot |
| xramp.xdis | nfet_01v8 | 2.03 | 2.03 | 0.41 |  |  | 102%, GS in d40_rl50 ff_hot |
| xramp.xe1c | nfet_01v8 | 0.86 | 0.00 | 0.86 |  |  | 43%, GS in d40_rl50 ss_cold |
| xramp.xe1d | nfet_01v8 | 0.86 | 0.85 | 0.05 |  |  | 43%, GS in d40_rl50 ss_cold |
| xramp.xe1in | nfet_01v8 | 0.05 | 2.00 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xe1jn | nfet_01v8 | 2.01 | 2.01 | 0.00 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xenn | nfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 102%, DS in d40_rl50 ff_hot |
| xramp.xlba | nfet_01v8 | 2.04 | 2.04 | 2.15 | 1.66 | 2.01 | 109%, DS in d40_rl50 ff_hot |
| xramp.xlbb | nfet_01v8 | 2.01 | 2.00 | 1.66 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xlqa | nfet_01v8 | 2.04 | 2.06 | 2.17 | 1.65 | 2.01 | 110%, DS in d40_rl50 ff_hot |
| xramp.xlqb | nfet_01v8 | 2.01 | 2.01 | 1.65 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xob1n | nfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xob2n | nfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xonan | nfet_01v8 | 1.98 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xonbn | nfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xonga | nfet_01v8 | 2.00 | 2.01 | 2.01 | 1.54 | 2.01 | 101%, DS in d40_rl50 ff_hot |
| xramp.xongb | nfet_01v8 | 2.01 | 2.01 | 1.54 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xonn | nfet_01v8 | 2.01 | 2.01 | 1.98 | 1.14 | 1.98 | 101%, GS in d40_rl50 ff_hot |
| xramp.xons | nfet_01v8 | 0.92 | 0.92 | 1.14 |  |  | 58%, DS in d40_rl50 ff_hot |
| xramp.xopan | nfet_01v8 | 1.98 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xopbn | nfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xopga | nfet_01v8 | 2.00 | 2.04 | 2.04 | 1.54 | 2.05 | 104%, BD in d40_rl50 ff_hot |
| xramp.xopgb | nfet_01v8 | 2.01 | 2.01 | 1.54 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xopn | nfet_01v8 | 2.01 | 2.01 | 1.98 | 1.14 | 1.98 | 101%, GS in d40_rl50 ff_hot |
| xramp.xops | nfet_01v8 | 0.92 | 0.92 | 1.14 |  |  | 58%, DS in d40_rl50 ff_hot |
| xramp.xrqa | nfet_01v8 | 1.76 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xrqb | nfet_01v8 | 0.00 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xrsa | nfet_01v8 | 2.01 | 2.01 | 2.04 |  |  | 103%, DS in d40_rl50 ff_hot |
| xramp.xrsb | nfet_01v8 | 2.01 | 2.04 | 2.04 |  |  | 103%, DS in d40_rl50 ff_hot |
| xramp.xsha | nfet_01v8 | 2.01 | 2.01 | 2.01 | 1.62 | 2.02 | 102%, BD in d40_rl50 ff_hot |
| xramp.xshb | nfet_01v8 | 2.01 | 2.01 | 1.62 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xsta | nfet_01v8 | 2.01 | 2.01 | 2.11 | 1.51 | 2.04 | 107%, DS in d40_rl50 ff_hot |
| xramp.xstb | nfet_01v8 | 2.11 | 2.11 | 1.51 | 0.14 | 1.51 | 107%, GS in d40_rl50 ff_hot |
| xramp.xste | nfet_01v8 | 2.02 | 2.02 | 0.14 |  |  | 102%, GS in d40_rl50 ff_hot |
| xbias.xmp1 | pfet_01v8 | 1.40 | 0.00 | 1.40 |  |  | 71%, GS in d40_rl50 ss_cold |
| xbridge.xmbd | pfet_01v8 | 1.22 | 0.00 | 1.22 |  |  | 62%, GS in d40_rl50 ss_cold |
| xbridge.xmbm | pfet_01v8 | 1.22 | 1.18 | 0.96 |  |  | 62%, GS in d40_rl50 ss_cold |
| xcore.xcomp.xm1 | pfet_01v8 | 0.97 | 0.63 | 1.25 | 1.17 | 1.97 | 100%, BD in d40_rl50 ff_hot |
| xcore.xcomp.xm2 | pfet_01v8 | 1.05 | 0.88 | 0.54 | 1.17 | 1.23 | 62%, BD in d40_rl50 ff_hot |
| xcore.xcomp.xm7 | pfet_01v8 | 1.37 | 1.33 | 1.24 |  |  | 69%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xmr | pfet_01v8 | 1.34 | 0.00 | 1.34 |  |  | 68%, GS in d40_rl50 ss_cold |
| xcore.xcomp.xmt | pfet_01v8 | 1.34 | 1.08 | 1.17 |  |  | 68%, GS in d40_rl50 ss_cold |
| xcore.xcomp.xp1 | pfet_01v8 | 1.24 | 1.99 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xcore.xsync_n.xmh | pfet_01v8 | 1.98 | 1.99 | 1.99 | 1.23 | 1.99 | 101%, GD in d40_rl50 ff_hot |
| xcore.xsync_n.xp1 | pfet_01v8 | 1.99 | 1.99 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xcore.xsync_n.xp2 | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xcore.xsync_n.xp3 | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 102%, GS in d40_rl50 ff_hot |
| xcore.xsync_p.xmh | pfet_01v8 | 1.98 | 1.99 | 1.99 | 1.23 | 1.99 | 101%, GD in d40_rl50 ff_hot |
| xcore.xsync_p.xp1 | pfet_01v8 | 1.99 | 1.99 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xcore.xsync_p.xp2 | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xcore.xsync_p.xp3 | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 102%, GS in d40_rl50 ff_hot |
| xdrive.xdeadtime.xbfp | pfet_01v8 | 2.03 | 2.01 | 2.01 |  |  | 103%, GS in d40_rl50 ff_hot |
| xdrive.xdeadtime.xbsp | pfet_01v8 | 2.01 | 2.03 | 2.01 |  |  | 103%, GD in d40_rl50 ff_hot |
| xdrive.xdeadtime.xdnip | pfet_01v8 | 2.03 | 2.00 | 2.01 |  |  | 103%, GS in d40_rl50 ff_hot |
| xdrive.xdeadtime.xdnp | pfet_01v8 | 2.00 | 2.12 | 2.00 |  |  | 107%, GD in d40_rl50 ff_hot |
| xdrive.xdeadtime.xdpip | pfet_01v8 | 2.02 | 2.01 | 2.01 |  |  | 102%, GS in d40_rl50 ff_hot |
| xdrive.xdeadtime.xdpp | pfet_01v8 | 2.03 | 2.03 | 1.99 |  |  | 103%, GD in d40_rl50 ff_hot |
| xdrive.xdeadtime.xgnc | pfet_01v8 | 2.01 | 2.06 | 2.02 |  |  | 104%, GD in d40_rl50 ff_hot |
| xdrive.xdeadtime.xgnd | pfet_01v8 | 2.01 | 2.01 | 2.02 |  |  | 102%, DS in d40_rl50 ff_hot |
| xdrive.xdeadtime.xgpc | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xdrive.xdeadtime.xgpd | pfet_01v8 | 2.03 | 2.01 | 2.01 |  |  | 103%, GS in d40_rl50 ff_hot |
| xdrive.xdeadtime.xgpf | pfet_01v8 | 2.10 | 2.05 | 2.01 |  |  | 106%, GS in d40_rl50 ff_hot |
| xdrive.xdeadtime.xgpip | pfet_01v8 | 2.01 | 2.08 | 2.02 |  |  | 105%, GD in d40_rl50 ff_hot |
| xdrive.xdriver.xmn2p | pfet_01v8 | 2.11 | 2.10 | 2.09 |  |  | 106%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xmn3p | pfet_01v8 | 2.09 | 2.09 | 2.09 |  |  | 106%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xapa | pfet_01v8 | 2.02 | 2.01 | 1.01 |  |  | 102%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xapb | pfet_01v8 | 2.10 | 2.10 | 1.04 | 0.91 | 1.04 | 106%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xapc | pfet_01v8 | 2.03 | 2.14 | 2.13 | 1.04 | 2.06 | 108%, GD in d40_rl50 ff_hot |
| xdrive.xreverse.xbpa | pfet_01v8 | 2.01 | 2.01 | 0.88 |  |  | 102%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xbpb | pfet_01v8 | 2.07 | 2.06 | 0.88 |  |  | 104%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xbpc | pfet_01v8 | 2.14 | 2.07 | 2.04 | 0.88 | 2.13 | 108%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xdp | pfet_01v8 | 2.00 | 2.02 | 2.01 |  |  | 102%, GD in d40_rl50 ff_hot |
| xdrive.xreverse.xfp | pfet_01v8 | 1.35 | 1.35 | 1.97 |  |  | 100%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xkpa | pfet_01v8 | 2.01 | 2.01 | 0.89 |  |  | 102%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xkpb | pfet_01v8 | 2.01 | 2.10 | 2.11 | 0.89 | 2.06 | 106%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xkpc | pfet_01v8 | 2.01 | 2.01 | 1.10 |  |  | 101%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xkpd | pfet_01v8 | 2.04 | 2.01 | 1.83 | 1.05 | 1.60 | 103%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xkpe | pfet_01v8 | 2.10 | 2.07 | 2.01 | 1.60 | 2.03 | 106%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xqdp | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 102%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xqfp | pfet_01v8 | 1.97 | 1.99 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xqrp | pfet_01v8 | 2.01 | 2.01 | 2.02 |  |  | 102%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xrap | pfet_01v8 | 2.01 | 2.01 | 1.99 |  |  | 101%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xraq | pfet_01v8 | 2.01 | 2.01 | 1.99 |  |  | 101%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xrbp | pfet_01v8 | 2.02 | 2.01 | 2.01 |  |  | 102%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xrcp | pfet_01v8 | 1.99 | 2.03 | 2.03 |  |  | 103%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xrp | pfet_01v8 | 1.35 | 0.00 | 1.35 |  |  | 68%, GS in d40_rl50 tt |
| xdrive.xreverse.xrwip | pfet_01v8 | 2.02 | 2.01 | 2.00 |  |  | 102%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xrwp | pfet_01v8 | 1.50 | 1.45 | 2.02 |  |  | 102%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xspa | pfet_01v8 | 1.99 | 2.02 | 2.09 | 1.61 | 2.01 | 106%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xspb | pfet_01v8 | 2.03 | 2.03 | 1.61 |  |  | 103%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xtd | pfet_01v8 | 1.47 | 0.00 | 1.47 |  |  | 74%, GS in d40_rl50 tt |
| xdrive.xreverse.xtip | pfet_01v8 | 1.99 | 1.99 | 2.01 |  |  | 102%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xtop | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 102%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xtp | pfet_01v8 | 1.47 | 1.44 | 1.99 |  |  | 101%, DS in d40_rl50 ff_hot |
| xdrive.xreverse.xzp | pfet_01v8 | 1.35 | 1.35 | 2.00 |  |  | 101%, DS in d40_rl50 ff_hot |
| xovp.xca | pfet_01v8 | 1.26 | 0.83 | 0.63 | 0.80 | 1.26 | 64%, BD in d40_rl50 ff_hot |
| xovp.xcb | pfet_01v8 | 1.00 | 0.40 | 1.39 | 0.80 | 2.00 | 101%, BD in d40_rl50 ff_hot |
| xovp.xctl | pfet_01v8 | 1.40 | 1.19 | 0.80 |  |  | 71%, GS in d40_rl50 ss_cold |
| xovp.xep | pfet_01v8 | 2.01 | 2.01 | 1.98 |  |  | 101%, GS in d40_rl50 ff_hot |
| xovp.xgpa | pfet_01v8 | 1.98 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xovp.xgpb | pfet_01v8 | 0.02 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xovp.xq1p | pfet_01v8 | 2.00 | 2.00 | 0.01 |  |  | 101%, GS in d40_rl50 ff_hot |
| xovp.xq2p | pfet_01v8 | 0.01 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xbkc | pfet_01v8 | 1.98 | 2.01 | 2.15 | 0.21 | 2.01 | 109%, DS in d40_rl50 ff_hot |
| xramp.xbkd | pfet_01v8 | 2.01 | 2.01 | 0.21 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xblap | pfet_01v8 | 2.00 | 2.00 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xblbp | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xblgc | pfet_01v8 | 2.03 | 2.01 | 2.01 |  |  | 102%, GS in d40_rl50 ff_hot |
| xramp.xblgd | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, GD in d40_rl50 ff_hot |
| xramp.xblp | pfet_01v8 | 2.01 | 2.00 | 2.00 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xdb1p | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xdb2p | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xe1a | pfet_01v8 | 1.27 | 0.85 | 0.80 | 0.82 | 1.25 | 64%, GS in d40_rl50 ss_cold |
| xramp.xe1b | pfet_01v8 | 1.00 | 0.58 | 1.54 | 0.82 | 2.00 | 101%, BD in d40_rl50 ff_hot |
| xramp.xe1ip | pfet_01v8 | 2.00 | 2.00 | 0.00 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xe1jp | pfet_01v8 | 0.00 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xe1t | pfet_01v8 | 1.40 | 1.34 | 0.82 |  |  | 71%, GS in d40_rl50 ss_cold |
| xramp.xenp | pfet_01v8 | 1.98 | 2.01 | 2.01 |  |  | 101%, GD in d40_rl50 ff_hot |
| xramp.xlbc | pfet_01v8 | 2.02 | 2.04 | 2.01 |  |  | 103%, GD in d40_rl50 ff_hot |
| xramp.xlbd | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xlqc | pfet_01v8 | 2.06 | 2.06 | 2.01 |  |  | 104%, GS in d40_rl50 ff_hot |
| xramp.xlqd | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xob1p | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xob2p | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xonap | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xonbp | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xongc | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xongd | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xonl | pfet_01v8 | 1.41 | 1.39 | 1.34 |  |  | 71%, GS in d40_rl50 ss_cold |
| xramp.xonp | pfet_01v8 | 1.98 | 2.01 | 1.99 | 1.34 | 2.01 | 101%, GD in d40_rl50 ff_hot |
| xramp.xopap | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xopbp | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xopgc | pfet_01v8 | 2.04 | 2.01 | 2.01 |  |  | 103%, GS in d40_rl50 ff_hot |
| xramp.xopgd | pfet_01v8 | 2.05 | 2.01 | 2.01 |  |  | 103%, GS in d40_rl50 ff_hot |
| xramp.xopl | pfet_01v8 | 1.48 | 1.39 | 1.34 |  |  | 75%, GS in d60_rl150 ss_cold |
| xramp.xopp | pfet_01v8 | 1.98 | 2.01 | 1.99 | 1.34 | 2.01 | 101%, GD in d40_rl50 ff_hot |
| xramp.xrqc | pfet_01v8 | 2.01 | 2.01 | 1.97 | 0.09 | 1.98 | 101%, GS in d40_rl50 ff_hot |
| xramp.xrqd | pfet_01v8 | 2.01 | 2.01 | 0.09 |  |  | 101%, GS in d40_rl50 ff_hot |
| xramp.xrsc | pfet_01v8 | 2.01 | 2.01 | 1.99 | 1.67 | 2.02 | 102%, BD in d40_rl50 ff_hot |
| xramp.xrsd | pfet_01v8 | 2.01 | 2.01 | 1.67 |  |  | 102%, GS in d40_rl50 ff_hot |
| xramp.xshc | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xshd | pfet_01v8 | 2.01 | 2.01 | 2.01 |  |  | 101%, DS in d40_rl50 ff_hot |
| xramp.xsrc1 | pfet_01v8 | 1.40 | 1.38 | 0.04 |  |  | 71%, GS in d40_rl50 ss_cold |
| xramp.xsrc2 | pfet_01v8 | 1.38 | 1.35 | 0.03 | 0.04 | 0.06 | 70%, GS in d40_rl50 ss_cold |
| xramp.xsrc3 | pfet_01v8 | 1.35 | 1.32 | 0.04 | 0.06 | 0.10 | 68%, GS in d40_rl50 ss_cold |
| xramp.xsrc4 | pfet_01v8 | 1.32 | 1.29 | 0.04 | 0.10 | 0.14 | 67%, GS in d40_rl50 ss_cold |
| xramp.xsrc5 | pfet_01v8 | 1.29 | 1.24 | 0.06 | 0.14 | 0.20 | 65%, GS in d40_rl50 ss_cold |
| xramp.xsrc6 | pfet_01v8 | 1.24 | 0.74 | 1.82 | 0.20 | 2.01 | 101%, BD in d40_rl50 ff_hot |
| xramp.xstc | pfet_01v8 | 2.01 | 2.01 | 2.06 |  |  | 104%, DS in d40_rl50 ff_hot |
| xramp.xstd | pfet_01v8 | 2.03 | 2.05 | 2.06 |  |  | 104%, DS in d40_rl50 ff_hot |
| xramp.xstf | pfet_01v8 | 2.01 | 2.05 | 2.06 |  |  | 104%, DS in d40_rl50 ff_hot |
| xbridge.xdnn | nfet_g5v0d10v5 | 1.60 | 1.52 | 2.33 | 0.76 | 2.87 | 29%, GS in d40_rl50 ff_hot |
| xbridge.xdnp | nfet_g5v0d10v5 | 1.60 | 1.51 | 2.33 | 0.76 | 2.84 | 29%, GS in d40_rl50 ff_hot |
| xbridge.xmcg | nfet_g5v0d10v5 | 1.00 | 0.00 | 1.00 | 0.33 | 1.06 | 18%, GS in d40_rl50 ss_cold |
| xbridge.xmcn | nfet_g5v0d10v5 | 2.10 | 2.09 | 1.01 | 1.19 | 2.18 | 38%, GS in d40_rl50 ff_hot |
| xbridge.xmcp | nfet_g5v0d10v5 | 2.12 | 2.12 | 1.00 | 1.19 | 2.17 | 38%, GS in d40_rl50 ff_hot |
| xbridge.xmcs | nfet_g5v0d10v5 | 1.34 | 2.23 | 1.86 | 2.02 | 3.03 | 37%, BS in d40_rl50 ff_hot |
| xbridge.xmf | nfet_g5v0d10v5 | 2.02 | 3.03 | 3.03 | 0.65 | 3.03 | 37%, GS in d40_rl50 ff_hot |
| xbridge.xmi1n | nfet_g5v0d10v5 | 2.10 | 2.11 | 2.00 | 0.33 | 2.00 | 38%, GS in d40_rl50 ff_hot |
| xbridge.xmi2n | nfet_g5v0d10v5 | 2.00 | 2.11 | 2.10 | 0.33 | 2.04 | 36%, GS in d40_rl50 ff_hot |
| xbridge.xmi3n | nfet_g5v0d10v5 | 2.11 | 2.10 | 2.02 | 0.33 | 2.02 | 38%, GS in d40_rl50 ff_hot |
| xbridge.xmi4n | nfet_g5v0d10v5 | 2.02 | 2.11 | 2.11 | 0.33 | 2.05 | 37%, GS in d40_rl50 ff_hot |
| xbridge.xmi5n | nfet_g5v0d10v5 | 2.11 | 2.11 | 2.02 | 0.33 | 2.02 | 38%, GS in d40_rl50 ff_hot |
| xbridge.xmnn | nfet_g5v0d10v5 | 2.89 | 2.87 | 3.03 | 0.43 | 3.04 | 53%, GS in d40_rl50 ff_hot |
| xbridge.xmnp | nfet_g5v0d10v5 | 2.86 | 2.83 | 3.05 | 0.50 | 3.04 | 52%, GS in d40_rl50 ff_hot |
| xbridge.xmqn | nfet_g5v0d10v5 | 1.68 | 2.46 | 2.46 |  |  | 31%, GS in d40_rl50 tt |
| xbridge.xmqp | nfet_g5v0d10v5 | 1.68 | 2.45 | 2.46 |  |  | 31%, GS in d40_rl50 tt |
| xbridge.xmro | nfet_g5v0d10v5 | 0.76 | 0.00 | 0.76 |  |  | 14%, GS in d40_rl50 ss_cold |
| xbridge.xmrs | nfet_g5v0d10v5 | 0.75 | 0.00 | 0.75 |  |  | 14%, GS in d60_rl150 ss_cold |
| xbridge.xmyn | nfet_g5v0d10v5 | 3.00 | 3.00 | 1.68 |  |  | 55%, GS in d40_rl50 ff_hot |
| xbridge.xmyp | nfet_g5v0d10v5 | 2.99 | 2.99 | 1.68 |  |  | 54%, GS in d40_rl50 ff_hot |
| xbridge.xmzcn | nfet_g5v0d10v5 | 2.01 | 2.00 | 1.97 | 1.05 | 3.00 | 36%, GS in d40_rl50 ff_hot |
| xbridge.xmzcp | nfet_g5v0d10v5 | 2.01 | 2.00 | 1.96 | 1.05 | 2.99 | 36%, GS in d40_rl50 ff_hot |
| xbridge.xsnn | nfet_g5v0d10v5 | 2.33 | 2.31 | 2.33 | 0.76 | 2.87 | 42%, GS in d40_rl50 ff_hot |
| xbridge.xsnp | nfet_g5v0d10v5 | 2.33 | 2.31 | 2.33 | 0.76 | 2.84 | 42%, GS in d40_rl50 ff_hot |
| xcore.xsync_n.xmc | nfet_g5v0d10v5 | 2.00 | 1.99 | 1.07 | 1.18 | 1.98 | 36%, GS in d40_rl50 ff_hot |
| xcore.xsync_n.xms | nfet_g5v0d10v5 | 2.11 | 2.10 | 1.62 | 1.43 | 3.04 | 38%, GS in d40_rl50 ff_hot |
| xcore.xsync_p.xmc | nfet_g5v0d10v5 | 2.00 | 1.99 | 1.07 | 1.18 | 1.98 | 36%, GS in d40_rl50 ff_hot |
| xcore.xsync_p.xms | nfet_g5v0d10v5 | 2.11 | 2.10 | 1.62 | 1.43 | 3.04 | 38%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xdsm | nfet_g5v0d10v5 | 2.01 | 2.03 | 2.03 |  |  | 37%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xdsn | nfet_g5v0d10v5 | 3.10 | 3.10 | 2.03 |  |  | 56%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xgln | nfet_g5v0d10v5 | 3.44 | 3.44 | 2.01 |  |  | 62%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xmn1n | nfet_g5v0d10v5 | 2.08 | 2.08 | 2.10 | 0.33 | 2.10 | 38%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xmp1n | nfet_g5v0d10v5 | 3.13 | 3.33 | 3.09 |  |  | 57%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xmp2n | nfet_g5v0d10v5 | 3.09 | 3.11 | 3.12 |  |  | 56%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xmp3n | nfet_g5v0d10v5 | 3.12 | 3.12 | 3.10 |  |  | 57%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xmp4n | nfet_g5v0d10v5 | 3.10 | 3.43 | 3.44 |  |  | 56%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xpdc | nfet_g5v0d10v5 | 2.02 | 3.09 | 2.19 | 2.44 | 3.38 | 44%, BS in d40_rl50 ff_hot |
| xdrive.xdriver.xpdd | nfet_g5v0d10v5 | 2.00 | 2.44 | 2.44 |  |  | 36%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xpoc | nfet_g5v0d10v5 | 3.15 | 3.12 | 3.09 | 1.74 | 3.09 | 57%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xpod | nfet_g5v0d10v5 | 3.11 | 3.10 | 1.74 |  |  | 57%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xsnn | nfet_g5v0d10v5 | 2.01 | 2.05 | 2.12 |  |  | 37%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xspk | nfet_g5v0d10v5 | 2.33 | 2.00 | 3.10 |  |  | 42%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xspn | nfet_g5v0d10v5 | 3.44 | 3.44 | 3.10 |  |  | 62%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xrc | nfet_g5v0d10v5 | 1.98 | 1.98 | 1.72 | 1.03 | 2.73 | 36%, GS in d40_rl50 ff_hot |
| xdrive.xselect.xian | nfet_g5v0d10v5 | 3.14 | 3.12 | 2.00 |  |  | 57%, GS in d40_rl50 ff_hot |
| xdrive.xselect.xibn | nfet_g5v0d10v5 | 2.00 | 3.11 | 3.10 |  |  | 36%, GS in d40_rl50 ff_hot |
| xdrive.xselect.xsoc | nfet_g5v0d10v5 | 2.00 | 2.00 | 2.10 | 1.07 | 3.14 | 36%, GS in d40_rl50 ff_hot |
| xdrive.xshifter.xmna | nfet_g5v0d10v5 | 2.06 | 3.09 | 3.30 |  |  | 37%, GS in d40_rl50 ff_hot |
| xdrive.xshifter.xmnb | nfet_g5v0d10v5 | 2.02 | 3.10 | 3.13 |  |  | 37%, GS in d40_rl50 ff_hot |
| xswitches.xmn | nfet_g5v0d10v5 | 2.07 | 4.30 | 4.53 | 0.65 | 4.42 | 41%, DS in d40_rl50 ff_hot |
| xbridge.xmcd | pfet_g5v0d10v5 | 1.32 | 0.00 | 1.32 |  |  | 24%, GS in d60_rl150 ss_cold |
| xbridge.xmch | pfet_g5v0d10v5 | 2.10 | 2.11 | 2.11 | 0.55 | 2.11 | 38%, GS in d40_rl50 ff_hot |
| xbridge.xmcl | pfet_g5v0d10v5 | 1.32 | 1.24 | 2.11 |  |  | 24%, GS in d60_rl150 ss_cold |
| xbridge.xmcm | pfet_g5v0d10v5 | 1.32 | 1.30 | 0.55 |  |  | 24%, GS in d60_rl150 ss_cold |
| xbridge.xmcr | pfet_g5v0d10v5 | 1.32 | 0.65 | 1.30 |  |  | 24%, GS in d60_rl150 ss_cold |
| xbridge.xmdn | pfet_g5v0d10v5 | 1.14 | 1.46 | 2.05 |  |  | 21%, GS in d40_rl50 ss_cold |
| xbridge.xmdp | pfet_g5v0d10v5 | 1.14 | 1.37 | 2.00 |  |  | 21%, GS in d40_rl50 ss_cold |
| xbridge.xmi1p | pfet_g5v0d10v5 | 2.11 | 2.11 | 2.11 |  |  | 38%, GS in d60_rl150 ss_cold |
| xbridge.xmi2p | pfet_g5v0d10v5 | 2.11 | 2.11 | 2.00 |  |  | 38%, GS in d40_rl50 ff_hot |
| xbridge.xmi3p | pfet_g5v0d10v5 | 2.00 | 2.11 | 2.11 |  |  | 36%, GS in d40_rl50 ff_hot |
| xbridge.xmi4p | pfet_g5v0d10v5 | 2.11 | 2.11 | 2.02 |  |  | 38%, GS in d40_rl50 ff_hot |
| xbridge.xmi5p | pfet_g5v0d10v5 | 2.02 | 2.11 | 2.11 |  |  | 37%, GS in d40_rl50 ff_hot |
| xbridge.xmpn | pfet_g5v0d10v5 | 2.48 | 2.48 | 3.05 |  |  | 45%, GS in d40_rl50 ff_hot |
| xbridge.xmpp | pfet_g5v0d10v5 | 2.50 | 2.48 | 3.03 |  |  | 45%, GS in d40_rl50 ff_hot |
| xbridge.xmrn | pfet_g5v0d10v5 | 1.09 | 0.36 | 1.09 |  |  | 20%, GS in d40_rl50 ss_cold |
| xbridge.xmrp | pfet_g5v0d10v5 | 1.10 | 0.36 | 1.10 |  |  | 20%, GS in d40_rl50 ss_cold |
| xbridge.xmun | pfet_g5v0d10v5 | 3.04 | 1.68 | 3.04 |  |  | 55%, GS in d40_rl50 ff_hot |
| xbridge.xmup | pfet_g5v0d10v5 | 3.04 | 1.68 | 3.03 |  |  | 55%, GS in d40_rl50 ff_hot |
| xbridge.xspn | pfet_g5v0d10v5 | 1.91 | 2.29 | 0.87 | 2.46 | 2.85 | 45%, BS in d40_rl50 ff_hot |
| xbridge.xspp | pfet_g5v0d10v5 | 1.91 | 2.29 | 0.84 | 2.48 | 2.85 | 45%, BS in d40_rl50 ff_hot |
| xcore.xsync_n.xm3a | pfet_g5v0d10v5 | 1.42 | 1.36 | 1.99 |  |  | 26%, GS in d40_rl50 ss_cold |
| xcore.xsync_n.xm3b | pfet_g5v0d10v5 | 1.42 | 1.38 | 1.23 |  |  | 26%, GS in d40_rl50 ss_cold |
| xcore.xsync_n.xmi | pfet_g5v0d10v5 | 1.42 | 1.37 | 1.61 |  |  | 26%, GS in d40_rl50 ss_cold |
| xcore.xsync_n.xmr | pfet_g5v0d10v5 | 1.42 | 0.00 | 1.42 |  |  | 26%, GS in d40_rl50 ss_cold |
| xcore.xsync_p.xm3a | pfet_g5v0d10v5 | 1.42 | 1.36 | 1.99 |  |  | 26%, GS in d40_rl50 ss_cold |
| xcore.xsync_p.xm3b | pfet_g5v0d10v5 | 1.42 | 1.38 | 1.23 |  |  | 26%, GS in d40_rl50 ss_cold |
| xcore.xsync_p.xmi | pfet_g5v0d10v5 | 1.42 | 1.37 | 1.61 |  |  | 26%, GS in d40_rl50 ss_cold |
| xcore.xsync_p.xmr | pfet_g5v0d10v5 | 1.42 | 0.00 | 1.42 |  |  | 26%, GS in d40_rl50 ss_cold |
| xdrive.xdriver.xdsp | pfet_g5v0d10v5 | 2.11 | 3.10 | 2.27 | 1.23 | 2.03 | 38%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xdsq | pfet_g5v0d10v5 | 2.00 | 2.00 | 1.23 |  |  | 36%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xglp | pfet_g5v0d10v5 | 2.01 | 3.44 | 2.00 |  |  | 37%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xmn1p | pfet_g5v0d10v5 | 2.03 | 2.08 | 2.11 |  |  | 37%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xmp1p | pfet_g5v0d10v5 | 3.34 | 3.33 | 3.11 |  |  | 61%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xmp2p | pfet_g5v0d10v5 | 3.11 | 3.11 | 3.09 |  |  | 57%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xmp3p | pfet_g5v0d10v5 | 3.09 | 3.12 | 3.11 |  |  | 56%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xmp4d | pfet_g5v0d10v5 | 2.23 | 3.15 | 2.01 | 1.14 | 3.09 | 41%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xmp4e | pfet_g5v0d10v5 | 2.23 | 3.15 | 2.01 | 1.14 | 3.09 | 41%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xmp4p | pfet_g5v0d10v5 | 3.41 | 3.22 | 3.09 | 0.81 | 3.09 | 62%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xmp4q | pfet_g5v0d10v5 | 3.41 | 3.22 | 3.09 | 0.81 | 3.09 | 62%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xpda | pfet_g5v0d10v5 | 3.09 | 3.09 | 2.02 |  |  | 56%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xpdb | pfet_g5v0d10v5 | 3.35 | 3.10 | 2.02 |  |  | 61%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xpoa | pfet_g5v0d10v5 | 3.09 | 3.15 | 3.15 |  |  | 56%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xpob | pfet_g5v0d10v5 | 2.19 | 3.14 | 3.15 |  |  | 40%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xsnp | pfet_g5v0d10v5 | 2.06 | 2.05 | 2.00 |  |  | 38%, GS in d40_rl50 ff_hot |
| xdrive.xdriver.xspp | pfet_g5v0d10v5 | 3.09 | 3.44 | 3.19 |  |  | 56%, GS in d40_rl50 ff_hot |
| xdrive.xreverse.xrd | pfet_g5v0d10v5 | 1.36 | 0.00 | 1.36 |  |  | 25%, GS in d40_rl50 ss_cold |
| xdrive.xreverse.xrr | pfet_g5v0d10v5 | 1.36 | 2.11 | 2.64 |  |  | 25%, GS in d40_rl50 ss_cold |
| xdrive.xreverse.xso | pfet_g5v0d10v5 | 2.78 | 2.51 | 3.36 |  |  | 51%, GS in d40_rl50 ss_cold |
| xdrive.xselect.xiap | pfet_g5v0d10v5 | 2.00 | 3.12 | 3.10 |  |  | 36%, GS in d40_rl50 ff_hot |
| xdrive.xselect.xibp | pfet_g5v0d10v5 | 3.11 | 3.10 | 2.01 |  |  | 56%, GS in d40_rl50 ff_hot |
| xdrive.xselect.xmcd | pfet_g5v0d10v5 | 1.29 | 0.00 | 1.29 |  |  | 24%, GS in d40_rl50 ss_cold |
| xdrive.xselect.xmch | pfet_g5v0d10v5 | 2.22 | 2.18 | 1.29 |  |  | 40%, GS in d40_rl50 ff_hot |
| xdrive.xselect.xmco | pfet_g5v0d10v5 | 2.22 | 2.18 | 1.88 |  |  | 40%, GS in d40_rl50 ff_hot |
| xdrive.xselect.xmcs | pfet_g5v0d10v5 | 3.12 | 3.12 | 1.85 | 1.29 | 1.88 | 57%, GS in d40_rl50 ff_hot |
| xdrive.xselect.xmdd | pfet_g5v0d10v5 | 2.01 | 2.00 | 1.14 |  |  | 36%, GS in d40_rl50 ff_hot |
| xdrive.xselect.xmout | pfet_g5v0d10v5 | 3.16 | 3.10 | 1.98 |  |  | 57%, GS in d40_rl50 ff_hot |
| xdrive.xshifter.xmpa | pfet_g5v0d10v5 | 3.34 | 3.25 | 3.58 |  |  | 61%, GS in d40_rl50 ff_hot |
| xdrive.xshifter.xmpb | pfet_g5v0d10v5 | 3.58 | 3.30 | 3.34 |  |  | 65%, GS in d40_rl50 ff_hot |
| xswitches.xmp | pfet_g5v0d10v5 | 3.10 | 3.53 | 3.53 | 0.96 | 3.52 | 56%, GS in d40_rl50 ff_hot |
| xswitches.xmwg | pfet_g5v0d10v5 | 3.10 | 3.53 | 3.52 |  |  | 56%, GS in d40_rl50 ff_hot |
| xswitches.xmwl | pfet_g5v0d10v5 | 1.69 | 3.53 | 3.52 |  |  | 32%, GD in d40_rl50 ff_hot |
| xswitches.xmwm | pfet_g5v0d10v5 | 1.69 | 3.53 | 3.52 |  |  | 32%, GD in d40_rl50 ff_hot |
| xswitches.xmwo | pfet_g5v0d10v5 | 3.53 | 3.52 | 1.68 |  |  | 64%, GS in d40_rl50 ff_hot |
