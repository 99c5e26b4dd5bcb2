# Voltage stress

The stress runs simulate the whole rectifier as the row benches do, with the drawn core from its extraction, and keep the voltage of every MOSFET terminal. The worst absolute voltage of each terminal pair over a run is compared with its rating. A 1.8 V device is held to 1.98 V on every pair. A g5v0d10v5 device is held to the ranges in which the kit's models are valid (SKY130 PDK documentation, Device Details, sections 5.0V/10.5V NMOS FET and 5.0V/10.5V PMOS FET): 5.5 V from gate to source, 11.0 V from gate to drain and from drain to source, 5.5 V from body to source and 11.0 V from body to drain. The source is taken at each instant as the channel terminal at the lower voltage for an NMOS and at the higher for a PMOS, so the gate-drain voltage of an off device may reach its VDS. The body pairs are given only where the body is not tied to a channel terminal. Device names are those of the schematic below the rectifier instance, and the fingers of an extracted device count as one.

The higher of vout and lx must stay at or below 5.5 V against vss, which counts lx's overshoot against the gate-source limit of MP and the vout-domain devices. V(vdd) - V(vss), V(vdd) - V(pgnd), V(vdrv) - V(pgnd) must each stay at or below 1.98 V, because 1.8 V devices sit across them.

You regenerate this file with `make stress`, which runs the benches of benches/stress/stress.toml at every corner into build/stress and then `python3 scripts/stress.py report --markdown doc/stress-results.md`. Do not edit it by hand.

## Runs

Duty, VPEAK (pi/2 times the mean of |V2|) and VOUT are the means over the final 20 us of a run, or over its second half where it stopped early. A stress run needs no trim to hold, only a run that got through, and a run that stops gives its worst voltages up to the time that it reached. vrect_min_v (the lowest of vrect, ac_p and ac_n against vss) and il_min_ma (the most negative current in L) are printed by the deck over the whole run.

| Run | Corner | Condition | Time points | Reached | Duty | VPEAK | VOUT | Largest \|V2\| | vrect_min_v | il_min_ma | Notes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| stress_d60_rl150 | ss_cold | D = 0.60, RL = 150 ohm, VPEAK = 3.0 V, pwm_en at 3 us | 13388 | 4.5 us | 0.279 | 1.518 V | 1.189 V | 1.77 V at 4.282 us | -0.647 V | -1.3 mA | the section before 6.00022E-06 s took more than 10000 time points, the run stops at 4.51018E-06 s |

## Worst voltage of each device kind

Each cell gives the worst voltage over the kind's devices and the device that has it.

### nfet_01v8

| Run | \|VGS\| (max 1.98 V) | \|VGD\| (max 1.98 V) | \|VDS\| (max 1.98 V) | \|VBS\| (max 1.98 V) | \|VBD\| (max 1.98 V) |
|---|---|---|---|---|---|
| d60_rl150 ss_cold | 1.81 V, xdrive.xdeadtime.xdnn | 1.81 V, xdrive.xdeadtime.xdnn | 1.87 V, xdrive.xreverse.xbna | 1.38 V, xcore.xsync_p.xs1 | 1.69 V, xramp.xsta |

### pfet_01v8

| Run | \|VGS\| (max 1.98 V) | \|VGD\| (max 1.98 V) | \|VDS\| (max 1.98 V) | \|VBS\| (max 1.98 V) | \|VBD\| (max 1.98 V) |
|---|---|---|---|---|---|
| d60_rl150 ss_cold | 1.78 V, xdrive.xdriver.xmn3p | 1.81 V, xdrive.xdeadtime.xdnp | 1.90 V, xdrive.xreverse.xkpe | 1.62 V, xramp.xrsc | 1.83 V, xdrive.xreverse.xbpc |

### nfet_g5v0d10v5

| Run | \|VGS\| (max 5.50 V) | \|VGD\| (max 11.00 V) | \|VDS\| (max 11.00 V) | \|VBS\| (max 5.50 V) | \|VBD\| (max 11.00 V) |
|---|---|---|---|---|---|
| d60_rl150 ss_cold | 2.02 V, xbridge.xmnp | 2.11 V, xbridge.xmi1n | 2.02 V, xswitches.xmn | 1.62 V, xbridge.xmcs | 2.02 V, xswitches.xmn |

### pfet_g5v0d10v5

| Run | \|VGS\| (max 5.50 V) | \|VGD\| (max 11.00 V) | \|VDS\| (max 11.00 V) | \|VBS\| (max 5.50 V) | \|VBD\| (max 11.00 V) |
|---|---|---|---|---|---|
| d60_rl150 ss_cold | 2.19 V, xdrive.xshifter.xmpb | 2.11 V, xbridge.xmch | 2.19 V, xdrive.xshifter.xmpa | 1.46 V, xbridge.xspn | 2.11 V, xbridge.xmch |

## Switch node and output

MP turns off where gp rises through half of max(vout, vdd), and MN where gn falls through half of vdd. The turn-off figures take the largest V(lx) - V(well) from 5 ns before to 60 ns after each such edge, over the whole run or from 30 us, where vout runs free of the testbench's hold.

| Run | Largest vout | max(V(vout), V(lx)) - V(vss) (max 5.5 V) | lx above vout | lx below vss | lx above well | at MP turn-off | at MP turn-off from 30 us | at MN turn-off |
|---|---|---|---|---|---|---|---|---|
| d60_rl150 ss_cold | 1.61 V at 4.510 us | 2.02 V at 3.284 us | 0.86 V at 3.284 us | 0.29 V at 4.510 us | 0.78 V at 3.255 us | 0.49 V at 3.283 us | none | none |

## Supply on the die

vdd, vdrv, vss and pgnd each reach the board through their own bond wire, so the switch currents move both grounds against the supplies and against each other.

| Run | V(vdd) - V(vss) (max 1.98 V) | V(vdd) - V(pgnd) (max 1.98 V) | V(vdrv) - V(pgnd) (max 1.98 V) | vss lowest | vss highest | pgnd lowest | pgnd highest |
|---|---|---|---|---|---|---|---|
| d60_rl150 ss_cold | 1.64 V at 3.883 us | 1.79 V at 4.510 us | 1.78 V at 4.510 us | -0.02 V at 3.882 us | 0.17 V at 4.510 us | -0.16 V at 4.510 us | 0.05 V at 3.882 us |

## Synchronizer hold switch S1

| Run | xsync_p.xs1 \|VGS\| | xsync_n.xs1 \|VGS\| | xsync_p.xs1 \|VGD\| | xsync_n.xs1 \|VGD\| |
|---|---|---|---|---|
| d60_rl150 ss_cold | 1.38 V at 4.509 us | 1.37 V at 2.680 us | 1.62 V at 3.660 us | 1.62 V at 4.505 us |

## Ratings broken

No device, output or supply exceeds its rating in these runs.

## Every device

The worst voltage of each device over every run. The last column names the run and the terminal pair that come nearest to the device's rating, as a share of it.

| Device | Kind | \|VGS\| | \|VGD\| | \|VDS\| | \|VBS\| | \|VBD\| | Nearest its rating |
|---|---|---|---|---|---|---|---|
| xbias.xmn1 | nfet_01v8 | 0.89 | 0.00 | 0.89 |  |  | 45%, GS in d60_rl150 ss_cold |
| xbias.xmn2 | nfet_01v8 | 0.89 | 0.77 | 0.25 |  |  | 45%, GS in d60_rl150 ss_cold |
| xbridge.xmbs | nfet_01v8 | 0.89 | 0.61 | 0.43 |  |  | 45%, GS in d60_rl150 ss_cold |
| xbridge.xmcb | nfet_01v8 | 0.89 | 0.67 | 0.42 |  |  | 45%, GS in d60_rl150 ss_cold |
| xbridge.xmfo | nfet_01v8 | 0.81 | 0.19 | 0.99 | 0.75 | 1.64 | 83%, BD in d60_rl150 ss_cold |
| xbridge.xmfs | nfet_01v8 | 0.70 | 0.00 | 0.70 | 0.75 | 1.45 | 73%, BD in d60_rl150 ss_cold |
| xbridge.xmsn | nfet_01v8 | 1.06 | 0.89 | 0.63 |  |  | 53%, GS in d60_rl150 ss_cold |
| xbridge.xmsp | nfet_01v8 | 1.00 | 0.89 | 0.63 |  |  | 51%, GS in d60_rl150 ss_cold |
| xbridge.xmzsn | nfet_01v8 | 0.92 | 0.89 | 0.50 |  |  | 47%, GS in d60_rl150 ss_cold |
| xbridge.xmzsp | nfet_01v8 | 0.94 | 0.89 | 0.51 |  |  | 47%, GS in d60_rl150 ss_cold |
| xcore.x42 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d60_rl150 ss_cold |
| xcore.x68 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d60_rl150 ss_cold |
| xcore.x69 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d60_rl150 ss_cold |
| xcore.x77 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xm3 | nfet_01v8 | 0.88 | 0.00 | 0.88 |  |  | 44%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xm4 | nfet_01v8 | 0.88 | 0.87 | 0.62 |  |  | 44%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xm6 | nfet_01v8 | 0.62 | 1.63 | 1.63 |  |  | 82%, DS in d60_rl150 ss_cold |
| xcore.xcomp.xmb | nfet_01v8 | 0.89 | 0.72 | 0.31 |  |  | 45%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xn1 | nfet_01v8 | 1.63 | 1.63 | 0.00 |  |  | 82%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xm1 | nfet_01v8 | 0.74 | 0.00 | 0.74 | 0.99 | 1.62 | 82%, BD in d60_rl150 ss_cold |
| xcore.xsync_n.xm2 | nfet_01v8 | 1.37 | 1.37 | 0.64 |  |  | 69%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xmb | nfet_01v8 | 0.89 | 0.75 | 0.31 |  |  | 45%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xn1 | nfet_01v8 | 1.60 | 1.61 | 1.66 |  |  | 84%, DS in d60_rl150 ss_cold |
| xcore.xsync_n.xn2 | nfet_01v8 | 1.66 | 1.72 | 1.70 |  |  | 87%, GD in d60_rl150 ss_cold |
| xcore.xsync_n.xn3 | nfet_01v8 | 1.70 | 1.70 | 1.65 |  |  | 86%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xs1 | nfet_01v8 | 1.37 | 1.62 | 0.31 | 1.37 | 1.62 | 82%, GD in d60_rl150 ss_cold |
| xcore.xsync_p.xm1 | nfet_01v8 | 0.75 | 0.00 | 0.75 | 0.99 | 1.62 | 82%, BD in d60_rl150 ss_cold |
| xcore.xsync_p.xm2 | nfet_01v8 | 1.38 | 1.37 | 0.80 |  |  | 69%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xmb | nfet_01v8 | 0.89 | 0.77 | 0.30 |  |  | 45%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xn1 | nfet_01v8 | 1.63 | 1.63 | 1.66 |  |  | 84%, DS in d60_rl150 ss_cold |
| xcore.xsync_p.xn2 | nfet_01v8 | 1.66 | 1.66 | 1.65 |  |  | 84%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xn3 | nfet_01v8 | 1.65 | 1.65 | 1.65 |  |  | 83%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xs1 | nfet_01v8 | 1.38 | 1.62 | 0.31 | 1.38 | 1.62 | 82%, BD in d60_rl150 ss_cold |
| xdrive.xdeadtime.xbfn | nfet_01v8 | 1.64 | 1.66 | 1.69 |  |  | 85%, DS in d60_rl150 ss_cold |
| xdrive.xdeadtime.xbsn | nfet_01v8 | 1.69 | 1.69 | 1.64 |  |  | 85%, GS in d60_rl150 ss_cold |
| xdrive.xdeadtime.xdnin | nfet_01v8 | 1.63 | 1.66 | 1.66 |  |  | 84%, DS in d60_rl150 ss_cold |
| xdrive.xdeadtime.xdnn | nfet_01v8 | 1.81 | 1.81 | 1.63 | 0.02 | 1.63 | 91%, GS in d60_rl150 ss_cold |
| xdrive.xdeadtime.xdns | nfet_01v8 | 0.90 | 0.89 | 0.02 |  |  | 46%, GS in d60_rl150 ss_cold |
| xdrive.xdeadtime.xdpin | nfet_01v8 | 1.63 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xdrive.xdeadtime.xdpn | nfet_01v8 | 1.67 | 1.70 | 1.63 | 0.65 | 1.63 | 86%, GD in d60_rl150 ss_cold |
| xdrive.xdeadtime.xdps | nfet_01v8 | 0.90 | 0.89 | 0.65 |  |  | 46%, GS in d60_rl150 ss_cold |
| xdrive.xdeadtime.xgna | nfet_01v8 | 1.64 | 1.64 | 1.26 | 1.08 | 1.65 | 83%, BD in d60_rl150 ss_cold |
| xdrive.xdeadtime.xgnb | nfet_01v8 | 1.64 | 1.64 | 1.08 |  |  | 83%, GS in d60_rl150 ss_cold |
| xdrive.xdeadtime.xgpa | nfet_01v8 | 1.64 | 1.64 | 1.25 | 0.99 | 1.64 | 83%, BD in d60_rl150 ss_cold |
| xdrive.xdeadtime.xgpb | nfet_01v8 | 1.65 | 1.64 | 0.25 | 0.97 | 0.99 | 83%, GS in d60_rl150 ss_cold |
| xdrive.xdeadtime.xgpe | nfet_01v8 | 1.68 | 1.68 | 0.99 |  |  | 85%, GS in d60_rl150 ss_cold |
| xdrive.xdeadtime.xgpin | nfet_01v8 | 1.64 | 1.64 | 1.67 |  |  | 84%, DS in d60_rl150 ss_cold |
| xdrive.xdriver.xmn2n | nfet_01v8 | 1.77 | 1.77 | 1.65 | 0.33 | 1.65 | 89%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xmn3n | nfet_01v8 | 1.65 | 1.76 | 1.76 | 0.33 | 1.64 | 89%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xana | nfet_01v8 | 1.64 | 1.68 | 1.68 |  |  | 85%, GD in d60_rl150 ss_cold |
| xdrive.xreverse.xanb | nfet_01v8 | 1.71 | 1.71 | 1.68 |  |  | 86%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xanc | nfet_01v8 | 1.64 | 1.67 | 1.68 |  |  | 85%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xbna | nfet_01v8 | 1.65 | 1.65 | 1.87 | 1.04 | 1.64 | 94%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xbnb | nfet_01v8 | 1.63 | 1.63 | 1.04 |  |  | 82%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xbnc | nfet_01v8 | 1.68 | 1.67 | 1.64 |  |  | 85%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xdf | nfet_01v8 | 0.89 | 0.89 | 1.62 |  |  | 82%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xdn | nfet_01v8 | 0.76 | 1.01 | 1.62 |  |  | 82%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xfn | nfet_01v8 | 1.22 | 1.61 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xkna | nfet_01v8 | 1.71 | 1.71 | 1.70 |  |  | 86%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xknb | nfet_01v8 | 1.63 | 1.72 | 1.70 |  |  | 87%, GD in d60_rl150 ss_cold |
| xdrive.xreverse.xknc | nfet_01v8 | 1.64 | 1.64 | 1.63 |  |  | 83%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xknd | nfet_01v8 | 1.68 | 1.67 | 1.63 |  |  | 85%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xkne | nfet_01v8 | 1.72 | 1.70 | 1.63 |  |  | 87%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xqdn | nfet_01v8 | 1.62 | 1.64 | 1.68 |  |  | 85%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xqfn | nfet_01v8 | 1.64 | 1.64 | 1.63 |  |  | 83%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xqrn | nfet_01v8 | 1.68 | 1.70 | 1.67 |  |  | 86%, GD in d60_rl150 ss_cold |
| xdrive.xreverse.xram | nfet_01v8 | 1.64 | 1.64 | 0.96 |  |  | 83%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xran | nfet_01v8 | 1.64 | 1.65 | 1.63 | 0.96 | 1.64 | 84%, GD in d60_rl150 ss_cold |
| xdrive.xreverse.xrbn | nfet_01v8 | 1.63 | 1.67 | 1.64 |  |  | 84%, GD in d60_rl150 ss_cold |
| xdrive.xreverse.xrcn | nfet_01v8 | 1.64 | 1.68 | 1.68 |  |  | 85%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xrf | nfet_01v8 | 0.89 | 0.63 | 0.62 |  |  | 45%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xrm | nfet_01v8 | 0.76 | 0.62 | 0.62 |  |  | 38%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xrrd | nfet_01v8 | 0.76 | 0.00 | 0.76 |  |  | 38%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xrs | nfet_01v8 | 0.89 | 0.89 | 0.31 |  |  | 45%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xrwin | nfet_01v8 | 1.62 | 1.62 | 1.63 |  |  | 82%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xrwn | nfet_01v8 | 1.67 | 1.64 | 1.62 |  |  | 85%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xsd | nfet_01v8 | 1.22 | 0.00 | 1.22 |  |  | 62%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xsna | nfet_01v8 | 1.67 | 1.67 | 1.71 |  |  | 86%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xsnb | nfet_01v8 | 1.67 | 1.70 | 1.71 |  |  | 86%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xtin | nfet_01v8 | 1.62 | 1.63 | 1.63 |  |  | 82%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xtm | nfet_01v8 | 0.89 | 0.77 | 0.21 |  |  | 45%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xtn | nfet_01v8 | 1.64 | 1.64 | 1.62 |  |  | 83%, GD in d60_rl150 ss_cold |
| xdrive.xreverse.xton | nfet_01v8 | 1.63 | 1.72 | 1.64 |  |  | 87%, GD in d60_rl150 ss_cold |
| xdrive.xreverse.xzn | nfet_01v8 | 1.22 | 1.61 | 1.63 |  |  | 82%, DS in d60_rl150 ss_cold |
| xdrive.xselect.xsdd | nfet_01v8 | 0.89 | 0.66 | 0.39 |  |  | 45%, GS in d60_rl150 ss_cold |
| xdrive.xselect.xsod | nfet_01v8 | 0.89 | 0.89 | 0.14 |  |  | 45%, GS in d60_rl150 ss_cold |
| xovp.xcc | nfet_01v8 | 0.84 | 0.00 | 0.84 |  |  | 42%, GS in d60_rl150 ss_cold |
| xovp.xcd | nfet_01v8 | 0.84 | 0.84 | 0.01 |  |  | 42%, GS in d60_rl150 ss_cold |
| xovp.xen | nfet_01v8 | 1.63 | 1.64 | 1.64 |  |  | 83%, GD in d60_rl150 ss_cold |
| xovp.xgna | nfet_01v8 | 1.64 | 1.64 | 1.63 | 0.04 | 1.63 | 83%, GS in d60_rl150 ss_cold |
| xovp.xgnb | nfet_01v8 | 1.64 | 1.64 | 0.04 |  |  | 83%, GS in d60_rl150 ss_cold |
| xovp.xhs | nfet_01v8 | 0.11 | 0.14 | 0.02 | 0.11 | 0.14 | 7%, GD in d60_rl150 ss_cold |
| xovp.xq1n | nfet_01v8 | 0.01 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xovp.xq2n | nfet_01v8 | 1.64 | 1.64 | 0.00 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xbka | nfet_01v8 | 1.64 | 1.64 | 0.06 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xbkb | nfet_01v8 | 1.67 | 1.67 | 0.06 |  |  | 84%, GS in d60_rl150 ss_cold |
| xramp.xblan | nfet_01v8 | 1.62 | 1.63 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xramp.xblbn | nfet_01v8 | 1.64 | 1.64 | 1.63 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xblga | nfet_01v8 | 0.84 | 1.64 | 1.63 | 0.99 | 1.64 | 83%, BD in d60_rl150 ss_cold |
| xramp.xblgb | nfet_01v8 | 1.63 | 1.63 | 0.99 |  |  | 82%, GS in d60_rl150 ss_cold |
| xramp.xbln | nfet_01v8 | 1.64 | 1.64 | 1.62 | 0.01 | 1.62 | 83%, GS in d60_rl150 ss_cold |
| xramp.xbls | nfet_01v8 | 0.90 | 0.89 | 0.01 |  |  | 45%, GS in d60_rl150 ss_cold |
| xramp.xdb1n | nfet_01v8 | 1.64 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xramp.xdb2n | nfet_01v8 | 1.64 | 1.64 | 1.71 |  |  | 86%, DS in d60_rl150 ss_cold |
| xramp.xdis | nfet_01v8 | 1.71 | 1.71 | 0.41 |  |  | 86%, GS in d60_rl150 ss_cold |
| xramp.xe1c | nfet_01v8 | 0.84 | 0.00 | 0.84 |  |  | 42%, GS in d60_rl150 ss_cold |
| xramp.xe1d | nfet_01v8 | 0.84 | 0.84 | 0.02 |  |  | 42%, GS in d60_rl150 ss_cold |
| xramp.xe1in | nfet_01v8 | 0.02 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xramp.xe1jn | nfet_01v8 | 1.64 | 1.64 | 0.00 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xenn | nfet_01v8 | 1.64 | 1.64 | 1.68 |  |  | 85%, DS in d60_rl150 ss_cold |
| xramp.xlba | nfet_01v8 | 1.64 | 1.69 | 1.63 | 1.10 | 1.64 | 86%, GD in d60_rl150 ss_cold |
| xramp.xlbb | nfet_01v8 | 1.64 | 1.64 | 1.10 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xlqa | nfet_01v8 | 1.69 | 1.73 | 1.78 | 0.99 | 1.64 | 90%, DS in d60_rl150 ss_cold |
| xramp.xlqb | nfet_01v8 | 1.64 | 1.64 | 0.99 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xob1n | nfet_01v8 | 1.64 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xramp.xob2n | nfet_01v8 | 1.64 | 1.64 | 1.64 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xonan | nfet_01v8 | 1.62 | 1.63 | 1.63 |  |  | 82%, DS in d60_rl150 ss_cold |
| xramp.xonbn | nfet_01v8 | 1.63 | 1.64 | 1.64 |  |  | 83%, GD in d60_rl150 ss_cold |
| xramp.xonga | nfet_01v8 | 1.64 | 1.64 | 1.64 | 0.99 | 1.64 | 83%, BD in d60_rl150 ss_cold |
| xramp.xongb | nfet_01v8 | 1.64 | 1.64 | 0.99 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xonn | nfet_01v8 | 1.63 | 1.63 | 1.62 | 0.67 | 1.62 | 83%, GS in d60_rl150 ss_cold |
| xramp.xons | nfet_01v8 | 0.90 | 0.89 | 0.67 |  |  | 45%, GS in d60_rl150 ss_cold |
| xramp.xopan | nfet_01v8 | 1.62 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xramp.xopbn | nfet_01v8 | 1.64 | 1.64 | 1.63 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xopga | nfet_01v8 | 1.64 | 1.67 | 1.67 | 1.07 | 1.67 | 84%, BD in d60_rl150 ss_cold |
| xramp.xopgb | nfet_01v8 | 1.63 | 1.63 | 1.07 |  |  | 82%, GS in d60_rl150 ss_cold |
| xramp.xopn | nfet_01v8 | 1.64 | 1.64 | 1.62 | 0.66 | 1.62 | 83%, GS in d60_rl150 ss_cold |
| xramp.xops | nfet_01v8 | 0.90 | 0.89 | 0.66 |  |  | 45%, GS in d60_rl150 ss_cold |
| xramp.xrqa | nfet_01v8 | 0.00 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xramp.xrqb | nfet_01v8 | 0.00 | 1.64 | 1.64 |  |  | 83%, GD in d60_rl150 ss_cold |
| xramp.xrsa | nfet_01v8 | 0.11 | 1.64 | 1.64 |  |  | 83%, GD in d60_rl150 ss_cold |
| xramp.xrsb | nfet_01v8 | 1.68 | 1.68 | 1.64 |  |  | 85%, GS in d60_rl150 ss_cold |
| xramp.xsha | nfet_01v8 | 1.65 | 1.65 | 1.67 | 1.07 | 1.67 | 84%, BD in d60_rl150 ss_cold |
| xramp.xshb | nfet_01v8 | 1.64 | 1.64 | 1.07 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xsta | nfet_01v8 | 1.67 | 1.67 | 1.68 | 0.98 | 1.69 | 86%, BD in d60_rl150 ss_cold |
| xramp.xstb | nfet_01v8 | 1.66 | 1.64 | 0.98 | 0.09 | 0.98 | 84%, GS in d60_rl150 ss_cold |
| xramp.xste | nfet_01v8 | 1.64 | 1.64 | 0.09 |  |  | 83%, GS in d60_rl150 ss_cold |
| xbias.xmp1 | pfet_01v8 | 1.40 | 0.00 | 1.40 |  |  | 71%, GS in d60_rl150 ss_cold |
| xbridge.xmbd | pfet_01v8 | 1.21 | 0.00 | 1.21 |  |  | 61%, GS in d60_rl150 ss_cold |
| xbridge.xmbm | pfet_01v8 | 1.21 | 1.18 | 0.19 |  |  | 61%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xm1 | pfet_01v8 | 0.93 | 0.47 | 1.25 | 0.60 | 1.64 | 83%, BD in d60_rl150 ss_cold |
| xcore.xcomp.xm2 | pfet_01v8 | 1.04 | 0.87 | 0.54 | 0.60 | 0.82 | 53%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xm7 | pfet_01v8 | 1.37 | 1.33 | 0.07 |  |  | 69%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xmr | pfet_01v8 | 1.33 | 0.00 | 1.33 |  |  | 67%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xmt | pfet_01v8 | 1.33 | 1.08 | 0.60 |  |  | 67%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xp1 | pfet_01v8 | 0.07 | 1.63 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xcore.xsync_n.xmh | pfet_01v8 | 1.60 | 1.62 | 1.61 | 0.61 | 1.62 | 82%, GD in d60_rl150 ss_cold |
| xcore.xsync_n.xp1 | pfet_01v8 | 1.62 | 1.61 | 1.72 |  |  | 87%, DS in d60_rl150 ss_cold |
| xcore.xsync_n.xp2 | pfet_01v8 | 1.72 | 1.72 | 1.65 |  |  | 87%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xp3 | pfet_01v8 | 1.65 | 1.70 | 1.63 |  |  | 86%, GD in d60_rl150 ss_cold |
| xcore.xsync_p.xmh | pfet_01v8 | 1.63 | 1.63 | 1.62 | 0.61 | 1.62 | 82%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xp1 | pfet_01v8 | 1.62 | 1.63 | 1.65 |  |  | 84%, DS in d60_rl150 ss_cold |
| xcore.xsync_p.xp2 | pfet_01v8 | 1.65 | 1.66 | 1.64 |  |  | 84%, GD in d60_rl150 ss_cold |
| xcore.xsync_p.xp3 | pfet_01v8 | 1.64 | 1.65 | 1.63 |  |  | 83%, GD in d60_rl150 ss_cold |
| xdrive.xdeadtime.xbfp | pfet_01v8 | 1.66 | 1.64 | 1.64 |  |  | 84%, GS in d60_rl150 ss_cold |
| xdrive.xdeadtime.xbsp | pfet_01v8 | 1.64 | 1.69 | 1.70 |  |  | 86%, DS in d60_rl150 ss_cold |
| xdrive.xdeadtime.xdnip | pfet_01v8 | 1.66 | 1.64 | 1.64 |  |  | 84%, GS in d60_rl150 ss_cold |
| xdrive.xdeadtime.xdnp | pfet_01v8 | 1.64 | 1.81 | 1.64 |  |  | 91%, GD in d60_rl150 ss_cold |
| xdrive.xdeadtime.xdpip | pfet_01v8 | 1.64 | 1.64 | 1.63 |  |  | 83%, GS in d60_rl150 ss_cold |
| xdrive.xdeadtime.xdpp | pfet_01v8 | 1.70 | 1.70 | 1.64 |  |  | 86%, GS in d60_rl150 ss_cold |
| xdrive.xdeadtime.xgnc | pfet_01v8 | 1.70 | 1.69 | 1.64 |  |  | 86%, GS in d60_rl150 ss_cold |
| xdrive.xdeadtime.xgnd | pfet_01v8 | 1.63 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xdrive.xdeadtime.xgpc | pfet_01v8 | 1.64 | 1.64 | 1.64 |  |  | 83%, GS in d60_rl150 ss_cold |
| xdrive.xdeadtime.xgpd | pfet_01v8 | 1.64 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xdrive.xdeadtime.xgpf | pfet_01v8 | 1.64 | 1.68 | 1.64 |  |  | 85%, GD in d60_rl150 ss_cold |
| xdrive.xdeadtime.xgpip | pfet_01v8 | 1.64 | 1.64 | 1.67 |  |  | 85%, DS in d60_rl150 ss_cold |
| xdrive.xdriver.xmn2p | pfet_01v8 | 1.75 | 1.77 | 1.78 |  |  | 90%, DS in d60_rl150 ss_cold |
| xdrive.xdriver.xmn3p | pfet_01v8 | 1.78 | 1.76 | 1.64 |  |  | 90%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xapa | pfet_01v8 | 1.65 | 1.64 | 0.27 |  |  | 83%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xapb | pfet_01v8 | 1.72 | 1.72 | 0.72 | 0.27 | 0.72 | 87%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xapc | pfet_01v8 | 1.68 | 1.67 | 1.72 | 0.72 | 1.64 | 87%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xbpa | pfet_01v8 | 1.64 | 1.64 | 0.35 |  |  | 83%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xbpb | pfet_01v8 | 1.63 | 1.63 | 0.35 |  |  | 82%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xbpc | pfet_01v8 | 1.64 | 1.67 | 1.77 | 0.35 | 1.83 | 92%, BD in d60_rl150 ss_cold |
| xdrive.xreverse.xdp | pfet_01v8 | 1.63 | 1.63 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xfp | pfet_01v8 | 1.23 | 1.23 | 1.62 |  |  | 82%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xkpa | pfet_01v8 | 1.65 | 1.64 | 0.63 |  |  | 84%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xkpb | pfet_01v8 | 1.72 | 1.67 | 1.63 | 0.63 | 1.63 | 87%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xkpc | pfet_01v8 | 1.64 | 1.64 | 0.59 |  |  | 83%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xkpd | pfet_01v8 | 1.65 | 1.63 | 1.52 | 0.59 | 1.52 | 84%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xkpe | pfet_01v8 | 1.63 | 1.72 | 1.90 | 1.52 | 1.71 | 96%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xqdp | pfet_01v8 | 1.64 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xqfp | pfet_01v8 | 1.62 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xqrp | pfet_01v8 | 1.70 | 1.67 | 1.68 |  |  | 86%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xrap | pfet_01v8 | 1.63 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xraq | pfet_01v8 | 1.65 | 1.64 | 1.64 |  |  | 84%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xrbp | pfet_01v8 | 1.67 | 1.67 | 1.64 |  |  | 84%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xrcp | pfet_01v8 | 1.68 | 1.64 | 1.63 |  |  | 85%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xrp | pfet_01v8 | 1.23 | 0.00 | 1.23 |  |  | 62%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xrwip | pfet_01v8 | 1.62 | 1.62 | 1.67 |  |  | 84%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xrwp | pfet_01v8 | 1.50 | 1.41 | 1.62 |  |  | 82%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xspa | pfet_01v8 | 1.65 | 1.67 | 1.73 | 1.52 | 1.64 | 87%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xspb | pfet_01v8 | 1.70 | 1.70 | 1.52 |  |  | 86%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xtd | pfet_01v8 | 1.45 | 0.00 | 1.45 |  |  | 73%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xtip | pfet_01v8 | 1.63 | 1.63 | 1.72 |  |  | 87%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xtop | pfet_01v8 | 1.72 | 1.72 | 1.63 |  |  | 87%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xtp | pfet_01v8 | 1.45 | 1.44 | 1.63 |  |  | 82%, DS in d60_rl150 ss_cold |
| xdrive.xreverse.xzp | pfet_01v8 | 1.23 | 1.23 | 1.63 |  |  | 82%, DS in d60_rl150 ss_cold |
| xovp.xca | pfet_01v8 | 1.26 | 0.83 | 0.52 | 0.36 | 0.81 | 64%, GS in d60_rl150 ss_cold |
| xovp.xcb | pfet_01v8 | 0.95 | 0.40 | 1.35 | 0.36 | 1.64 | 83%, BD in d60_rl150 ss_cold |
| xovp.xctl | pfet_01v8 | 1.40 | 1.19 | 0.36 |  |  | 71%, GS in d60_rl150 ss_cold |
| xovp.xep | pfet_01v8 | 1.64 | 1.64 | 1.63 |  |  | 83%, GS in d60_rl150 ss_cold |
| xovp.xgpa | pfet_01v8 | 1.62 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xovp.xgpb | pfet_01v8 | 0.01 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xovp.xq1p | pfet_01v8 | 1.64 | 1.64 | 0.01 |  |  | 83%, GS in d60_rl150 ss_cold |
| xovp.xq2p | pfet_01v8 | 0.01 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xramp.xbkc | pfet_01v8 | 0.21 | 1.64 | 1.83 | 0.21 | 1.64 | 92%, DS in d60_rl150 ss_cold |
| xramp.xbkd | pfet_01v8 | 1.65 | 1.65 | 0.21 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xblap | pfet_01v8 | 1.63 | 1.63 | 1.63 |  |  | 82%, GS in d60_rl150 ss_cold |
| xramp.xblbp | pfet_01v8 | 1.63 | 1.64 | 1.64 |  |  | 83%, GD in d60_rl150 ss_cold |
| xramp.xblgc | pfet_01v8 | 1.64 | 1.64 | 0.02 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xblgd | pfet_01v8 | 1.64 | 1.64 | 0.02 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xblp | pfet_01v8 | 1.64 | 1.64 | 1.63 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xdb1p | pfet_01v8 | 1.64 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xramp.xdb2p | pfet_01v8 | 1.64 | 1.64 | 1.64 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xe1a | pfet_01v8 | 1.27 | 0.84 | 0.80 | 0.37 | 0.87 | 64%, GS in d60_rl150 ss_cold |
| xramp.xe1b | pfet_01v8 | 1.00 | 0.56 | 1.54 | 0.37 | 1.64 | 83%, BD in d60_rl150 ss_cold |
| xramp.xe1ip | pfet_01v8 | 1.64 | 1.64 | 0.00 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xe1jp | pfet_01v8 | 0.00 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xramp.xe1t | pfet_01v8 | 1.40 | 1.34 | 0.37 |  |  | 71%, GS in d60_rl150 ss_cold |
| xramp.xenp | pfet_01v8 | 1.63 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xramp.xlbc | pfet_01v8 | 1.70 | 1.69 | 1.64 |  |  | 86%, GS in d60_rl150 ss_cold |
| xramp.xlbd | pfet_01v8 | 1.64 | 1.64 | 1.64 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xlqc | pfet_01v8 | 1.73 | 1.73 | 1.64 |  |  | 88%, GS in d60_rl150 ss_cold |
| xramp.xlqd | pfet_01v8 | 1.64 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xramp.xob1p | pfet_01v8 | 1.64 | 1.64 | 1.64 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xob2p | pfet_01v8 | 1.64 | 1.64 | 1.64 |  |  | 83%, GD in d60_rl150 ss_cold |
| xramp.xonap | pfet_01v8 | 1.63 | 1.63 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xramp.xonbp | pfet_01v8 | 1.64 | 1.64 | 1.63 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xongc | pfet_01v8 | 1.63 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xramp.xongd | pfet_01v8 | 1.63 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xramp.xonl | pfet_01v8 | 1.40 | 1.39 | 0.69 |  |  | 71%, GS in d60_rl150 ss_cold |
| xramp.xonp | pfet_01v8 | 1.63 | 1.63 | 1.62 | 0.69 | 1.63 | 83%, GD in d60_rl150 ss_cold |
| xramp.xopap | pfet_01v8 | 1.64 | 1.64 | 1.62 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xopbp | pfet_01v8 | 1.62 | 1.64 | 1.64 |  |  | 83%, DS in d60_rl150 ss_cold |
| xramp.xopgc | pfet_01v8 | 1.67 | 1.64 | 1.64 |  |  | 84%, GS in d60_rl150 ss_cold |
| xramp.xopgd | pfet_01v8 | 1.67 | 1.64 | 1.64 |  |  | 84%, GS in d60_rl150 ss_cold |
| xramp.xopl | pfet_01v8 | 1.48 | 1.39 | 0.72 |  |  | 75%, GS in d60_rl150 ss_cold |
| xramp.xopp | pfet_01v8 | 1.63 | 1.64 | 1.63 | 0.72 | 1.64 | 83%, BD in d60_rl150 ss_cold |
| xramp.xrqc | pfet_01v8 | 1.64 | 1.64 | 0.00 | 0.00 | 0.00 | 83%, GS in d60_rl150 ss_cold |
| xramp.xrqd | pfet_01v8 | 1.64 | 1.64 | 0.00 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xrsc | pfet_01v8 | 1.64 | 1.64 | 1.34 | 1.62 | 1.70 | 86%, BD in d60_rl150 ss_cold |
| xramp.xrsd | pfet_01v8 | 1.64 | 1.64 | 1.62 |  |  | 83%, GS in d60_rl150 ss_cold |
| xramp.xshc | pfet_01v8 | 1.64 | 1.65 | 1.65 |  |  | 83%, DS in d60_rl150 ss_cold |
| xramp.xshd | pfet_01v8 | 1.64 | 1.65 | 1.65 |  |  | 83%, DS in d60_rl150 ss_cold |
| xramp.xsrc1 | pfet_01v8 | 1.40 | 1.37 | 0.03 |  |  | 71%, GS in d60_rl150 ss_cold |
| xramp.xsrc2 | pfet_01v8 | 1.37 | 1.35 | 0.03 | 0.03 | 0.05 | 69%, GS in d60_rl150 ss_cold |
| xramp.xsrc3 | pfet_01v8 | 1.35 | 1.32 | 0.03 | 0.05 | 0.08 | 68%, GS in d60_rl150 ss_cold |
| xramp.xsrc4 | pfet_01v8 | 1.32 | 1.29 | 0.03 | 0.08 | 0.11 | 67%, GS in d60_rl150 ss_cold |
| xramp.xsrc5 | pfet_01v8 | 1.29 | 1.24 | 0.05 | 0.11 | 0.16 | 65%, GS in d60_rl150 ss_cold |
| xramp.xsrc6 | pfet_01v8 | 1.24 | 0.31 | 1.49 | 0.16 | 1.64 | 83%, BD in d60_rl150 ss_cold |
| xramp.xstc | pfet_01v8 | 1.65 | 1.67 | 1.73 |  |  | 88%, DS in d60_rl150 ss_cold |
| xramp.xstd | pfet_01v8 | 1.66 | 1.73 | 1.73 |  |  | 88%, DS in d60_rl150 ss_cold |
| xramp.xstf | pfet_01v8 | 0.07 | 1.73 | 1.73 |  |  | 88%, DS in d60_rl150 ss_cold |
| xbridge.xdnn | nfet_g5v0d10v5 | 1.39 | 0.99 | 1.20 | 0.75 | 1.85 | 25%, GS in d60_rl150 ss_cold |
| xbridge.xdnp | nfet_g5v0d10v5 | 1.23 | 0.97 | 1.38 | 0.75 | 2.01 | 22%, GS in d60_rl150 ss_cold |
| xbridge.xmcg | nfet_g5v0d10v5 | 1.00 | 0.00 | 1.00 | 0.33 | 1.06 | 18%, GS in d60_rl150 ss_cold |
| xbridge.xmcn | nfet_g5v0d10v5 | 1.72 | 1.71 | 0.58 | 0.63 | 1.20 | 31%, GS in d60_rl150 ss_cold |
| xbridge.xmcp | nfet_g5v0d10v5 | 1.74 | 1.74 | 0.72 | 0.63 | 1.35 | 32%, GS in d60_rl150 ss_cold |
| xbridge.xmcs | nfet_g5v0d10v5 | 1.34 | 1.32 | 1.56 | 1.62 | 1.73 | 29%, BS in d60_rl150 ss_cold |
| xbridge.xmf | nfet_g5v0d10v5 | 1.78 | 1.73 | 1.73 | 0.65 | 1.73 | 32%, GS in d60_rl150 ss_cold |
| xbridge.xmi1n | nfet_g5v0d10v5 | 1.66 | 2.11 | 1.78 | 0.33 | 1.66 | 30%, GS in d60_rl150 ss_cold |
| xbridge.xmi2n | nfet_g5v0d10v5 | 1.78 | 1.78 | 1.79 | 0.33 | 1.68 | 32%, GS in d60_rl150 ss_cold |
| xbridge.xmi3n | nfet_g5v0d10v5 | 1.79 | 1.79 | 1.77 | 0.33 | 1.66 | 33%, GS in d60_rl150 ss_cold |
| xbridge.xmi4n | nfet_g5v0d10v5 | 1.77 | 1.79 | 1.82 | 0.33 | 1.70 | 32%, GS in d60_rl150 ss_cold |
| xbridge.xmi5n | nfet_g5v0d10v5 | 1.82 | 1.82 | 1.70 | 0.33 | 1.66 | 33%, GS in d60_rl150 ss_cold |
| xbridge.xmnn | nfet_g5v0d10v5 | 1.85 | 1.85 | 1.76 | 0.33 | 1.76 | 34%, GS in d60_rl150 ss_cold |
| xbridge.xmnp | nfet_g5v0d10v5 | 2.02 | 2.01 | 1.60 | 0.50 | 1.60 | 37%, GS in d60_rl150 ss_cold |
| xbridge.xmqn | nfet_g5v0d10v5 | 1.12 | 1.02 | 1.47 |  |  | 20%, GS in d60_rl150 ss_cold |
| xbridge.xmqp | nfet_g5v0d10v5 | 1.35 | 1.37 | 1.62 |  |  | 24%, GS in d60_rl150 ss_cold |
| xbridge.xmro | nfet_g5v0d10v5 | 0.75 | 0.00 | 0.75 |  |  | 14%, GS in d60_rl150 ss_cold |
| xbridge.xmrs | nfet_g5v0d10v5 | 0.75 | 0.00 | 0.75 |  |  | 14%, GS in d60_rl150 ss_cold |
| xbridge.xmyn | nfet_g5v0d10v5 | 1.42 | 1.42 | 1.12 |  |  | 26%, GS in d60_rl150 ss_cold |
| xbridge.xmyp | nfet_g5v0d10v5 | 1.48 | 1.48 | 1.35 |  |  | 27%, GS in d60_rl150 ss_cold |
| xbridge.xmzcn | nfet_g5v0d10v5 | 1.64 | 1.64 | 0.92 | 0.50 | 1.42 | 30%, GS in d60_rl150 ss_cold |
| xbridge.xmzcp | nfet_g5v0d10v5 | 1.64 | 1.64 | 0.98 | 0.51 | 1.48 | 30%, GS in d60_rl150 ss_cold |
| xbridge.xsnn | nfet_g5v0d10v5 | 1.42 | 1.38 | 1.20 | 0.75 | 1.85 | 26%, GS in d60_rl150 ss_cold |
| xbridge.xsnp | nfet_g5v0d10v5 | 1.26 | 1.42 | 1.38 | 0.75 | 2.01 | 23%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xmc | nfet_g5v0d10v5 | 1.63 | 1.62 | 1.04 | 0.64 | 1.60 | 30%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xms | nfet_g5v0d10v5 | 1.79 | 1.78 | 0.79 | 0.99 | 1.76 | 32%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xmc | nfet_g5v0d10v5 | 1.63 | 1.62 | 1.03 | 0.80 | 1.63 | 30%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xms | nfet_g5v0d10v5 | 1.98 | 1.96 | 0.61 | 0.99 | 1.60 | 36%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xdsm | nfet_g5v0d10v5 | 1.68 | 1.68 | 1.67 |  |  | 31%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xdsn | nfet_g5v0d10v5 | 1.25 | 1.72 | 1.67 |  |  | 23%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xgln | nfet_g5v0d10v5 | 1.65 | 1.65 | 1.68 |  |  | 30%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xmn1n | nfet_g5v0d10v5 | 1.65 | 1.65 | 1.77 | 0.33 | 1.64 | 30%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xmp1n | nfet_g5v0d10v5 | 1.67 | 1.80 | 1.64 |  |  | 30%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xmp2n | nfet_g5v0d10v5 | 1.64 | 1.66 | 1.67 |  |  | 30%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xmp3n | nfet_g5v0d10v5 | 1.67 | 1.67 | 1.69 |  |  | 30%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xmp4n | nfet_g5v0d10v5 | 1.69 | 1.73 | 1.65 |  |  | 31%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xpdc | nfet_g5v0d10v5 | 1.67 | 1.67 | 1.65 | 0.08 | 1.65 | 30%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xpdd | nfet_g5v0d10v5 | 1.63 | 1.63 | 0.08 |  |  | 30%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xpoc | nfet_g5v0d10v5 | 0.74 | 1.64 | 1.01 | 0.93 | 1.76 | 17%, BS in d60_rl150 ss_cold |
| xdrive.xdriver.xpod | nfet_g5v0d10v5 | 0.01 | 0.93 | 0.93 |  |  | 8%, DS in d60_rl150 ss_cold |
| xdrive.xdriver.xsnn | nfet_g5v0d10v5 | 1.64 | 1.64 | 1.81 |  |  | 30%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xspk | nfet_g5v0d10v5 | 1.89 | 1.63 | 1.23 |  |  | 34%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xspn | nfet_g5v0d10v5 | 1.65 | 1.64 | 1.23 |  |  | 30%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xrc | nfet_g5v0d10v5 | 1.63 | 1.63 | 0.03 | 0.31 | 0.33 | 30%, GS in d60_rl150 ss_cold |
| xdrive.xselect.xian | nfet_g5v0d10v5 | 0.14 | 1.63 | 1.63 |  |  | 15%, GD in d60_rl150 ss_cold |
| xdrive.xselect.xibn | nfet_g5v0d10v5 | 1.63 | 1.63 | 0.01 |  |  | 30%, GS in d60_rl150 ss_cold |
| xdrive.xselect.xsoc | nfet_g5v0d10v5 | 1.64 | 1.64 | 0.01 | 0.14 | 0.14 | 30%, GS in d60_rl150 ss_cold |
| xdrive.xshifter.xmna | nfet_g5v0d10v5 | 1.64 | 1.64 | 1.83 |  |  | 30%, GS in d60_rl150 ss_cold |
| xdrive.xshifter.xmnb | nfet_g5v0d10v5 | 1.67 | 1.66 | 1.67 |  |  | 30%, GS in d60_rl150 ss_cold |
| xswitches.xmn | nfet_g5v0d10v5 | 1.76 | 2.02 | 2.02 | 0.33 | 2.02 | 32%, GS in d60_rl150 ss_cold |
| xbridge.xmcd | pfet_g5v0d10v5 | 1.32 | 0.00 | 1.32 |  |  | 24%, GS in d60_rl150 ss_cold |
| xbridge.xmch | pfet_g5v0d10v5 | 1.66 | 2.11 | 2.11 | 0.19 | 2.11 | 30%, GS in d60_rl150 ss_cold |
| xbridge.xmcl | pfet_g5v0d10v5 | 1.32 | 1.23 | 2.11 |  |  | 24%, GS in d60_rl150 ss_cold |
| xbridge.xmcm | pfet_g5v0d10v5 | 1.32 | 1.30 | 0.19 |  |  | 24%, GS in d60_rl150 ss_cold |
| xbridge.xmcr | pfet_g5v0d10v5 | 1.32 | 0.65 | 0.81 |  |  | 24%, GS in d60_rl150 ss_cold |
| xbridge.xmdn | pfet_g5v0d10v5 | 1.14 | 1.20 | 1.60 |  |  | 21%, GS in d60_rl150 ss_cold |
| xbridge.xmdp | pfet_g5v0d10v5 | 1.14 | 1.35 | 1.76 |  |  | 21%, GS in d60_rl150 ss_cold |
| xbridge.xmi1p | pfet_g5v0d10v5 | 2.11 | 2.11 | 1.75 |  |  | 38%, GS in d60_rl150 ss_cold |
| xbridge.xmi2p | pfet_g5v0d10v5 | 1.75 | 1.78 | 1.78 |  |  | 32%, GS in d60_rl150 ss_cold |
| xbridge.xmi3p | pfet_g5v0d10v5 | 1.78 | 1.79 | 1.80 |  |  | 32%, GS in d60_rl150 ss_cold |
| xbridge.xmi4p | pfet_g5v0d10v5 | 1.80 | 1.79 | 1.76 |  |  | 33%, GS in d60_rl150 ss_cold |
| xbridge.xmi5p | pfet_g5v0d10v5 | 1.76 | 1.82 | 1.80 |  |  | 32%, GS in d60_rl150 ss_cold |
| xbridge.xmpn | pfet_g5v0d10v5 | 1.50 | 1.48 | 1.60 |  |  | 27%, GS in d60_rl150 ss_cold |
| xbridge.xmpp | pfet_g5v0d10v5 | 1.33 | 1.64 | 1.75 |  |  | 24%, GS in d60_rl150 ss_cold |
| xbridge.xmrn | pfet_g5v0d10v5 | 1.03 | 0.29 | 1.03 |  |  | 19%, GS in d60_rl150 ss_cold |
| xbridge.xmrp | pfet_g5v0d10v5 | 1.09 | 0.14 | 1.09 |  |  | 20%, GS in d60_rl150 ss_cold |
| xbridge.xmun | pfet_g5v0d10v5 | 1.60 | 1.12 | 1.48 |  |  | 29%, GS in d60_rl150 ss_cold |
| xbridge.xmup | pfet_g5v0d10v5 | 1.76 | 1.35 | 1.66 |  |  | 32%, GS in d60_rl150 ss_cold |
| xbridge.xspn | pfet_g5v0d10v5 | 1.35 | 1.37 | 0.87 | 1.46 | 1.48 | 27%, BS in d60_rl150 ss_cold |
| xbridge.xspp | pfet_g5v0d10v5 | 1.37 | 1.36 | 0.82 | 1.33 | 1.46 | 25%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xm3a | pfet_g5v0d10v5 | 1.41 | 1.34 | 1.62 |  |  | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xm3b | pfet_g5v0d10v5 | 1.41 | 1.37 | 0.61 |  |  | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xmi | pfet_g5v0d10v5 | 1.41 | 1.36 | 1.22 |  |  | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xmr | pfet_g5v0d10v5 | 1.41 | 0.00 | 1.41 |  |  | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xm3a | pfet_g5v0d10v5 | 1.41 | 1.36 | 1.62 |  |  | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xm3b | pfet_g5v0d10v5 | 1.41 | 1.37 | 0.61 |  |  | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xmi | pfet_g5v0d10v5 | 1.41 | 1.36 | 1.44 |  |  | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xmr | pfet_g5v0d10v5 | 1.41 | 0.00 | 1.41 |  |  | 26%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xdsp | pfet_g5v0d10v5 | 1.72 | 1.72 | 1.70 | 0.70 | 1.70 | 31%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xdsq | pfet_g5v0d10v5 | 1.65 | 1.65 | 0.70 |  |  | 30%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xglp | pfet_g5v0d10v5 | 1.63 | 1.65 | 1.65 |  |  | 30%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xmn1p | pfet_g5v0d10v5 | 1.64 | 1.65 | 1.75 |  |  | 30%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xmp1p | pfet_g5v0d10v5 | 1.80 | 1.80 | 1.66 |  |  | 33%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xmp2p | pfet_g5v0d10v5 | 1.66 | 1.66 | 1.65 |  |  | 30%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xmp3p | pfet_g5v0d10v5 | 1.65 | 1.67 | 1.72 |  |  | 30%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xmp4d | pfet_g5v0d10v5 | 1.66 | 1.66 | 1.63 | 0.13 | 1.61 | 30%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xmp4e | pfet_g5v0d10v5 | 1.66 | 1.66 | 1.63 | 0.13 | 1.61 | 30%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xmp4p | pfet_g5v0d10v5 | 0.60 | 1.65 | 1.62 | 0.47 | 1.62 | 15%, GD in d60_rl150 ss_cold |
| xdrive.xdriver.xmp4q | pfet_g5v0d10v5 | 0.60 | 1.65 | 1.62 | 0.47 | 1.62 | 15%, GD in d60_rl150 ss_cold |
| xdrive.xdriver.xpda | pfet_g5v0d10v5 | 1.65 | 1.67 | 1.65 |  |  | 30%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xpdb | pfet_g5v0d10v5 | 0.04 | 1.65 | 1.65 |  |  | 15%, GD in d60_rl150 ss_cold |
| xdrive.xdriver.xpoa | pfet_g5v0d10v5 | 1.65 | 1.64 | 0.14 |  |  | 30%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xpob | pfet_g5v0d10v5 | 1.76 | 1.63 | 0.14 |  |  | 32%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xsnp | pfet_g5v0d10v5 | 1.63 | 1.64 | 1.64 |  |  | 30%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xspp | pfet_g5v0d10v5 | 1.62 | 1.64 | 1.60 |  |  | 29%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xrd | pfet_g5v0d10v5 | 1.29 | 0.00 | 1.29 |  |  | 23%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xrr | pfet_g5v0d10v5 | 1.29 | 0.65 | 0.85 |  |  | 23%, GS in d60_rl150 ss_cold |
| xdrive.xreverse.xso | pfet_g5v0d10v5 | 2.00 | 1.20 | 0.86 |  |  | 36%, GS in d60_rl150 ss_cold |
| xdrive.xselect.xiap | pfet_g5v0d10v5 | 1.63 | 1.63 | 0.04 |  |  | 30%, GS in d60_rl150 ss_cold |
| xdrive.xselect.xibp | pfet_g5v0d10v5 | 0.04 | 1.63 | 1.63 |  |  | 15%, DS in d60_rl150 ss_cold |
| xdrive.xselect.xmcd | pfet_g5v0d10v5 | 1.27 | 0.00 | 1.27 |  |  | 23%, GS in d60_rl150 ss_cold |
| xdrive.xselect.xmch | pfet_g5v0d10v5 | 1.25 | 1.24 | 1.07 |  |  | 23%, GS in d60_rl150 ss_cold |
| xdrive.xselect.xmco | pfet_g5v0d10v5 | 1.25 | 0.38 | 1.49 |  |  | 23%, GS in d60_rl150 ss_cold |
| xdrive.xselect.xmcs | pfet_g5v0d10v5 | 1.62 | 1.63 | 1.48 | 1.07 | 1.49 | 29%, GS in d60_rl150 ss_cold |
| xdrive.xselect.xmdd | pfet_g5v0d10v5 | 1.64 | 1.63 | 0.12 |  |  | 30%, GS in d60_rl150 ss_cold |
| xdrive.xselect.xmout | pfet_g5v0d10v5 | 0.04 | 1.62 | 1.62 |  |  | 15%, DS in d60_rl150 ss_cold |
| xdrive.xshifter.xmpa | pfet_g5v0d10v5 | 1.84 | 2.08 | 2.19 |  |  | 33%, GS in d60_rl150 ss_cold |
| xdrive.xshifter.xmpb | pfet_g5v0d10v5 | 2.19 | 2.04 | 1.80 |  |  | 40%, GS in d60_rl150 ss_cold |
| xswitches.xmp | pfet_g5v0d10v5 | 1.39 | 1.73 | 1.72 | 0.96 | 1.71 | 25%, GS in d60_rl150 ss_cold |
| xswitches.xmwg | pfet_g5v0d10v5 | 1.39 | 1.73 | 1.71 |  |  | 25%, GS in d60_rl150 ss_cold |
| xswitches.xmwl | pfet_g5v0d10v5 | 0.86 | 1.72 | 1.71 |  |  | 16%, GS in d60_rl150 ss_cold |
| xswitches.xmwm | pfet_g5v0d10v5 | 0.86 | 1.72 | 1.71 |  |  | 16%, GS in d60_rl150 ss_cold |
| xswitches.xmwo | pfet_g5v0d10v5 | 1.72 | 1.71 | 0.96 |  |  | 31%, GS in d60_rl150 ss_cold |
