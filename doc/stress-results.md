# Voltage stress

The stress runs simulate the whole rectifier as the row benches do, with the drawn core from its extraction, and keep the voltage of every MOSFET terminal. The worst absolute voltage of each terminal pair over a run is compared with the kit's rating: 1.98 V on every pair of a 1.8 V device, and 5.5 V from gate to source or drain and 10.5 V from drain to source (and from the body to either) for a g5v0d10v5 device. The body pairs are given only where the body is not tied to that terminal. vout must stay at or below 5.0 V. Device names are those of the schematic below the rectifier instance, and the fingers of an extracted device count as one.

You regenerate this file with `make stress`, which runs the benches of benches/stress/stress.toml at every corner into build/stress and then `python3 scripts/stress.py report --markdown doc/stress-results.md`. Do not edit it by hand.

## Runs

Duty, VPEAK (pi/2 times the mean of |V2|) and VOUT are the means over the final 20 us of a run, or over its second half where it stopped early. A stress run needs no trim to hold, only a run that got through, and a run that stops gives its worst voltages up to the time that it reached.

| Run | Corner | Condition | Time points | Reached | Duty | VPEAK | VOUT | Largest \|V2\| | Notes |
|---|---|---|---|---|---|---|---|---|---|
| stress_d40_rl50 | tt | D = 0.40, RL = 50 ohm, VPEAK of the corner | 107068 | 100.0 us | 0.400 | 2.490 V | 2.515 V | 2.54 V at 31.269 us |  |
| stress_d40_rl50 | ss_cold | D = 0.40, RL = 50 ohm, VPEAK of the corner | 106926 | 100.0 us | 0.400 | 2.001 V | 2.014 V | 2.07 V at 8.272 us |  |
| stress_d40_rl50 | ff_hot | D = 0.40, RL = 50 ohm, VPEAK of the corner | 107166 | 100.0 us | 0.400 | 2.999 V | 3.034 V | 3.13 V at 7.318 us |  |
| stress_d60_rl150 | tt | D = 0.60, RL = 150 ohm, VPEAK = 3.0 V, pwm_en at 3 us | 113832 | 100.0 us | 0.600 | 2.183 V | 4.139 V | 2.76 V at 86.238 us |  |
| stress_d60_rl150 | ss_cold | D = 0.60, RL = 150 ohm, VPEAK = 3.0 V, pwm_en at 3 us | 12596 | 4.8 us | 0.304 | 1.423 V | 1.275 V | 1.79 V at 4.282 us | the section before 6.0004E-06 s took more than 10000 time points, the run stops at 4.82316E-06 s |
| stress_d60_rl150 | ff_hot | D = 0.60, RL = 150 ohm, VPEAK = 3.0 V, pwm_en at 3 us | 116166 | 100.0 us | 0.600 | 2.631 V | 4.959 V | 3.41 V at 83.237 us |  |

## Worst voltage of each device kind

Each cell gives the worst voltage over the kind's devices and the device that has it.

### nfet_01v8

| Run | \|VGS\| (max 1.98 V) | \|VGD\| (max 1.98 V) | \|VDS\| (max 1.98 V) | \|VBS\| (max 1.98 V) | \|VBD\| (max 1.98 V) |
|---|---|---|---|---|---|
| d40_rl50 tt | 2.03 V **over**, xdrive.xreverse.xqdn | 2.47 V **over**, xdrive.xreverse.xqdn | 2.05 V **over**, xramp.xlba | 1.82 V, xcore.xsync_p.xs1 | 1.94 V, xdrive.xdriver.xsnn |
| d40_rl50 ss_cold | 2.05 V **over**, xdrive.xreverse.xqdn | 2.25 V **over**, xdrive.xreverse.xqdn | 1.88 V, xramp.xlba | 1.65 V, xcore.xsync_n.xs1 | 1.78 V, xdrive.xdriver.xsnn |
| d40_rl50 ff_hot | 2.21 V **over**, xdrive.xreverse.xqdn | 2.66 V **over**, xdrive.xreverse.xqdn | 2.27 V **over**, xramp.xlba | 2.10 V **over**, xdrive.xdeadtime.xgpb | 2.11 V **over**, xbridge.xmfo |
| d60_rl150 tt | 2.06 V **over**, xramp.xstb | 2.57 V **over**, xdrive.xreverse.xqdn | 2.16 V **over**, xramp.xlba | 1.84 V, xcore.xsync_n.xs1 | 2.03 V **over**, xbridge.xmfo |
| d60_rl150 ss_cold | 1.77 V, xdrive.xreverse.xsnb | 2.18 V **over**, xdrive.xreverse.xqdn | 1.86 V, xramp.xlba | 1.62 V, xcore.xsync_p.xs1 | 1.76 V, xdrive.xdriver.xsnn |
| d60_rl150 ff_hot | 2.47 V **over**, xdrive.xreverse.xqdn | 2.73 V **over**, xdrive.xreverse.xqdn | 2.40 V **over**, xramp.xlba | 2.27 V **over**, xdrive.xdeadtime.xgpb | 2.27 V **over**, xdrive.xdeadtime.xgpe |

### pfet_01v8

| Run | \|VGS\| (max 1.98 V) | \|VGD\| (max 1.98 V) | \|VDS\| (max 1.98 V) | \|VBS\| (max 1.98 V) | \|VBD\| (max 1.98 V) |
|---|---|---|---|---|---|
| d40_rl50 tt | 2.47 V **over**, xdrive.xreverse.xqdp | 2.47 V **over**, xdrive.xreverse.xqdp | 2.47 V **over**, xdrive.xreverse.xdp | 1.66 V, xramp.xrsc | 2.47 V **over**, xdrive.xreverse.xdp |
| d40_rl50 ss_cold | 2.25 V **over**, xdrive.xreverse.xqdp | 2.25 V **over**, xdrive.xreverse.xqdp | 2.25 V **over**, xdrive.xreverse.xdp | 1.61 V, xramp.xrsc | 2.25 V **over**, xdrive.xreverse.xdp |
| d40_rl50 ff_hot | 2.66 V **over**, xdrive.xreverse.xqdp | 2.66 V **over**, xdrive.xreverse.xqdp | 2.66 V **over**, xdrive.xreverse.xdp | 1.58 V, xramp.xrsc | 2.66 V **over**, xdrive.xreverse.xdp |
| d60_rl150 tt | 2.57 V **over**, xdrive.xreverse.xqdp | 2.57 V **over**, xdrive.xreverse.xqdp | 2.57 V **over**, xdrive.xreverse.xdp | 1.67 V, xramp.xrsc | 2.57 V **over**, xdrive.xreverse.xdp |
| d60_rl150 ss_cold | 2.19 V **over**, xdrive.xreverse.xqdp | 2.18 V **over**, xdrive.xreverse.xqdp | 2.19 V **over**, xdrive.xreverse.xdp | 1.61 V, xramp.xrsc | 2.19 V **over**, xdrive.xreverse.xdp |
| d60_rl150 ff_hot | 2.74 V **over**, xdrive.xreverse.xqdp | 2.73 V **over**, xdrive.xreverse.xqdp | 2.74 V **over**, xdrive.xreverse.xdp | 1.61 V, xdrive.xreverse.xspb | 2.74 V **over**, xdrive.xreverse.xdp |

### nfet_g5v0d10v5

| Run | \|VGS\| (max 5.50 V) | \|VGD\| (max 5.50 V) | \|VDS\| (max 10.50 V) | \|VBS\| (max 10.50 V) | \|VBD\| (max 10.50 V) |
|---|---|---|---|---|---|
| d40_rl50 tt | 3.04 V, xdrive.xreverse.xsd | 3.85 V, xswitches.xmn | 4.00 V, xswitches.xmn | 1.83 V, xdrive.xdriver.xpdc | 4.00 V, xswitches.xmn |
| d40_rl50 ss_cold | 2.89 V, xdrive.xreverse.xsd | 3.36 V, xswitches.xmn | 3.69 V, xswitches.xmn | 1.27 V, xdrive.xdriver.xpoc | 3.69 V, xswitches.xmn |
| d40_rl50 ff_hot | 3.49 V, xdrive.xdriver.xspn | 4.26 V, xswitches.xmn | 4.49 V, xswitches.xmn | 2.44 V, xdrive.xdriver.xpdc | 4.49 V, xswitches.xmn |
| d60_rl150 tt | 4.78 V, xdrive.xdriver.xspn | 5.61 V **over**, xswitches.xmn | 6.00 V, xswitches.xmn | 3.34 V, xdrive.xdriver.xpdc | 6.00 V, xswitches.xmn |
| d60_rl150 ss_cold | 2.73 V, xdrive.xreverse.xsd | 2.92 V, xswitches.xmn | 3.21 V, xswitches.xmn | 0.99 V, xcore.xsync_p.xms | 3.21 V, xswitches.xmn |
| d60_rl150 ff_hot | 5.61 V **over**, xdrive.xdriver.xspn | 6.41 V **over**, xswitches.xmn | 6.78 V, xswitches.xmn | 4.27 V, xdrive.xdriver.xpdc | 6.78 V, xswitches.xmn |

### pfet_g5v0d10v5

| Run | \|VGS\| (max 5.50 V) | \|VGD\| (max 5.50 V) | \|VDS\| (max 10.50 V) | \|VBS\| (max 10.50 V) | \|VBD\| (max 10.50 V) |
|---|---|---|---|---|---|
| d40_rl50 tt | 3.14 V, xswitches.xmwg | 3.14 V, xswitches.xmp | 3.14 V, xswitches.xmp | 3.12 V, xswitches.xmwl | 3.12 V, xswitches.xmp |
| d40_rl50 ss_cold | 2.68 V, xswitches.xmwg | 2.68 V, xswitches.xmp | 2.68 V, xswitches.xmp | 2.66 V, xswitches.xmwl | 2.66 V, xswitches.xmp |
| d40_rl50 ff_hot | 3.59 V, xswitches.xmwg | 3.59 V, xswitches.xmp | 3.59 V, xswitches.xmp | 3.56 V, xswitches.xmwl | 3.56 V, xswitches.xmp |
| d60_rl150 tt | 4.83 V, xswitches.xmwg | 4.83 V, xswitches.xmp | 4.82 V, xswitches.xmp | 4.80 V, xswitches.xmwl | 4.80 V, xswitches.xmp |
| d60_rl150 ss_cold | 2.44 V, xdrive.xreverse.xso | 2.14 V, xdrive.xreverse.xso | 2.17 V, xdrive.xshifter.xmpa | 1.76 V, xbridge.xmpp | 2.17 V, xdrive.xshifter.xmpa |
| d60_rl150 ff_hot | 5.61 V **over**, xswitches.xmwg | 5.61 V **over**, xswitches.xmp | 5.66 V, xdrive.xreverse.xso | 5.56 V, xswitches.xmwl | 5.66 V, xdrive.xreverse.xso |

## Switch node and output

MP turns off where gp rises through half of max(vout, vdd), and MN where gn falls through half of vdd. The turn-off figures take the largest V(lx) - V(well) from 5 ns before to 60 ns after each such edge, over the whole run or from 30 us, where vout runs free of the testbench's hold.

| Run | Largest vout | lx above vout | lx below vss | lx above well | at MP turn-off | at MP turn-off from 30 us | at MN turn-off |
|---|---|---|---|---|---|---|---|
| d40_rl50 tt | 2.62 V at 7.242 us | 1.51 V at 3.363 us | 0.60 V at 6.798 us | 0.68 V at 2.456 us | 0.28 V at 2.048 us | 0.07 V at 31.820 us | 0.68 V at 2.456 us |
| d40_rl50 ss_cold | 2.16 V at 8.385 us | 1.58 V at 3.398 us | 0.66 V at 4.762 us | 0.80 V at 3.391 us | 0.33 V at 8.790 us | 0.04 V at 31.823 us | 0.80 V at 3.391 us |
| d40_rl50 ff_hot | 3.15 V at 38.227 us | 1.51 V at 2.398 us | 0.54 V at 6.818 us | 0.56 V at 2.397 us | 0.13 V at 2.762 us | 0.06 V at 31.818 us | 0.56 V at 2.397 us |
| d60_rl150 tt | 4.37 V at 98.445 us | 1.52 V at 80.449 us | 0.67 V at 35.773 us | 0.69 V at 3.410 us | 0.10 V at 94.744 us | 0.10 V at 94.744 us | 0.22 V at 4.497 us |
| d60_rl150 ss_cold | 1.78 V at 4.616 us | 1.47 V at 4.615 us | -0.00 V at 0.000 us | 0.77 V at 3.448 us | 0.24 V at 4.823 us | none | 0.33 V at 4.615 us |
| d60_rl150 ff_hot | 5.23 V at 99.425 us | 1.46 V at 41.450 us | 0.57 V at 31.743 us | 0.18 V at 6.800 us | 0.18 V at 6.800 us | 0.08 V at 83.751 us | 0.06 V at 4.436 us |

## Supply on the die

vdd and vdrv are decoupled on the board, and vss reaches the board through its bond wire, so the switch currents move vss against both supplies.

| Run | Largest V(vdd) - V(vss) | vss lowest | vss highest |
|---|---|---|---|
| d40_rl50 tt | 1.91 V at 18.230 us | -0.11 V at 18.230 us | 0.09 V at 2.054 us |
| d40_rl50 ss_cold | 1.76 V at 8.385 us | -0.14 V at 8.385 us | 0.07 V at 8.796 us |
| d40_rl50 ff_hot | 2.11 V at 17.232 us | -0.13 V at 17.232 us | 0.13 V at 25.824 us |
| d60_rl150 tt | 2.03 V at 92.446 us | -0.23 V at 92.446 us | 0.17 V at 35.774 us |
| d60_rl150 ss_cold | 1.73 V at 4.615 us | -0.11 V at 4.615 us | 0.05 V at 3.883 us |
| d60_rl150 ff_hot | 2.25 V at 83.448 us | -0.27 V at 83.448 us | 0.17 V at 6.805 us |

## Synchronizer hold switch S1

| Run | xsync_p.xs1 \|VGS\| | xsync_n.xs1 \|VGS\| | xsync_p.xs1 \|VGD\| | xsync_n.xs1 \|VGD\| |
|---|---|---|---|---|
| d40_rl50 tt | 1.82 V at 13.240 us | 1.82 V at 16.234 us | 1.48 V at 7.560 us | 1.47 V at 6.578 us |
| d40_rl50 ss_cold | 1.64 V at 11.253 us | 1.65 V at 8.385 us | 1.61 V at 4.839 us | 1.55 V at 4.846 us |
| d40_rl50 ff_hot | 2.01 V at 19.230 us | 2.01 V at 30.225 us | 1.66 V at 24.759 us | 1.66 V at 21.758 us |
| d60_rl150 tt | 1.84 V at 11.414 us | 1.85 V at 86.449 us | 1.58 V at 4.585 us | 1.49 V at 76.420 us |
| d60_rl150 ss_cold | 1.62 V at 3.753 us | 1.62 V at 4.502 us | 1.46 V at 4.520 us | 1.37 V at 2.680 us |
| d60_rl150 ff_hot | 2.04 V at 49.444 us | 2.03 V at 12.372 us | 1.79 V at 6.664 us | 1.86 V at 83.598 us |

## Ratings broken

Each row is one device in one run. It lists every terminal pair above its rating with its worst voltage, the time of the worst of them, and the longest time that any of them spends above the rating over the run.

| Run | Device | Kind | Pairs above the rating | Worst at | Time above |
|---|---|---|---|---|---|
| d40_rl50 tt | xdrive.xreverse.xdp | pfet_01v8 | DS 2.47 V, BD 2.47 V | 15.235 us | 29.0 ns |
| d40_rl50 tt | xdrive.xreverse.xqdp | pfet_01v8 | GS 2.47 V, GD 2.47 V | 15.235 us | 58.2 ns |
| d40_rl50 tt | xdrive.xreverse.xqdn | nfet_01v8 | GS 2.03 V, GD 2.47 V | 18.230 us | 58.2 ns |
| d40_rl50 tt | xdrive.xreverse.xspb | pfet_01v8 | DS 2.13 V | 87.230 us | 501.5 ns |
| d40_rl50 tt | xdrive.xdeadtime.xdpp | pfet_01v8 | GS 2.07 V, GD 2.07 V | 3.773 us | 0.3 ns |
| d40_rl50 tt | xdrive.xdeadtime.xdpn | nfet_01v8 | GD 2.07 V | 3.773 us | 0.3 ns |
| d40_rl50 tt | xdrive.xreverse.xapb | pfet_01v8 | DS 2.06 V | 4.775 us | 18.5 ns |
| d40_rl50 tt | xramp.xlba | nfet_01v8 | DS 2.05 V | 13.240 us | 171.0 ns |
| d40_rl50 tt | xdrive.xdeadtime.xgna | nfet_01v8 | DS 2.03 V | 65.239 us | 1305.3 ns |
| d40_rl50 tt | xdrive.xdeadtime.xgpa | nfet_01v8 | DS 2.02 V | 18.825 us | 303.7 ns |
| d40_rl50 tt | xramp.xbkc | pfet_01v8 | DS 2.01 V | 1.210 us | 370.5 ns |
| d40_rl50 ss_cold | xdrive.xreverse.xdp | pfet_01v8 | DS 2.25 V, BD 2.25 V | 8.385 us | 17.1 ns |
| d40_rl50 ss_cold | xdrive.xreverse.xqdp | pfet_01v8 | GS 2.25 V, GD 2.25 V | 8.385 us | 18.0 ns |
| d40_rl50 ss_cold | xdrive.xreverse.xqdn | nfet_01v8 | GS 2.05 V, GD 2.25 V | 8.385 us | 18.0 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xdp | pfet_01v8 | GS 2.03 V, GD 2.12 V, DS 2.66 V, BD 2.66 V | 22.228 us | 1124.6 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xqdp | pfet_01v8 | GS 2.66 V, GD 2.66 V, DS 2.03 V, BD 2.03 V | 22.228 us | 52010.8 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xqdn | nfet_01v8 | GS 2.21 V, GD 2.66 V, DS 2.11 V, BD 2.11 V | 21.228 us | 3569.8 ns |
| d40_rl50 ff_hot | xramp.xlba | nfet_01v8 | GS 2.04 V, GD 2.10 V, DS 2.27 V, BD 2.10 V | 21.228 us | 52536.6 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpa | nfet_01v8 | GS 2.03 V, GD 2.03 V, DS 2.24 V, BD 2.10 V | 51.827 us | 51023.5 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xspb | pfet_01v8 | GS 2.05 V, GD 2.09 V, DS 2.23 V, BD 2.11 V | 29.226 us | 53498.2 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgna | nfet_01v8 | GS 2.06 V, GD 2.11 V, DS 2.22 V, BD 2.11 V | 41.235 us | 57781.3 ns |
| d40_rl50 ff_hot | xramp.xstb | nfet_01v8 | GS 2.18 V, GD 2.18 V | 67.227 us | 66207.3 ns |
| d40_rl50 ff_hot | xramp.xsta | nfet_01v8 | GS 2.01 V, GD 2.11 V, DS 2.18 V, BD 2.11 V | 93.227 us | 63824.2 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xapb | pfet_01v8 | GS 2.10 V, GD 2.10 V, DS 2.17 V, BD 2.05 V | 4.835 us | 53111.2 ns |
| d40_rl50 ff_hot | xramp.xlqa | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.17 V, BD 2.03 V | 4.847 us | 52776.0 ns |
| d40_rl50 ff_hot | xramp.xbkc | pfet_01v8 | GS 2.08 V, GD 2.08 V, DS 2.15 V, BD 2.03 V | 1.201 us | 52857.4 ns |
| d40_rl50 ff_hot | xramp.xenn | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 1.99 V, BD 1.99 V | 17.232 us | 65197.5 ns |
| d40_rl50 ff_hot | xbridge.xmfo | nfet_01v8 | BD 2.11 V | 17.232 us | 58247.5 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xqrp | pfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 17.232 us | 59861.6 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xspa | pfet_01v8 | GS 2.11 V, GD 2.11 V | 17.232 us | 9852.7 ns |
| d40_rl50 ff_hot | xramp.xenp | pfet_01v8 | GS 1.98 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 17.232 us | 53471.8 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xbsp | pfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 17.232 us | 52894.1 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgnc | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.04 V, BD 2.04 V | 17.232 us | 52699.5 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xapa | pfet_01v8 | GS 2.11 V, GD 2.10 V | 17.232 us | 53498.2 ns |
| d40_rl50 ff_hot | xramp.xrsd | pfet_01v8 | GS 2.11 V, GD 2.11 V | 17.232 us | 52967.7 ns |
| d40_rl50 ff_hot | xramp.xopbp | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 17.232 us | 53276.1 ns |
| d40_rl50 ff_hot | xramp.xopgd | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.01 V, BD 2.01 V | 17.232 us | 27318.3 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpip | pfet_01v8 | GS 2.04 V, GD 2.10 V, DS 2.11 V, BD 2.11 V | 17.232 us | 51707.9 ns |
| d40_rl50 ff_hot | xramp.xe1jp | pfet_01v8 | GD 2.11 V, DS 2.11 V, BD 2.11 V | 17.232 us | 53066.7 ns |
| d40_rl50 ff_hot | xramp.xrqd | pfet_01v8 | GS 2.11 V, GD 2.08 V | 17.232 us | 53134.3 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xbfp | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.03 V, BD 2.03 V | 17.232 us | 52932.8 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xbpa | pfet_01v8 | GS 2.11 V, GD 2.11 V | 17.232 us | 52288.0 ns |
| d40_rl50 ff_hot | xramp.xob2p | pfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 17.232 us | 52977.2 ns |
| d40_rl50 ff_hot | xramp.xopan | nfet_01v8 | GS 1.99 V, GD 2.10 V, DS 2.11 V, BD 2.11 V | 17.232 us | 38548.3 ns |
| d40_rl50 ff_hot | xramp.xopbn | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 17.232 us | 53276.1 ns |
| d40_rl50 ff_hot | xramp.xonap | pfet_01v8 | GS 2.10 V, GD 2.10 V, DS 2.11 V, BD 2.11 V | 17.232 us | 38206.9 ns |
| d40_rl50 ff_hot | xramp.xonbp | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 17.232 us | 53555.6 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xbpc | pfet_01v8 | GS 2.06 V, GD 2.10 V, DS 2.10 V, BD 2.11 V | 17.232 us | 53120.5 ns |
| d40_rl50 ff_hot | xramp.xlbc | pfet_01v8 | GS 2.11 V, GD 2.10 V, DS 2.03 V, BD 2.03 V | 17.232 us | 983.8 ns |
| d40_rl50 ff_hot | xramp.xrsc | pfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 17.232 us | 52614.5 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdnip | pfet_01v8 | GS 2.00 V, GD 2.09 V, DS 2.11 V, BD 2.11 V | 17.232 us | 47894.0 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpd | pfet_01v8 | GS 2.11 V, GD 2.10 V, DS 2.04 V, BD 2.04 V | 17.232 us | 51153.2 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdpin | nfet_01v8 | GS 2.01 V, GD 2.10 V, DS 2.11 V, BD 2.11 V | 17.232 us | 52134.7 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgnb | nfet_01v8 | GS 2.11 V, GD 2.11 V | 17.232 us | 1432.2 ns |
| d40_rl50 ff_hot | xramp.xdb2n | nfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 17.232 us | 63838.4 ns |
| d40_rl50 ff_hot | xramp.xdis | nfet_01v8 | GS 2.11 V, GD 2.10 V | 17.232 us | 52592.7 ns |
| d40_rl50 ff_hot | xramp.xongb | nfet_01v8 | GS 2.11 V, GD 2.11 V | 17.232 us | 31825.6 ns |
| d40_rl50 ff_hot | xramp.xonbn | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 17.232 us | 53555.6 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xbfn | nfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 17.232 us | 52932.8 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xbsn | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.06 V, BD 2.06 V | 17.232 us | 52894.1 ns |
| d40_rl50 ff_hot | xramp.xblbn | nfet_01v8 | GS 2.00 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 17.232 us | 42501.3 ns |
| d40_rl50 ff_hot | xramp.xblgb | nfet_01v8 | GS 2.11 V, GD 2.11 V | 17.232 us | 9406.2 ns |
| d40_rl50 ff_hot | xramp.xblap | pfet_01v8 | GS 2.00 V, GD 2.01 V, DS 2.11 V, BD 2.11 V | 17.232 us | 2767.5 ns |
| d40_rl50 ff_hot | xramp.xblbp | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.00 V, BD 2.00 V | 17.232 us | 42874.1 ns |
| d40_rl50 ff_hot | xramp.xblgc | pfet_01v8 | GS 2.03 V, GD 2.10 V, DS 2.11 V, BD 2.11 V | 17.232 us | 9112.5 ns |
| d40_rl50 ff_hot | xramp.xblgd | pfet_01v8 | GS 2.00 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 17.232 us | 50830.2 ns |
| d40_rl50 ff_hot | xramp.xstf | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.05 V, BD 2.05 V | 17.232 us | 8664.1 ns |
| d40_rl50 ff_hot | xramp.xdb1p | pfet_01v8 | GS 2.03 V, GD 2.10 V, DS 2.11 V, BD 2.11 V | 17.232 us | 52816.2 ns |
| d40_rl50 ff_hot | xramp.xdb2p | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.03 V, BD 2.03 V | 17.232 us | 63838.4 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xqrn | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.03 V, BD 2.03 V | 17.232 us | 59861.6 ns |
| d40_rl50 ff_hot | xramp.xonga | nfet_01v8 | GS 2.00 V, GD 2.10 V, DS 2.11 V, BD 2.11 V | 17.232 us | 56007.1 ns |
| d40_rl50 ff_hot | xramp.xshb | nfet_01v8 | GS 2.11 V, GD 2.11 V | 17.232 us | 56007.1 ns |
| d40_rl50 ff_hot | xramp.xopga | nfet_01v8 | GS 2.01 V, GD 2.10 V, DS 2.11 V, BD 2.11 V | 17.232 us | 56150.6 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xqfp | pfet_01v8 | GD 2.09 V, DS 2.11 V, BD 2.11 V | 17.232 us | 50705.8 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xtop | pfet_01v8 | GD 2.09 V, DS 2.11 V, BD 2.11 V | 17.232 us | 52783.7 ns |
| d40_rl50 ff_hot | xramp.xbkd | pfet_01v8 | GS 2.11 V, GD 2.11 V | 17.232 us | 52614.5 ns |
| d40_rl50 ff_hot | xramp.xshc | pfet_01v8 | GS 2.01 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 17.232 us | 53298.3 ns |
| d40_rl50 ff_hot | xramp.xshd | pfet_01v8 | GS 2.00 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 17.232 us | 53195.9 ns |
| d40_rl50 ff_hot | xramp.xstc | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.05 V, BD 2.05 V | 17.232 us | 53953.3 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xtip | pfet_01v8 | GS 2.11 V, GD 2.09 V | 17.232 us | 915.3 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xtp | pfet_01v8 | DS 2.11 V, BD 2.11 V | 17.232 us | 915.3 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn1p | pfet_01v8 | GS 2.04 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 17.232 us | 52777.3 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn2p | pfet_01v8 | GS 2.11 V, GD 2.10 V, DS 2.03 V, BD 2.03 V | 17.232 us | 52912.8 ns |
| d40_rl50 ff_hot | xramp.xsha | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.01 V, BD 2.01 V | 17.232 us | 54071.6 ns |
| d40_rl50 ff_hot | xramp.xlbd | pfet_01v8 | GS 2.11 V, GD 2.10 V, DS 2.03 V, BD 2.03 V | 17.232 us | 52467.3 ns |
| d40_rl50 ff_hot | xramp.xlqc | pfet_01v8 | GS 2.05 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 17.232 us | 52429.3 ns |
| d40_rl50 ff_hot | xramp.xlqd | pfet_01v8 | GS 2.03 V, GD 2.10 V, DS 2.11 V, BD 2.11 V | 17.232 us | 52467.3 ns |
| d40_rl50 ff_hot | xramp.xob1p | pfet_01v8 | GS 2.11 V, GD 2.10 V, DS 2.03 V, BD 2.03 V | 17.232 us | 52552.8 ns |
| d40_rl50 ff_hot | xramp.xbka | nfet_01v8 | GS 2.03 V, GD 2.08 V, DS 2.11 V, BD 2.11 V | 17.232 us | 54515.7 ns |
| d40_rl50 ff_hot | xramp.xbkb | nfet_01v8 | GS 2.01 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 17.232 us | 488.1 ns |
| d40_rl50 ff_hot | xramp.xrsa | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.04 V, BD 2.04 V | 17.232 us | 53977.9 ns |
| d40_rl50 ff_hot | xramp.xongd | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.00 V, BD 2.00 V | 26.226 us | 26999.7 ns |
| d40_rl50 ff_hot | xramp.xopgb | nfet_01v8 | GS 2.11 V, GD 2.11 V | 26.226 us | 30638.9 ns |
| d40_rl50 ff_hot | xramp.xonan | nfet_01v8 | GS 1.99 V, GD 2.10 V, DS 2.11 V, BD 2.11 V | 26.226 us | 38206.9 ns |
| d40_rl50 ff_hot | xramp.xob1n | nfet_01v8 | GS 2.03 V, GD 2.10 V, DS 2.11 V, BD 2.11 V | 17.232 us | 52576.6 ns |
| d40_rl50 ff_hot | xramp.xob2n | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.03 V, BD 2.03 V | 17.232 us | 52977.2 ns |
| d40_rl50 ff_hot | xramp.xopap | pfet_01v8 | GS 2.10 V, GD 2.10 V, DS 2.11 V, BD 2.11 V | 20.228 us | 38548.3 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn1n | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.03 V, BD 2.03 V | 17.232 us | 52837.4 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xp3 | pfet_01v8 | GS 2.10 V, GD 2.09 V, DS 2.11 V, BD 2.11 V | 17.232 us | 53538.3 ns |
| d40_rl50 ff_hot | xramp.xongc | pfet_01v8 | GS 2.11 V, GD 2.10 V, DS 2.00 V, BD 2.00 V | 17.232 us | 26694.3 ns |
| d40_rl50 ff_hot | xramp.xe1jn | nfet_01v8 | GS 2.11 V, GD 2.11 V | 26.226 us | 53411.6 ns |
| d40_rl50 ff_hot | xramp.xe1in | nfet_01v8 | GD 2.09 V, DS 2.11 V, BD 2.11 V | 21.228 us | 54264.3 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xbpb | pfet_01v8 | GS 2.10 V, GD 2.10 V | 26.226 us | 49959.7 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xbpd | pfet_01v8 | GS 2.10 V, GD 2.10 V | 26.226 us | 52048.3 ns |
| d40_rl50 ff_hot | xramp.xopp | pfet_01v8 | GS 2.00 V, GD 2.09 V, DS 2.07 V, BD 2.10 V | 17.232 us | 38564.7 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpin | nfet_01v8 | GS 2.10 V, GD 2.10 V, DS 2.04 V, BD 2.04 V | 26.226 us | 51883.0 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn2n | nfet_01v8 | GS 2.03 V, GD 2.10 V, DS 2.10 V, BD 2.10 V | 17.232 us | 53816.7 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn3n | nfet_01v8 | GS 2.10 V, GD 2.04 V, DS 1.99 V, BD 1.99 V | 17.232 us | 53816.7 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpe | nfet_01v8 | GS 2.10 V, GD 2.10 V, DS 2.10 V, BD 2.10 V | 26.226 us | 53253.2 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xana | nfet_01v8 | GS 2.06 V, GD 2.10 V, DS 2.10 V, BD 2.10 V | 26.226 us | 53253.2 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xanb | nfet_01v8 | GS 2.05 V, GD 2.10 V, DS 2.10 V, BD 2.10 V | 26.226 us | 53253.2 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xbnc | nfet_01v8 | GS 2.10 V, GD 2.10 V, DS 2.05 V, BD 2.05 V | 26.226 us | 53253.2 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xp3 | pfet_01v8 | GS 2.10 V, GD 2.09 V, DS 2.10 V, BD 2.10 V | 26.226 us | 53469.2 ns |
| d40_rl50 ff_hot | xramp.xopgc | pfet_01v8 | GS 2.10 V, GD 2.10 V, DS 2.01 V, BD 2.01 V | 26.226 us | 26438.2 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdpip | pfet_01v8 | GS 2.10 V, GD 2.10 V, DS 2.00 V, BD 2.00 V | 17.232 us | 52134.7 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdpp | pfet_01v8 | GS 2.05 V, GD 2.09 V, DS 2.10 V, BD 2.10 V | 17.232 us | 52514.2 ns |
| d40_rl50 ff_hot | xramp.xdb1n | nfet_01v8 | GS 2.10 V, GD 2.10 V, DS 2.03 V, BD 2.03 V | 21.228 us | 52816.2 ns |
| d40_rl50 ff_hot | xramp.xlqb | nfet_01v8 | GS 2.10 V, GD 2.10 V | 26.226 us | 52536.6 ns |
| d40_rl50 ff_hot | xramp.xblga | nfet_01v8 | GS 2.10 V, GD 2.10 V, DS 2.03 V, BD 2.03 V | 26.226 us | 44823.7 ns |
| d40_rl50 ff_hot | xramp.xonp | pfet_01v8 | GS 2.00 V, GD 2.09 V, DS 2.06 V, BD 2.10 V | 32.225 us | 38200.7 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xp2 | pfet_01v8 | GS 2.09 V, GD 2.08 V, DS 2.10 V, BD 2.10 V | 21.228 us | 54744.5 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xp2 | pfet_01v8 | GS 2.09 V, GD 2.08 V, DS 2.10 V, BD 2.10 V | 26.226 us | 54690.9 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpb | nfet_01v8 | GS 2.00 V, GD 2.03 V, BS 2.10 V | 4.842 us | 51534.2 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpf | pfet_01v8 | GS 2.05 V, GD 2.10 V, DS 2.04 V, BD 2.04 V | 2.756 us | 50363.6 ns |
| d40_rl50 ff_hot | xramp.xsrc6 | pfet_01v8 | BD 2.10 V | 17.232 us | 50087.6 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xsnn | nfet_01v8 | GS 1.99 V, GD 2.03 V, DS 2.10 V, BD 2.10 V | 6.819 us | 72501.1 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xn3 | nfet_01v8 | GS 2.09 V, GD 2.09 V, DS 2.10 V, BD 2.10 V | 21.228 us | 53469.2 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xn3 | nfet_01v8 | GS 2.09 V, GD 2.09 V, DS 2.09 V, BD 2.09 V | 26.226 us | 53538.3 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xsnb | nfet_01v8 | GS 2.09 V, GD 2.09 V, DS 2.06 V, BD 2.06 V | 21.228 us | 1995.2 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xton | nfet_01v8 | GS 2.09 V, GD 2.09 V | 19.230 us | 49200.1 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xn2 | nfet_01v8 | GS 2.07 V, GD 2.08 V, DS 2.09 V, BD 2.09 V | 26.226 us | 54744.5 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xn2 | nfet_01v8 | GS 2.07 V, GD 2.08 V, DS 2.09 V, BD 2.09 V | 21.228 us | 54690.9 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdnn | nfet_01v8 | GS 2.09 V, GD 2.09 V, DS 2.08 V, BD 2.09 V | 6.819 us | 46974.8 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdnp | pfet_01v8 | GS 2.07 V, GD 2.09 V, DS 2.00 V, BD 2.00 V | 6.819 us | 47300.9 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xtin | nfet_01v8 | GD 2.09 V, DS 2.09 V, BD 2.09 V | 26.226 us | 49200.1 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xp1 | pfet_01v8 | GS 2.08 V, GD 2.05 V, DS 2.09 V, BD 2.09 V | 21.228 us | 27358.9 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xp1 | pfet_01v8 | GS 2.08 V, GD 2.05 V, DS 2.09 V, BD 2.09 V | 26.226 us | 26838.3 ns |
| d40_rl50 ff_hot | xramp.xopn | nfet_01v8 | GS 2.09 V, GD 2.09 V, DS 1.98 V, BD 1.99 V | 19.230 us | 38564.7 ns |
| d40_rl50 ff_hot | xramp.xonn | nfet_01v8 | GS 2.09 V, GD 2.09 V, DS 1.99 V, BD 1.99 V | 26.226 us | 38200.7 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdpn | nfet_01v8 | GS 2.09 V, GD 2.09 V, DS 2.00 V, BD 2.01 V | 26.226 us | 52514.2 ns |
| d40_rl50 ff_hot | xramp.xe1b | pfet_01v8 | BD 2.09 V | 21.228 us | 56621.1 ns |
| d40_rl50 ff_hot | xramp.xe1ip | pfet_01v8 | GS 2.09 V, GD 2.09 V | 21.228 us | 56621.1 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdnin | nfet_01v8 | GS 2.09 V, GD 2.09 V, DS 2.00 V, BD 2.00 V | 21.227 us | 52105.2 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xqfn | nfet_01v8 | GS 2.02 V, GD 2.09 V | 3.853 us | 1450.1 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xmh | pfet_01v8 | GS 2.00 V, GD 2.08 V, DS 2.06 V, BD 2.08 V | 21.228 us | 307.5 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xmh | pfet_01v8 | GS 2.00 V, GD 2.08 V, DS 2.06 V, BD 2.08 V | 26.226 us | 309.4 ns |
| d40_rl50 ff_hot | xramp.xrqc | pfet_01v8 | GS 2.03 V, GD 2.03 V, DS 2.07 V, BD 2.08 V | 24.225 us | 52135.2 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xsnp | pfet_01v8 | GS 2.04 V, GD 2.03 V, DS 2.07 V, BD 2.07 V | 73.226 us | 72501.1 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xn1 | nfet_01v8 | GS 2.00 V, GD 2.05 V, DS 2.07 V, BD 2.07 V | 19.230 us | 32896.1 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xsna | nfet_01v8 | GS 2.03 V, GD 2.07 V, DS 2.06 V, BD 2.06 V | 4.835 us | 52747.9 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xn1 | nfet_01v8 | GS 2.00 V, GD 2.05 V, DS 2.07 V, BD 2.07 V | 26.226 us | 32774.9 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xbna | nfet_01v8 | GS 2.03 V, GD 2.05 V, DS 2.05 V, BD 2.05 V | 4.835 us | 1048.5 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xbnb | nfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.05 V | 4.835 us | 73.6 ns |
| d40_rl50 ff_hot | xramp.xstd | pfet_01v8 | GS 1.98 V, GD 2.05 V, DS 2.05 V, BD 2.05 V | 2.046 us | 868.7 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn3p | pfet_01v8 | GS 2.03 V, GD 2.04 V, DS 2.04 V, BD 2.04 V | 92.233 us | 53086.3 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgnd | pfet_01v8 | GS 2.00 V, GD 2.04 V, DS 2.04 V, BD 2.04 V | 43.225 us | 52041.3 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpc | pfet_01v8 | GS 2.03 V, GD 2.03 V, DS 2.04 V, BD 2.04 V | 95.817 us | 51023.5 ns |
| d40_rl50 ff_hot | xramp.xrsb | nfet_01v8 | GS 1.99 V, GD 2.04 V, DS 2.04 V, BD 2.04 V | 33.222 us | 53977.9 ns |
| d40_rl50 ff_hot | xramp.xste | nfet_01v8 | GS 2.03 V, GD 2.03 V | 24.825 us | 44923.0 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xtn | nfet_01v8 | GS 2.03 V, GD 2.03 V | 24.825 us | 857.8 ns |
| d40_rl50 ff_hot | xramp.xrqa | nfet_01v8 | GD 2.03 V, DS 2.03 V, BD 2.03 V | 24.825 us | 54515.7 ns |
| d40_rl50 ff_hot | xramp.xrqb | nfet_01v8 | GD 2.03 V, DS 2.03 V, BD 2.03 V | 24.825 us | 54515.7 ns |
| d40_rl50 ff_hot | xramp.xblp | pfet_01v8 | GS 2.03 V, GD 2.01 V, DS 2.00 V, BD 2.00 V | 24.825 us | 750.6 ns |
| d40_rl50 ff_hot | xcore.xcomp.xp1 | pfet_01v8 | GD 2.00 V, DS 2.03 V, BD 2.03 V | 24.825 us | 62795.9 ns |
| d40_rl50 ff_hot | xramp.xlbb | nfet_01v8 | GS 2.03 V, GD 2.03 V | 24.825 us | 764.2 ns |
| d40_rl50 ff_hot | xdrive.xreverse.xzp | pfet_01v8 | DS 2.03 V, BD 2.03 V | 22.233 us | 231.2 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xs1 | nfet_01v8 | GS 2.01 V, BS 2.01 V | 19.230 us | 18750.5 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xs1 | nfet_01v8 | GS 2.01 V, BS 2.01 V | 30.225 us | 18357.7 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xm1 | nfet_01v8 | BD 2.01 V | 19.230 us | 18750.5 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xm1 | nfet_01v8 | BD 2.01 V | 26.226 us | 18357.7 ns |
| d40_rl50 ff_hot | xramp.xbln | nfet_01v8 | GS 2.00 V, GD 2.01 V, DS 2.01 V, BD 2.01 V | 21.826 us | 4295.9 ns |
| d40_rl50 ff_hot | xramp.xblan | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.00 V, BD 2.00 V | 21.826 us | 40103.7 ns |
| d40_rl50 ff_hot | xcore.xcomp.xm6 | nfet_01v8 | DS 2.01 V, BD 2.01 V | 24.825 us | 66391.6 ns |
| d40_rl50 ff_hot | xcore.xcomp.xn1 | nfet_01v8 | GS 2.01 V, GD 2.00 V | 24.825 us | 66391.6 ns |
| d40_rl50 ff_hot | xcore.xcomp.xm1 | pfet_01v8 | BD 1.99 V | 19.826 us | 32.6 ns |
| d60_rl150 tt | xswitches.xmn | nfet_g5v0d10v5 | GD 5.61 V | 98.446 us | 10.4 ns |
| d60_rl150 tt | xdrive.xreverse.xdp | pfet_01v8 | GD 2.03 V, DS 2.57 V, BD 2.57 V | 4.497 us | 32.9 ns |
| d60_rl150 tt | xdrive.xreverse.xqdp | pfet_01v8 | GS 2.57 V, GD 2.57 V | 4.497 us | 40.6 ns |
| d60_rl150 tt | xdrive.xreverse.xqdn | nfet_01v8 | GS 2.03 V, GD 2.57 V, DS 2.03 V, BD 2.03 V | 4.497 us | 40.6 ns |
| d60_rl150 tt | xdrive.xreverse.xspb | pfet_01v8 | GD 2.00 V, DS 2.16 V, BD 2.03 V | 13.398 us | 538.0 ns |
| d60_rl150 tt | xramp.xlba | nfet_01v8 | GD 2.01 V, DS 2.16 V, BD 2.01 V | 94.451 us | 196.0 ns |
| d60_rl150 tt | xdrive.xreverse.xapb | pfet_01v8 | GS 2.02 V, GD 2.02 V, DS 2.07 V | 26.726 us | 91.2 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdpp | pfet_01v8 | GS 2.07 V, GD 2.06 V, DS 2.02 V, BD 2.02 V | 3.788 us | 5.7 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgpa | nfet_01v8 | DS 2.07 V, BD 2.02 V | 80.754 us | 1490.9 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdpn | nfet_01v8 | GS 2.00 V, GD 2.06 V | 3.788 us | 1.9 ns |
| d60_rl150 tt | xramp.xstb | nfet_01v8 | GS 2.06 V, GD 2.06 V | 86.448 us | 44.0 ns |
| d60_rl150 tt | xramp.xsta | nfet_01v8 | GD 2.03 V, DS 2.06 V, BD 2.03 V | 86.448 us | 43.6 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgna | nfet_01v8 | GD 2.02 V, DS 2.04 V, BD 2.02 V | 61.349 us | 1552.5 ns |
| d60_rl150 tt | xramp.xbkc | pfet_01v8 | GS 2.02 V, GD 2.02 V, DS 2.04 V | 35.775 us | 339.8 ns |
| d60_rl150 tt | xramp.xenn | nfet_01v8 | GS 2.03 V, GD 2.03 V | 92.446 us | 7.0 ns |
| d60_rl150 tt | xbridge.xmfo | nfet_01v8 | BD 2.03 V | 92.446 us | 7.0 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgpip | pfet_01v8 | GD 2.02 V, DS 2.03 V, BD 2.03 V | 92.446 us | 7.0 ns |
| d60_rl150 tt | xdrive.xreverse.xqrp | pfet_01v8 | GD 2.03 V, DS 2.03 V, BD 2.03 V | 92.446 us | 7.0 ns |
| d60_rl150 tt | xdrive.xreverse.xspa | pfet_01v8 | GS 2.03 V, GD 2.03 V | 92.446 us | 7.0 ns |
| d60_rl150 tt | xramp.xopap | pfet_01v8 | GS 2.00 V, GD 2.00 V, DS 2.03 V, BD 2.03 V | 92.446 us | 6.4 ns |
| d60_rl150 tt | xramp.xopbp | pfet_01v8 | GS 2.03 V, GD 2.03 V, DS 2.01 V, BD 2.01 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xramp.xblap | pfet_01v8 | DS 2.03 V, BD 2.03 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xramp.xblbp | pfet_01v8 | GS 2.03 V, GD 2.03 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xdrive.xdeadtime.xbfp | pfet_01v8 | GS 2.03 V, GD 2.03 V | 92.446 us | 7.0 ns |
| d60_rl150 tt | xdrive.xreverse.xbpa | pfet_01v8 | GS 2.03 V, GD 2.02 V | 92.446 us | 7.0 ns |
| d60_rl150 tt | xramp.xob2p | pfet_01v8 | GD 2.02 V, DS 2.03 V, BD 2.03 V | 92.446 us | 7.0 ns |
| d60_rl150 tt | xramp.xonbp | pfet_01v8 | GS 2.01 V, GD 2.03 V, DS 2.03 V, BD 2.03 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xramp.xongd | pfet_01v8 | GS 2.03 V, GD 2.03 V | 92.446 us | 6.4 ns |
| d60_rl150 tt | xramp.xenp | pfet_01v8 | GD 2.03 V, DS 2.03 V, BD 2.03 V | 92.446 us | 7.0 ns |
| d60_rl150 tt | xdrive.xreverse.xapa | pfet_01v8 | GS 2.03 V, GD 2.02 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdnip | pfet_01v8 | GD 1.99 V, DS 2.03 V, BD 2.03 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgpd | pfet_01v8 | GS 2.03 V, GD 2.02 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xdrive.xdeadtime.xbsp | pfet_01v8 | GD 2.03 V, DS 2.03 V, BD 2.03 V | 92.446 us | 7.0 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgnc | pfet_01v8 | GS 2.03 V, GD 2.02 V | 92.446 us | 7.0 ns |
| d60_rl150 tt | xdrive.xreverse.xbpc | pfet_01v8 | GD 2.02 V, DS 2.02 V, BD 2.03 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xramp.xrsd | pfet_01v8 | GS 2.03 V, GD 2.03 V | 92.446 us | 7.0 ns |
| d60_rl150 tt | xramp.xe1jp | pfet_01v8 | GD 2.02 V, DS 2.03 V, BD 2.03 V | 92.446 us | 7.0 ns |
| d60_rl150 tt | xramp.xrqd | pfet_01v8 | GS 2.03 V, GD 2.03 V | 92.446 us | 7.0 ns |
| d60_rl150 tt | xramp.xlbc | pfet_01v8 | GS 2.03 V, GD 2.01 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xramp.xrsc | pfet_01v8 | GD 2.02 V, DS 2.03 V, BD 2.03 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xramp.xonan | nfet_01v8 | GD 2.02 V, DS 2.03 V, BD 2.03 V | 92.446 us | 6.4 ns |
| d60_rl150 tt | xramp.xonbn | nfet_01v8 | GS 2.03 V, GD 2.03 V, DS 2.01 V, BD 2.01 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xramp.xrqc | pfet_01v8 | DS 2.03 V, BD 2.03 V | 92.446 us | 7.0 ns |
| d60_rl150 tt | xramp.xblgc | pfet_01v8 | GD 2.01 V, DS 2.03 V, BD 2.03 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xramp.xblgd | pfet_01v8 | GD 2.03 V, DS 2.03 V, BD 2.03 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xramp.xstf | pfet_01v8 | GS 2.03 V, GD 2.03 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xdrive.xdeadtime.xbfn | nfet_01v8 | GD 2.03 V, DS 2.03 V, BD 2.03 V | 92.446 us | 7.0 ns |
| d60_rl150 tt | xdrive.xdeadtime.xbsn | nfet_01v8 | GS 2.03 V, GD 2.03 V | 92.446 us | 7.0 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgnb | nfet_01v8 | GS 2.03 V, GD 2.03 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xdrive.xreverse.xtip | pfet_01v8 | GS 2.03 V, GD 1.99 V | 92.446 us | 6.4 ns |
| d60_rl150 tt | xdrive.xreverse.xtp | pfet_01v8 | DS 2.03 V, BD 2.03 V | 92.446 us | 6.4 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdpin | nfet_01v8 | GD 2.02 V, DS 2.03 V, BD 2.03 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xramp.xdb2n | nfet_01v8 | GD 2.03 V, DS 2.03 V, BD 2.03 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xramp.xdis | nfet_01v8 | GS 2.03 V, GD 1.99 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xramp.xopbn | nfet_01v8 | GS 2.01 V, GD 2.03 V, DS 2.03 V, BD 2.03 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xramp.xopgb | nfet_01v8 | GS 2.03 V, GD 2.03 V | 92.446 us | 6.4 ns |
| d60_rl150 tt | xramp.xblbn | nfet_01v8 | GD 2.03 V, DS 2.03 V, BD 2.03 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xramp.xblgb | nfet_01v8 | GS 2.03 V, GD 2.03 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xramp.xdb1p | pfet_01v8 | GD 2.02 V, DS 2.03 V, BD 2.03 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xramp.xdb2p | pfet_01v8 | GS 2.03 V, GD 2.03 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xramp.xonga | nfet_01v8 | GD 2.00 V, DS 2.01 V, BD 2.03 V | 92.446 us | 6.8 ns |
| d60_rl150 tt | xramp.xshb | nfet_01v8 | GS 2.03 V, GD 2.03 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xdrive.xreverse.xqrn | nfet_01v8 | GS 2.03 V, GD 2.03 V | 92.446 us | 5.4 ns |
| d60_rl150 tt | xramp.xopga | nfet_01v8 | GD 2.02 V, DS 2.03 V, BD 2.03 V | 92.446 us | 6.8 ns |
| d60_rl150 tt | xramp.xbkd | pfet_01v8 | GS 2.03 V, GD 2.02 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xramp.xshc | pfet_01v8 | GD 2.02 V, DS 2.03 V, BD 2.03 V | 92.446 us | 6.8 ns |
| d60_rl150 tt | xramp.xshd | pfet_01v8 | GD 2.03 V, DS 2.03 V, BD 2.03 V | 92.446 us | 6.8 ns |
| d60_rl150 tt | xramp.xstc | pfet_01v8 | GS 2.03 V, GD 2.03 V | 92.446 us | 6.9 ns |
| d60_rl150 tt | xdrive.xreverse.xqfp | pfet_01v8 | DS 2.03 V, BD 2.03 V | 92.446 us | 6.8 ns |
| d60_rl150 tt | xramp.xlqa | nfet_01v8 | GS 2.03 V, GD 2.02 V, DS 2.00 V | 92.446 us | 21.5 ns |
| d60_rl150 tt | xramp.xlbd | pfet_01v8 | GS 2.03 V, GD 2.01 V | 92.446 us | 6.7 ns |
| d60_rl150 tt | xramp.xlqc | pfet_01v8 | GD 2.02 V, DS 2.03 V, BD 2.03 V | 92.446 us | 6.7 ns |
| d60_rl150 tt | xramp.xlqd | pfet_01v8 | GD 2.01 V, DS 2.03 V, BD 2.03 V | 92.446 us | 6.7 ns |
| d60_rl150 tt | xramp.xob1p | pfet_01v8 | GS 2.03 V, GD 2.02 V | 92.446 us | 6.7 ns |
| d60_rl150 tt | xdrive.xreverse.xtop | pfet_01v8 | GD 2.00 V, DS 2.03 V, BD 2.03 V | 92.446 us | 6.8 ns |
| d60_rl150 tt | xdrive.xdriver.xmn1p | pfet_01v8 | GD 2.02 V, DS 2.03 V, BD 2.03 V | 92.446 us | 6.8 ns |
| d60_rl150 tt | xdrive.xdriver.xmn2p | pfet_01v8 | GS 2.03 V, GD 2.02 V | 92.446 us | 6.8 ns |
| d60_rl150 tt | xramp.xonap | pfet_01v8 | GS 2.03 V, GD 2.02 V, DS 2.01 V, BD 2.01 V | 92.446 us | 5.7 ns |
| d60_rl150 tt | xramp.xonp | pfet_01v8 | GD 1.99 V, BD 2.03 V | 92.446 us | 5.7 ns |
| d60_rl150 tt | xramp.xsha | nfet_01v8 | GS 2.02 V, GD 2.02 V | 92.446 us | 6.8 ns |
| d60_rl150 tt | xramp.xob1n | nfet_01v8 | GD 2.02 V, DS 2.02 V, BD 2.02 V | 92.446 us | 6.7 ns |
| d60_rl150 tt | xramp.xob2n | nfet_01v8 | GS 2.02 V, GD 2.02 V | 92.446 us | 6.8 ns |
| d60_rl150 tt | xramp.xbka | nfet_01v8 | GD 2.02 V, DS 2.02 V, BD 2.02 V | 92.446 us | 6.8 ns |
| d60_rl150 tt | xramp.xbkb | nfet_01v8 | GD 2.02 V, DS 2.02 V, BD 2.02 V | 92.446 us | 6.8 ns |
| d60_rl150 tt | xramp.xrsa | nfet_01v8 | GS 2.02 V, GD 2.02 V | 92.446 us | 6.7 ns |
| d60_rl150 tt | xcore.xsync_p.xp3 | pfet_01v8 | GS 2.00 V, GD 2.00 V, DS 2.02 V, BD 2.02 V | 92.446 us | 6.2 ns |
| d60_rl150 tt | xramp.xopgc | pfet_01v8 | GS 2.02 V, GD 2.02 V | 92.446 us | 6.2 ns |
| d60_rl150 tt | xdrive.xdriver.xmn1n | nfet_01v8 | GS 2.02 V, GD 2.02 V | 92.446 us | 6.7 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdpip | pfet_01v8 | GS 2.02 V, GD 2.02 V | 92.446 us | 5.7 ns |
| d60_rl150 tt | xdrive.xdriver.xmn2n | nfet_01v8 | GD 2.02 V, DS 2.02 V, BD 2.02 V | 92.446 us | 5.9 ns |
| d60_rl150 tt | xdrive.xdriver.xmn3n | nfet_01v8 | GS 2.02 V | 92.446 us | 5.9 ns |
| d60_rl150 tt | xdrive.xreverse.xbpb | pfet_01v8 | GS 2.02 V, GD 2.02 V | 86.448 us | 6.8 ns |
| d60_rl150 tt | xdrive.xreverse.xbpd | pfet_01v8 | GS 2.02 V, GD 2.02 V | 86.448 us | 6.8 ns |
| d60_rl150 tt | xramp.xe1jn | nfet_01v8 | GS 2.02 V, GD 2.02 V | 92.446 us | 6.7 ns |
| d60_rl150 tt | xramp.xe1in | nfet_01v8 | GD 1.98 V, DS 2.02 V, BD 2.02 V | 86.448 us | 6.6 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgpin | nfet_01v8 | GS 2.02 V, GD 2.02 V | 86.448 us | 6.6 ns |
| d60_rl150 tt | xdrive.xreverse.xana | nfet_01v8 | GD 2.02 V, DS 2.02 V, BD 2.02 V | 86.448 us | 6.6 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgpe | nfet_01v8 | GS 2.02 V, GD 2.02 V | 86.448 us | 6.6 ns |
| d60_rl150 tt | xdrive.xreverse.xanb | nfet_01v8 | GD 2.02 V, DS 2.02 V, BD 2.02 V | 86.448 us | 6.6 ns |
| d60_rl150 tt | xdrive.xreverse.xbnc | nfet_01v8 | GS 2.02 V, GD 2.02 V | 86.448 us | 6.6 ns |
| d60_rl150 tt | xramp.xdb1n | nfet_01v8 | GS 2.01 V, GD 2.02 V | 86.448 us | 6.3 ns |
| d60_rl150 tt | xcore.xsync_n.xp2 | pfet_01v8 | GS 1.98 V, DS 2.02 V, BD 2.02 V | 92.446 us | 5.7 ns |
| d60_rl150 tt | xcore.xsync_n.xp3 | pfet_01v8 | GS 2.02 V, GD 2.00 V, DS 2.00 V, BD 2.00 V | 92.446 us | 5.7 ns |
| d60_rl150 tt | xramp.xblga | nfet_01v8 | GS 2.01 V, GD 2.01 V | 86.448 us | 6.2 ns |
| d60_rl150 tt | xramp.xlqb | nfet_01v8 | GS 2.01 V, GD 2.01 V | 86.448 us | 6.2 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdnp | pfet_01v8 | GS 2.01 V | 92.446 us | 1.0 ns |
| d60_rl150 tt | xdrive.xdriver.xsnp | pfet_01v8 | DS 2.01 V, BD 2.01 V | 92.446 us | 1.0 ns |
| d60_rl150 tt | xramp.xopgd | pfet_01v8 | GS 2.01 V, GD 2.01 V | 13.397 us | 0.5 ns |
| d60_rl150 tt | xramp.xopan | nfet_01v8 | GD 2.00 V, DS 2.01 V, BD 2.01 V | 13.397 us | 0.5 ns |
| d60_rl150 tt | xramp.xongb | nfet_01v8 | GS 2.01 V, GD 2.01 V | 13.397 us | 0.5 ns |
| d60_rl150 tt | xdrive.xreverse.xsnb | nfet_01v8 | GS 2.00 V, GD 2.00 V | 86.448 us | 4.3 ns |
| d60_rl150 tt | xramp.xongc | pfet_01v8 | GS 2.00 V, GD 2.00 V | 13.397 us | 0.4 ns |
| d60_rl150 tt | xramp.xopp | pfet_01v8 | BD 2.00 V | 13.397 us | 0.4 ns |
| d60_rl150 tt | xdrive.xreverse.xton | nfet_01v8 | GS 2.00 V, GD 2.00 V | 86.448 us | 4.5 ns |
| d60_rl150 tt | xcore.xsync_p.xp1 | pfet_01v8 | DS 2.00 V, BD 2.00 V | 92.446 us | 3.0 ns |
| d60_rl150 tt | xcore.xsync_p.xp2 | pfet_01v8 | GS 2.00 V, GD 1.98 V, DS 2.00 V, BD 2.00 V | 92.446 us | 3.0 ns |
| d60_rl150 tt | xcore.xsync_n.xn3 | nfet_01v8 | GD 2.00 V, DS 2.00 V, BD 2.00 V | 94.451 us | 4.6 ns |
| d60_rl150 tt | xcore.xsync_n.xmh | pfet_01v8 | GD 1.98 V, BD 2.00 V | 86.448 us | 1.8 ns |
| d60_rl150 tt | xcore.xsync_n.xp1 | pfet_01v8 | GS 2.00 V, DS 1.98 V, BD 1.98 V | 86.448 us | 1.8 ns |
| d60_rl150 tt | xdrive.xreverse.xtin | nfet_01v8 | GD 1.99 V, DS 2.00 V, BD 2.00 V | 86.448 us | 3.9 ns |
| d60_rl150 tt | xcore.xsync_p.xn2 | nfet_01v8 | GD 1.98 V, DS 2.00 V, BD 2.00 V | 86.448 us | 3.3 ns |
| d60_rl150 tt | xcore.xsync_p.xn3 | nfet_01v8 | GS 2.00 V, GD 2.00 V | 86.448 us | 3.3 ns |
| d60_rl150 tt | xramp.xsrc6 | pfet_01v8 | BD 2.00 V | 92.446 us | 0.7 ns |
| d60_rl150 tt | xramp.xonn | nfet_01v8 | GS 1.99 V, GD 1.99 V | 94.451 us | 2.7 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdnin | nfet_01v8 | GS 1.98 V, GD 1.99 V | 86.449 us | 0.7 ns |
| d60_rl150 tt | xramp.xe1b | pfet_01v8 | BD 1.98 V | 86.448 us | 0.1 ns |
| d60_rl150 tt | xramp.xe1ip | pfet_01v8 | GS 1.98 V, GD 1.98 V | 86.448 us | 0.1 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdnn | nfet_01v8 | DS 1.98 V, BD 1.98 V | 86.449 us | 0.6 ns |
| d60_rl150 ss_cold | xdrive.xreverse.xdp | pfet_01v8 | DS 2.19 V, BD 2.19 V | 4.615 us | 0.2 ns |
| d60_rl150 ss_cold | xdrive.xreverse.xqdp | pfet_01v8 | GS 2.19 V, GD 2.18 V | 4.615 us | 0.2 ns |
| d60_rl150 ss_cold | xdrive.xreverse.xqdn | nfet_01v8 | GD 2.18 V | 4.615 us | 0.2 ns |
| d60_rl150 ss_cold | xdrive.xreverse.xspb | pfet_01v8 | DS 2.01 V | 3.243 us | 2.4 ns |
| d60_rl150 ff_hot | xswitches.xmn | nfet_g5v0d10v5 | GD 6.41 V | 99.426 us | 714.2 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xgln | nfet_g5v0d10v5 | GS 5.61 V, GD 5.59 V | 99.425 us | 7.6 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xspn | nfet_g5v0d10v5 | GS 5.61 V, GD 5.60 V | 99.425 us | 7.6 ns |
| d60_rl150 ff_hot | xswitches.xmp | pfet_g5v0d10v5 | GD 5.61 V | 98.659 us | 295.2 ns |
| d60_rl150 ff_hot | xswitches.xmwg | pfet_g5v0d10v5 | GS 5.61 V | 98.659 us | 295.2 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmp4n | nfet_g5v0d10v5 | GD 5.61 V | 99.425 us | 7.7 ns |
| d60_rl150 ff_hot | xswitches.xmwl | pfet_g5v0d10v5 | GS 5.60 V | 98.659 us | 294.4 ns |
| d60_rl150 ff_hot | xswitches.xmwo | pfet_g5v0d10v5 | GS 5.60 V, GD 5.56 V | 98.659 us | 294.4 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xspp | pfet_g5v0d10v5 | GD 5.60 V | 99.425 us | 4.1 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xglp | pfet_g5v0d10v5 | GD 5.59 V | 99.425 us | 7.6 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmp4p | pfet_g5v0d10v5 | GD 5.59 V | 99.425 us | 5.7 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmp4q | pfet_g5v0d10v5 | GD 5.59 V | 99.425 us | 5.7 ns |
| d60_rl150 ff_hot | xdrive.xshifter.xmpb | pfet_g5v0d10v5 | GS 5.53 V | 99.431 us | 0.3 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xdp | pfet_01v8 | GS 2.10 V, GD 2.24 V, DS 2.74 V, BD 2.74 V | 4.436 us | 3877.1 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xqdp | pfet_01v8 | GS 2.74 V, GD 2.73 V, DS 2.08 V, BD 2.08 V | 4.436 us | 26559.5 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xqdn | nfet_01v8 | GS 2.47 V, GD 2.73 V, DS 2.25 V, BD 2.25 V | 4.436 us | 6592.0 ns |
| d60_rl150 ff_hot | xramp.xlba | nfet_01v8 | GS 2.08 V, GD 2.24 V, DS 2.40 V, BD 2.24 V | 83.449 us | 27874.7 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpa | nfet_01v8 | GS 2.04 V, GD 2.08 V, DS 2.29 V, BD 2.25 V | 77.749 us | 57933.6 ns |
| d60_rl150 ff_hot | xramp.xstb | nfet_01v8 | GS 2.27 V, GD 2.27 V | 81.437 us | 49722.6 ns |
| d60_rl150 ff_hot | xramp.xsta | nfet_01v8 | GS 2.08 V, GD 2.25 V, DS 2.27 V, BD 2.25 V | 81.437 us | 43403.6 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpb | nfet_01v8 | GS 2.13 V, GD 2.13 V, BS 2.27 V | 27.742 us | 25932.1 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpe | nfet_01v8 | GS 2.24 V, GD 2.24 V, DS 2.27 V, BD 2.27 V | 27.742 us | 28627.8 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xspb | pfet_01v8 | GS 2.10 V, GD 2.23 V, DS 2.26 V, BD 2.25 V | 83.449 us | 27983.7 ns |
| d60_rl150 ff_hot | xbridge.xmfo | nfet_01v8 | BD 2.25 V | 83.448 us | 31755.8 ns |
| d60_rl150 ff_hot | xramp.xenp | pfet_01v8 | GS 1.98 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 83.448 us | 28466.0 ns |
| d60_rl150 ff_hot | xramp.xrsd | pfet_01v8 | GS 2.25 V, GD 2.25 V | 83.448 us | 27751.2 ns |
| d60_rl150 ff_hot | xramp.xenn | nfet_01v8 | GS 2.25 V, GD 2.25 V, DS 1.99 V, BD 1.99 V | 83.448 us | 47984.8 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xqrp | pfet_01v8 | GS 2.08 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 83.448 us | 33322.4 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xspa | pfet_01v8 | GS 2.25 V, GD 2.25 V | 83.448 us | 7150.9 ns |
| d60_rl150 ff_hot | xramp.xopbp | pfet_01v8 | GS 2.21 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 83.448 us | 28279.6 ns |
| d60_rl150 ff_hot | xramp.xopgd | pfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.02 V, BD 2.02 V | 83.448 us | 17395.0 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xbsp | pfet_01v8 | GS 2.08 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 83.448 us | 27679.0 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgnc | pfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.08 V, BD 2.08 V | 83.448 us | 27690.7 ns |
| d60_rl150 ff_hot | xramp.xopan | nfet_01v8 | GS 2.01 V, GD 2.24 V, DS 2.25 V, BD 2.25 V | 83.448 us | 20954.4 ns |
| d60_rl150 ff_hot | xramp.xopbn | nfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.21 V, BD 2.21 V | 83.448 us | 28279.6 ns |
| d60_rl150 ff_hot | xramp.xe1jp | pfet_01v8 | GD 2.25 V, DS 2.25 V, BD 2.25 V | 83.448 us | 27808.2 ns |
| d60_rl150 ff_hot | xramp.xrqd | pfet_01v8 | GS 2.25 V, GD 2.23 V | 83.448 us | 27932.9 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xapa | pfet_01v8 | GS 2.25 V, GD 2.25 V | 83.448 us | 27983.7 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xbfp | pfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.08 V, BD 2.08 V | 83.448 us | 27741.6 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xbpa | pfet_01v8 | GS 2.25 V, GD 2.25 V | 83.448 us | 27367.4 ns |
| d60_rl150 ff_hot | xramp.xob2p | pfet_01v8 | GS 2.08 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 83.448 us | 27779.2 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpip | pfet_01v8 | GS 2.04 V, GD 2.24 V, DS 2.25 V, BD 2.25 V | 83.448 us | 26884.6 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdpin | nfet_01v8 | GS 2.04 V, GD 2.24 V, DS 2.25 V, BD 2.25 V | 83.448 us | 26936.5 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgnb | nfet_01v8 | GS 2.25 V, GD 2.25 V | 83.448 us | 2281.3 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xbfn | nfet_01v8 | GS 2.08 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 83.448 us | 27957.6 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xbsn | nfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.08 V, BD 2.08 V | 83.448 us | 27957.6 ns |
| d60_rl150 ff_hot | xramp.xonbn | nfet_01v8 | GS 2.21 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 83.448 us | 31193.2 ns |
| d60_rl150 ff_hot | xramp.xongb | nfet_01v8 | GS 2.25 V, GD 2.25 V | 83.448 us | 24210.5 ns |
| d60_rl150 ff_hot | xramp.xdb2n | nfet_01v8 | GS 2.08 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 83.448 us | 34149.6 ns |
| d60_rl150 ff_hot | xramp.xdis | nfet_01v8 | GS 2.25 V, GD 2.22 V | 83.448 us | 27981.1 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xbpc | pfet_01v8 | GS 2.07 V, GD 2.24 V, DS 2.25 V, BD 2.25 V | 83.448 us | 27803.1 ns |
| d60_rl150 ff_hot | xramp.xblbn | nfet_01v8 | GS 2.02 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 83.448 us | 20661.3 ns |
| d60_rl150 ff_hot | xramp.xblgb | nfet_01v8 | GS 2.25 V, GD 2.25 V | 83.448 us | 14283.8 ns |
| d60_rl150 ff_hot | xramp.xlbc | pfet_01v8 | GS 2.25 V, GD 2.24 V, DS 2.08 V, BD 2.08 V | 83.448 us | 765.5 ns |
| d60_rl150 ff_hot | xramp.xrsc | pfet_01v8 | GS 2.08 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 83.448 us | 27459.5 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdnip | pfet_01v8 | GS 2.02 V, GD 2.21 V, DS 2.25 V, BD 2.25 V | 83.448 us | 23253.8 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpd | pfet_01v8 | GS 2.25 V, GD 2.24 V, DS 2.04 V, BD 2.04 V | 83.448 us | 25676.7 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xqrn | nfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.08 V, BD 2.08 V | 83.448 us | 33322.4 ns |
| d60_rl150 ff_hot | xramp.xdb1p | pfet_01v8 | GS 2.08 V, GD 2.24 V, DS 2.25 V, BD 2.25 V | 83.448 us | 27600.7 ns |
| d60_rl150 ff_hot | xramp.xdb2p | pfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.08 V, BD 2.08 V | 83.448 us | 34149.6 ns |
| d60_rl150 ff_hot | xramp.xopga | nfet_01v8 | GS 2.02 V, GD 2.20 V, DS 2.21 V, BD 2.25 V | 83.448 us | 40441.3 ns |
| d60_rl150 ff_hot | xramp.xonap | pfet_01v8 | GS 2.20 V, GD 2.20 V, DS 2.25 V, BD 2.25 V | 83.448 us | 21877.4 ns |
| d60_rl150 ff_hot | xramp.xonbp | pfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.21 V, BD 2.21 V | 83.448 us | 31193.2 ns |
| d60_rl150 ff_hot | xramp.xblgc | pfet_01v8 | GS 2.08 V, GD 2.24 V, DS 2.25 V, BD 2.25 V | 83.448 us | 8746.2 ns |
| d60_rl150 ff_hot | xramp.xblgd | pfet_01v8 | GS 2.02 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 83.448 us | 25936.6 ns |
| d60_rl150 ff_hot | xramp.xstf | pfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.13 V, BD 2.13 V | 83.448 us | 8574.8 ns |
| d60_rl150 ff_hot | xramp.xonga | nfet_01v8 | GS 2.02 V, GD 2.24 V, DS 2.25 V, BD 2.25 V | 83.448 us | 36901.3 ns |
| d60_rl150 ff_hot | xramp.xshb | nfet_01v8 | GS 2.25 V, GD 2.25 V | 83.448 us | 36901.3 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xtip | pfet_01v8 | GS 2.25 V, GD 2.22 V, DS 2.02 V, BD 2.02 V | 83.448 us | 906.3 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xtp | pfet_01v8 | DS 2.25 V, BD 2.25 V | 83.448 us | 906.3 ns |
| d60_rl150 ff_hot | xramp.xbkd | pfet_01v8 | GS 2.25 V, GD 2.25 V | 83.448 us | 28635.3 ns |
| d60_rl150 ff_hot | xramp.xshc | pfet_01v8 | GS 2.02 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 83.448 us | 33342.9 ns |
| d60_rl150 ff_hot | xramp.xshd | pfet_01v8 | GS 2.03 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 83.448 us | 31890.0 ns |
| d60_rl150 ff_hot | xramp.xstc | pfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.13 V, BD 2.13 V | 83.448 us | 30731.7 ns |
| d60_rl150 ff_hot | xramp.xsha | nfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.04 V, BD 2.09 V | 83.448 us | 35875.7 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xtop | pfet_01v8 | GS 2.02 V, GD 2.23 V, DS 2.25 V, BD 2.25 V | 83.448 us | 27176.9 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmn1p | pfet_01v8 | GS 2.08 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 83.448 us | 27722.4 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmn2p | pfet_01v8 | GS 2.25 V, GD 2.24 V, DS 2.08 V, BD 2.08 V | 83.448 us | 28021.4 ns |
| d60_rl150 ff_hot | xramp.xlqa | nfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.21 V, BD 2.08 V | 83.448 us | 27370.5 ns |
| d60_rl150 ff_hot | xramp.xbka | nfet_01v8 | GS 2.08 V, GD 2.21 V, DS 2.25 V, BD 2.25 V | 83.449 us | 29450.2 ns |
| d60_rl150 ff_hot | xramp.xbkb | nfet_01v8 | GS 2.09 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 83.449 us | 561.2 ns |
| d60_rl150 ff_hot | xramp.xrsa | nfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.08 V, BD 2.08 V | 83.449 us | 29043.0 ns |
| d60_rl150 ff_hot | xramp.xob1n | nfet_01v8 | GS 2.08 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 83.449 us | 28124.1 ns |
| d60_rl150 ff_hot | xramp.xob2n | nfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.08 V, BD 2.08 V | 83.449 us | 28124.1 ns |
| d60_rl150 ff_hot | xramp.xlbd | pfet_01v8 | GS 2.25 V, GD 2.24 V, DS 2.08 V, BD 2.08 V | 83.449 us | 27282.0 ns |
| d60_rl150 ff_hot | xramp.xlqc | pfet_01v8 | GS 2.13 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 83.449 us | 27133.8 ns |
| d60_rl150 ff_hot | xramp.xlqd | pfet_01v8 | GS 2.08 V, GD 2.24 V, DS 2.25 V, BD 2.25 V | 83.449 us | 27282.0 ns |
| d60_rl150 ff_hot | xramp.xob1p | pfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.08 V, BD 2.08 V | 83.449 us | 27343.0 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xqfp | pfet_01v8 | GD 2.09 V, DS 2.25 V, BD 2.25 V | 83.448 us | 26121.2 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgna | nfet_01v8 | GS 2.08 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 83.449 us | 33794.6 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmn1n | nfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.08 V, BD 2.08 V | 83.449 us | 28142.1 ns |
| d60_rl150 ff_hot | xramp.xblap | pfet_01v8 | GS 2.02 V, GD 2.02 V, DS 2.25 V, BD 2.25 V | 83.448 us | 2832.8 ns |
| d60_rl150 ff_hot | xramp.xblbp | pfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.02 V, BD 2.02 V | 83.448 us | 20661.3 ns |
| d60_rl150 ff_hot | xramp.xe1in | nfet_01v8 | GD 2.18 V, DS 2.25 V, BD 2.25 V | 83.449 us | 28492.9 ns |
| d60_rl150 ff_hot | xramp.xe1jn | nfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.15 V, BD 2.15 V | 83.449 us | 28399.2 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xapb | pfet_01v8 | GS 2.25 V, GD 2.24 V, DS 2.19 V, BD 2.07 V | 83.449 us | 27602.9 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xp3 | pfet_01v8 | GS 2.20 V, GD 2.22 V, DS 2.25 V, BD 2.25 V | 83.449 us | 28252.1 ns |
| d60_rl150 ff_hot | xramp.xongc | pfet_01v8 | GS 2.25 V, GD 2.24 V, DS 2.03 V, BD 2.03 V | 83.449 us | 14378.1 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xbpd | pfet_01v8 | GS 2.25 V, GD 2.25 V | 83.449 us | 26526.2 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpin | nfet_01v8 | GS 2.25 V, GD 2.24 V, DS 2.04 V, BD 2.04 V | 83.449 us | 26884.6 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmn2n | nfet_01v8 | GS 2.08 V, GD 2.24 V, DS 2.24 V, BD 2.24 V | 83.448 us | 31597.2 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmn3n | nfet_01v8 | GS 2.24 V, GD 2.08 V, DS 2.01 V, BD 2.01 V | 83.448 us | 39695.3 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xana | nfet_01v8 | GS 2.07 V, GD 2.24 V, DS 2.24 V, BD 2.24 V | 83.449 us | 27604.9 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xanb | nfet_01v8 | GS 2.06 V, GD 2.24 V, DS 2.24 V, BD 2.24 V | 83.449 us | 27604.9 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xbnc | nfet_01v8 | GS 2.24 V, GD 2.24 V, DS 2.06 V, BD 2.06 V | 83.449 us | 27604.9 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xbpb | pfet_01v8 | GS 2.24 V, GD 2.24 V | 83.449 us | 25409.4 ns |
| d60_rl150 ff_hot | xramp.xdb1n | nfet_01v8 | GS 2.24 V, GD 2.24 V, DS 2.08 V, BD 2.08 V | 83.449 us | 27874.7 ns |
| d60_rl150 ff_hot | xramp.xopap | pfet_01v8 | GS 2.24 V, GD 2.24 V, DS 2.21 V, BD 2.21 V | 83.448 us | 20954.4 ns |
| d60_rl150 ff_hot | xramp.xopp | pfet_01v8 | GS 2.03 V, GD 2.22 V, DS 2.18 V, BD 2.24 V | 83.448 us | 21056.3 ns |
| d60_rl150 ff_hot | xramp.xblga | nfet_01v8 | GS 2.24 V, GD 2.24 V, DS 2.08 V, BD 2.08 V | 83.449 us | 20101.3 ns |
| d60_rl150 ff_hot | xramp.xlqb | nfet_01v8 | GS 2.24 V, GD 2.24 V | 83.449 us | 27874.7 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdpip | pfet_01v8 | GS 2.24 V, GD 2.24 V, DS 2.04 V, BD 2.04 V | 83.448 us | 26936.5 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdpp | pfet_01v8 | GS 2.10 V, GD 2.22 V, DS 2.24 V, BD 2.24 V | 83.448 us | 27238.4 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xp2 | pfet_01v8 | GS 2.18 V, GD 2.17 V, DS 2.24 V, BD 2.24 V | 83.449 us | 30363.7 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xp3 | pfet_01v8 | GS 2.24 V, GD 2.22 V, DS 2.21 V, BD 2.21 V | 83.449 us | 28321.8 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xsnb | nfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.07 V, BD 2.07 V | 83.449 us | 1774.8 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xn3 | nfet_01v8 | GS 2.19 V, GD 2.22 V, DS 2.23 V, BD 2.23 V | 83.449 us | 28321.8 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xton | nfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.01 V, BD 2.01 V | 83.449 us | 26762.2 ns |
| d60_rl150 ff_hot | xramp.xsrc6 | pfet_01v8 | DS 2.00 V, BD 2.23 V | 83.448 us | 25345.1 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xtin | nfet_01v8 | GD 2.22 V, DS 2.23 V, BD 2.23 V | 83.449 us | 26756.5 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xn2 | nfet_01v8 | GS 2.13 V, GD 2.20 V, DS 2.22 V, BD 2.22 V | 83.449 us | 28902.8 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xn3 | nfet_01v8 | GS 2.22 V, GD 2.22 V, DS 2.19 V, BD 2.19 V | 83.449 us | 28252.1 ns |
| d60_rl150 ff_hot | xramp.xrqc | pfet_01v8 | GS 2.08 V, GD 2.08 V, DS 2.20 V, BD 2.22 V | 83.448 us | 26938.4 ns |
| d60_rl150 ff_hot | xramp.xopn | nfet_01v8 | GS 2.22 V, GD 2.22 V, DS 2.01 V, BD 2.01 V | 83.449 us | 21056.3 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xmh | pfet_01v8 | GS 2.07 V, GD 2.21 V, DS 2.16 V, BD 2.22 V | 83.449 us | 675.7 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xp1 | pfet_01v8 | GS 2.22 V, GD 2.14 V, DS 2.18 V, BD 2.18 V | 83.449 us | 15504.2 ns |
| d60_rl150 ff_hot | xramp.xbkc | pfet_01v8 | GS 2.22 V, GD 2.21 V, DS 2.18 V, BD 2.08 V | 83.448 us | 27735.8 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdpn | nfet_01v8 | GS 2.22 V, GD 2.22 V, DS 2.04 V, BD 2.04 V | 83.449 us | 27238.4 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xp1 | pfet_01v8 | GS 2.18 V, GD 2.12 V, DS 2.21 V, BD 2.21 V | 83.449 us | 14668.8 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xp2 | pfet_01v8 | GS 2.21 V, GD 2.20 V, DS 2.20 V, BD 2.20 V | 83.449 us | 28902.8 ns |
| d60_rl150 ff_hot | xramp.xonan | nfet_01v8 | GS 2.02 V, GD 2.20 V, DS 2.21 V, BD 2.21 V | 6.461 us | 21877.4 ns |
| d60_rl150 ff_hot | xramp.xongd | pfet_01v8 | GS 2.21 V, GD 2.21 V, DS 2.03 V, BD 2.03 V | 6.461 us | 16606.5 ns |
| d60_rl150 ff_hot | xramp.xopgb | nfet_01v8 | GS 2.21 V, GD 2.21 V | 6.461 us | 17428.7 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdnin | nfet_01v8 | GS 2.21 V, GD 2.21 V, DS 2.04 V, BD 2.04 V | 83.449 us | 27373.9 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdnn | nfet_01v8 | GS 2.10 V, GD 2.13 V, DS 2.19 V, BD 2.21 V | 83.449 us | 22594.1 ns |
| d60_rl150 ff_hot | xramp.xopgc | pfet_01v8 | GS 2.21 V, GD 2.20 V, DS 2.02 V, BD 2.02 V | 6.461 us | 14728.8 ns |
| d60_rl150 ff_hot | xramp.xonp | pfet_01v8 | GS 2.04 V, GD 2.18 V, DS 2.14 V, BD 2.20 V | 6.461 us | 21912.0 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xn2 | nfet_01v8 | GS 2.16 V, GD 2.17 V, DS 2.19 V, BD 2.19 V | 6.461 us | 30363.7 ns |
| d60_rl150 ff_hot | xramp.xonn | nfet_01v8 | GS 2.18 V, GD 2.18 V, DS 2.01 V, BD 2.02 V | 6.461 us | 21912.0 ns |
| d60_rl150 ff_hot | xramp.xe1b | pfet_01v8 | BD 2.18 V | 83.449 us | 31120.5 ns |
| d60_rl150 ff_hot | xramp.xe1ip | pfet_01v8 | GS 2.18 V, GD 2.18 V | 83.449 us | 31120.5 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xmh | pfet_01v8 | GS 2.11 V, GD 2.17 V, DS 2.13 V, BD 2.18 V | 6.461 us | 2493.7 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xn1 | nfet_01v8 | GS 2.07 V, GD 2.14 V, DS 2.16 V, BD 2.16 V | 83.449 us | 19856.0 ns |
| d60_rl150 ff_hot | xramp.xrqb | nfet_01v8 | GS 2.15 V, GD 2.15 V, DS 2.08 V, BD 2.08 V | 14.368 us | 29450.2 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdnp | pfet_01v8 | GS 2.14 V, GD 2.13 V, DS 2.02 V, BD 2.02 V | 49.443 us | 22715.3 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xsnp | pfet_01v8 | GS 2.08 V, GD 2.06 V, DS 2.14 V, BD 2.14 V | 49.443 us | 64823.7 ns |
| d60_rl150 ff_hot | xramp.xstd | pfet_01v8 | GS 1.98 V, GD 2.13 V, DS 2.13 V, BD 2.13 V | 43.763 us | 1013.6 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xn1 | nfet_01v8 | GS 2.11 V, GD 2.12 V, DS 2.13 V, BD 2.13 V | 12.371 us | 19222.8 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpf | pfet_01v8 | GS 2.07 V, GD 2.12 V, DS 2.04 V, BD 2.04 V | 28.737 us | 25458.3 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xsnn | nfet_01v8 | GS 2.01 V, GD 2.06 V, DS 2.10 V, BD 2.10 V | 29.744 us | 64823.7 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xzp | pfet_01v8 | DS 2.10 V, BD 2.10 V | 6.805 us | 230.0 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xqfn | nfet_01v8 | GS 2.05 V, GD 2.09 V, DS 1.99 V, BD 1.99 V | 3.901 us | 3612.1 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xsna | nfet_01v8 | GS 2.08 V, GD 2.09 V, DS 2.07 V, BD 2.07 V | 66.672 us | 27181.6 ns |
| d60_rl150 ff_hot | xramp.xste | nfet_01v8 | GS 2.08 V, GD 2.09 V | 83.758 us | 22646.6 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmn3p | pfet_01v8 | GS 2.08 V, GD 2.08 V, DS 2.08 V, BD 2.08 V | 75.441 us | 28617.4 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpc | pfet_01v8 | GS 2.08 V, GD 2.08 V, DS 2.04 V, BD 2.04 V | 6.806 us | 25435.8 ns |
| d60_rl150 ff_hot | xramp.xrsb | nfet_01v8 | GS 1.99 V, GD 2.08 V, DS 2.08 V, BD 2.08 V | 6.806 us | 29043.0 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xbna | nfet_01v8 | GS 2.08 V, GD 2.08 V, DS 2.06 V, BD 2.06 V | 6.806 us | 1296.7 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xtn | nfet_01v8 | GS 2.08 V, GD 2.08 V | 6.806 us | 655.7 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgnd | pfet_01v8 | GS 2.04 V, GD 2.08 V, DS 2.08 V, BD 2.08 V | 6.806 us | 26424.1 ns |
| d60_rl150 ff_hot | xramp.xrqa | nfet_01v8 | GD 2.08 V, DS 2.08 V, BD 2.08 V | 6.806 us | 29450.2 ns |
| d60_rl150 ff_hot | xramp.xblp | pfet_01v8 | GS 2.08 V, GD 2.02 V, DS 2.02 V, BD 2.02 V | 6.806 us | 495.8 ns |
| d60_rl150 ff_hot | xcore.xcomp.xp1 | pfet_01v8 | GD 2.03 V, DS 2.08 V, BD 2.08 V | 6.806 us | 38540.6 ns |
| d60_rl150 ff_hot | xramp.xlbb | nfet_01v8 | GS 2.08 V, GD 2.08 V | 6.806 us | 488.1 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xbnb | nfet_01v8 | GD 2.05 V, DS 2.05 V, BD 2.06 V | 90.655 us | 873.6 ns |
| d60_rl150 ff_hot | xcore.xcomp.xm1 | pfet_01v8 | BD 2.04 V | 6.806 us | 11417.4 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xs1 | nfet_01v8 | GS 2.04 V, BS 2.03 V | 49.444 us | 6201.4 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xm1 | nfet_01v8 | BD 2.03 V | 83.449 us | 6201.4 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xs1 | nfet_01v8 | GS 2.03 V, BS 2.03 V | 12.372 us | 7902.8 ns |
| d60_rl150 ff_hot | xcore.xcomp.xm6 | nfet_01v8 | GD 2.01 V, DS 2.03 V, BD 2.03 V | 6.806 us | 42442.2 ns |
| d60_rl150 ff_hot | xcore.xcomp.xn1 | nfet_01v8 | GS 2.03 V, GD 2.03 V | 6.806 us | 42442.2 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xm1 | nfet_01v8 | BD 2.03 V | 12.371 us | 7902.8 ns |
| d60_rl150 ff_hot | xramp.xbln | nfet_01v8 | GS 2.02 V, GD 2.02 V, DS 2.02 V, BD 2.02 V | 6.806 us | 3544.0 ns |
| d60_rl150 ff_hot | xramp.xblan | nfet_01v8 | GS 2.02 V, GD 2.02 V, DS 2.02 V, BD 2.02 V | 6.806 us | 15730.1 ns |
| d60_rl150 ff_hot | xdrive.xreverse.xbnd | nfet_01v8 | GS 2.01 V, GD 2.01 V | 3.903 us | 670.6 ns |

vout reaches 5.23 V in d60_rl150 ff_hot, above its 5.0 V rating.

## Every device

The worst voltage of each device over every run. The last column names the run and the terminal pair that come nearest to the device's rating, as a share of it.

| Device | Kind | \|VGS\| | \|VGD\| | \|VDS\| | \|VBS\| | \|VBD\| | Nearest its rating |
|---|---|---|---|---|---|---|---|
| xbias.xmn1 | nfet_01v8 | 0.92 | 0.00 | 0.92 |  | 0.92 | 46%, GS in d40_rl50 ss_cold |
| xbias.xmn2 | nfet_01v8 | 0.92 | 0.70 | 0.94 |  | 0.94 | 47%, DS in d60_rl150 ff_hot |
| xbridge.xmbs | nfet_01v8 | 0.92 | 0.54 | 1.18 |  | 1.18 | 60%, DS in d60_rl150 ff_hot |
| xbridge.xmfo | nfet_01v8 | 0.81 | 1.21 | 1.76 | 0.76 | 2.25 | 114%, BD in d60_rl150 ff_hot |
| xbridge.xmfs | nfet_01v8 | 0.70 | 0.00 | 0.70 | 0.75 | 1.45 | 73%, BD in d60_rl150 ss_cold |
| xbridge.xmsn | nfet_01v8 | 0.92 | 1.06 | 1.33 |  | 1.33 | 67%, DS in d60_rl150 ff_hot |
| xbridge.xmsp | nfet_01v8 | 0.92 | 1.04 | 1.32 |  | 1.32 | 67%, DS in d60_rl150 ff_hot |
| xbridge.xmzsn | nfet_01v8 | 0.92 | 0.92 | 1.18 |  | 1.18 | 60%, DS in d60_rl150 ff_hot |
| xbridge.xmzsp | nfet_01v8 | 0.92 | 0.93 | 1.18 |  | 1.18 | 60%, DS in d60_rl150 ff_hot |
| xcore.x42 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d40_rl50 tt |
| xcore.x68 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d40_rl50 tt |
| xcore.x69 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d40_rl50 tt |
| xcore.x77 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d40_rl50 tt |
| xcore.xcomp.xm3 | nfet_01v8 | 0.94 | 0.00 | 0.94 |  | 0.94 | 47%, GS in d60_rl150 tt |
| xcore.xcomp.xm4 | nfet_01v8 | 0.94 | 0.87 | 0.87 |  | 0.87 | 47%, GS in d60_rl150 tt |
| xcore.xcomp.xm6 | nfet_01v8 | 0.87 | 2.01 | 2.03 |  | 2.03 | 102%, DS in d60_rl150 ff_hot |
| xcore.xcomp.xmb | nfet_01v8 | 0.92 | 0.64 | 1.00 |  | 1.00 | 50%, DS in d60_rl150 ff_hot |
| xcore.xcomp.xn1 | nfet_01v8 | 2.03 | 2.03 | 1.93 |  | 1.93 | 102%, GS in d60_rl150 ff_hot |
| xcore.xsync_n.xm1 | nfet_01v8 | 0.77 | 0.00 | 0.77 | 1.44 | 2.03 | 102%, BD in d60_rl150 ff_hot |
| xcore.xsync_n.xm2 | nfet_01v8 | 1.57 | 1.57 | 1.35 |  | 1.35 | 80%, GS in d60_rl150 ff_hot |
| xcore.xsync_n.xmb | nfet_01v8 | 0.92 | 0.68 | 0.97 |  | 0.97 | 49%, DS in d60_rl150 ff_hot |
| xcore.xsync_n.xn1 | nfet_01v8 | 2.11 | 2.12 | 2.13 |  | 2.13 | 108%, DS in d60_rl150 ff_hot |
| xcore.xsync_n.xn2 | nfet_01v8 | 2.13 | 2.20 | 2.22 |  | 2.22 | 112%, DS in d60_rl150 ff_hot |
| xcore.xsync_n.xn3 | nfet_01v8 | 2.22 | 2.22 | 2.19 |  | 2.19 | 112%, GS in d60_rl150 ff_hot |
| xcore.xsync_n.xs1 | nfet_01v8 | 2.03 | 1.86 | 0.53 | 2.03 | 1.57 | 102%, GS in d60_rl150 ff_hot |
| xcore.xsync_p.xm1 | nfet_01v8 | 0.75 | 0.00 | 0.75 | 1.45 | 2.03 | 103%, BD in d60_rl150 ff_hot |
| xcore.xsync_p.xm2 | nfet_01v8 | 1.58 | 1.57 | 1.32 |  | 1.32 | 80%, GS in d60_rl150 ff_hot |
| xcore.xsync_p.xmb | nfet_01v8 | 0.92 | 0.68 | 0.98 |  | 0.98 | 49%, DS in d60_rl150 ff_hot |
| xcore.xsync_p.xn1 | nfet_01v8 | 2.07 | 2.14 | 2.16 |  | 2.16 | 109%, DS in d60_rl150 ff_hot |
| xcore.xsync_p.xn2 | nfet_01v8 | 2.16 | 2.17 | 2.19 |  | 2.19 | 110%, DS in d60_rl150 ff_hot |
| xcore.xsync_p.xn3 | nfet_01v8 | 2.19 | 2.22 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xcore.xsync_p.xs1 | nfet_01v8 | 2.04 | 1.79 | 0.53 | 2.03 | 1.58 | 103%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xbfn | nfet_01v8 | 2.08 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xbsn | nfet_01v8 | 2.25 | 2.25 | 2.08 |  | 2.08 | 114%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdnin | nfet_01v8 | 2.21 | 2.21 | 2.04 |  | 2.04 | 111%, GD in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdnn | nfet_01v8 | 2.10 | 2.13 | 2.19 | 1.19 | 2.21 | 111%, BD in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdns | nfet_01v8 | 0.92 | 0.92 | 1.19 |  | 1.19 | 60%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdpin | nfet_01v8 | 2.04 | 2.24 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdpn | nfet_01v8 | 2.22 | 2.22 | 2.04 | 1.12 | 2.04 | 112%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdps | nfet_01v8 | 0.92 | 0.92 | 1.12 |  | 1.12 | 57%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgna | nfet_01v8 | 2.08 | 2.25 | 2.25 | 1.58 | 2.25 | 114%, BD in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgnb | nfet_01v8 | 2.25 | 2.25 | 1.58 |  | 1.58 | 114%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpa | nfet_01v8 | 2.04 | 2.08 | 2.29 | 1.94 | 2.25 | 116%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpb | nfet_01v8 | 2.13 | 2.13 | 1.68 | 2.27 | 1.94 | 114%, BS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpe | nfet_01v8 | 2.24 | 2.24 | 2.27 |  | 2.27 | 114%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpin | nfet_01v8 | 2.25 | 2.24 | 2.04 |  | 2.04 | 113%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xmn1n | nfet_01v8 | 2.25 | 2.25 | 2.08 |  | 2.08 | 114%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xmn2n | nfet_01v8 | 2.08 | 2.24 | 2.24 |  | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xdrive.xdriver.xmn3n | nfet_01v8 | 2.24 | 2.08 | 2.01 |  | 2.01 | 113%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xsnn | nfet_01v8 | 2.01 | 2.06 | 2.10 |  | 2.10 | 106%, DS in d60_rl150 ff_hot |
| xdrive.xreverse.xana | nfet_01v8 | 2.07 | 2.24 | 2.24 |  | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xdrive.xreverse.xanb | nfet_01v8 | 2.06 | 2.24 | 2.24 |  | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xdrive.xreverse.xbna | nfet_01v8 | 2.08 | 2.08 | 2.06 |  | 2.06 | 105%, GD in d60_rl150 ff_hot |
| xdrive.xreverse.xbnb | nfet_01v8 | 1.85 | 2.05 | 2.05 | 1.49 | 2.06 | 104%, BD in d60_rl150 ff_hot |
| xdrive.xreverse.xbnc | nfet_01v8 | 2.24 | 2.24 | 2.06 |  | 2.06 | 113%, GS in d60_rl150 ff_hot |
| xdrive.xreverse.xbnd | nfet_01v8 | 2.01 | 2.01 | 1.49 |  | 1.49 | 102%, GS in d60_rl150 ff_hot |
| xdrive.xreverse.xqdn | nfet_01v8 | 2.47 | 2.73 | 2.25 |  | 2.25 | 138%, GD in d60_rl150 ff_hot |
| xdrive.xreverse.xqfn | nfet_01v8 | 2.05 | 2.09 | 1.99 |  | 1.99 | 106%, GD in d60_rl150 ff_hot |
| xdrive.xreverse.xqrn | nfet_01v8 | 2.25 | 2.25 | 2.08 |  | 2.08 | 114%, GS in d60_rl150 ff_hot |
| xdrive.xreverse.xrs | nfet_01v8 | 0.92 | 0.95 | 1.30 |  | 1.30 | 66%, DS in d60_rl150 ff_hot |
| xdrive.xreverse.xsna | nfet_01v8 | 2.08 | 2.09 | 2.07 |  | 2.07 | 106%, GD in d60_rl150 ff_hot |
| xdrive.xreverse.xsnb | nfet_01v8 | 2.23 | 2.23 | 2.07 |  | 2.07 | 113%, GS in d60_rl150 ff_hot |
| xdrive.xreverse.xtin | nfet_01v8 | 1.81 | 2.22 | 2.23 |  | 2.23 | 112%, DS in d60_rl150 ff_hot |
| xdrive.xreverse.xtn | nfet_01v8 | 2.08 | 2.08 | 1.81 |  | 1.81 | 105%, GS in d60_rl150 ff_hot |
| xdrive.xreverse.xton | nfet_01v8 | 2.23 | 2.23 | 2.01 |  | 2.01 | 112%, GD in d60_rl150 ff_hot |
| xdrive.xselect.xsdd | nfet_01v8 | 0.92 | 0.61 | 1.30 |  | 1.30 | 65%, DS in d60_rl150 ff_hot |
| xdrive.xselect.xsod | nfet_01v8 | 0.92 | 0.92 | 1.31 |  | 1.31 | 66%, DS in d60_rl150 ff_hot |
| xramp.xbka | nfet_01v8 | 2.08 | 2.21 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xbkb | nfet_01v8 | 2.09 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xblan | nfet_01v8 | 2.02 | 2.02 | 2.02 |  | 2.02 | 102%, GS in d60_rl150 ff_hot |
| xramp.xblbn | nfet_01v8 | 2.02 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xblga | nfet_01v8 | 2.24 | 2.24 | 2.08 | 1.72 | 2.08 | 113%, GD in d60_rl150 ff_hot |
| xramp.xblgb | nfet_01v8 | 2.25 | 2.25 | 1.72 |  | 1.72 | 114%, GS in d60_rl150 ff_hot |
| xramp.xbln | nfet_01v8 | 2.02 | 2.02 | 2.02 | 1.43 | 2.02 | 102%, DS in d60_rl150 ff_hot |
| xramp.xbls | nfet_01v8 | 0.92 | 0.90 | 1.43 |  | 1.43 | 72%, DS in d60_rl150 ff_hot |
| xramp.xdb1n | nfet_01v8 | 2.24 | 2.24 | 2.08 |  | 2.08 | 113%, GD in d60_rl150 ff_hot |
| xramp.xdb2n | nfet_01v8 | 2.08 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xdis | nfet_01v8 | 2.25 | 2.22 | 0.57 |  | 0.57 | 114%, GS in d60_rl150 ff_hot |
| xramp.xe1c | nfet_01v8 | 0.89 | 0.00 | 0.89 |  | 0.89 | 45%, GS in d60_rl150 tt |
| xramp.xe1d | nfet_01v8 | 0.89 | 0.88 | 1.10 |  | 1.10 | 56%, DS in d60_rl150 ff_hot |
| xramp.xe1in | nfet_01v8 | 1.10 | 2.18 | 2.25 |  | 2.25 | 113%, DS in d60_rl150 ff_hot |
| xramp.xe1jn | nfet_01v8 | 2.25 | 2.25 | 2.15 |  | 2.15 | 113%, GS in d60_rl150 ff_hot |
| xramp.xenn | nfet_01v8 | 2.25 | 2.25 | 1.99 |  | 1.99 | 114%, GS in d60_rl150 ff_hot |
| xramp.xlba | nfet_01v8 | 2.08 | 2.24 | 2.40 | 1.66 | 2.24 | 121%, DS in d60_rl150 ff_hot |
| xramp.xlbb | nfet_01v8 | 2.08 | 2.08 | 1.66 |  | 1.66 | 105%, GS in d60_rl150 ff_hot |
| xramp.xlqa | nfet_01v8 | 2.25 | 2.25 | 2.21 | 1.66 | 2.08 | 114%, GS in d60_rl150 ff_hot |
| xramp.xlqb | nfet_01v8 | 2.24 | 2.24 | 1.66 |  | 1.66 | 113%, GS in d60_rl150 ff_hot |
| xramp.xob1n | nfet_01v8 | 2.08 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xob2n | nfet_01v8 | 2.25 | 2.25 | 2.08 |  | 2.08 | 114%, GS in d60_rl150 ff_hot |
| xramp.xonan | nfet_01v8 | 2.02 | 2.20 | 2.21 |  | 2.21 | 112%, DS in d60_rl150 ff_hot |
| xramp.xonbn | nfet_01v8 | 2.21 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xonga | nfet_01v8 | 2.02 | 2.24 | 2.25 | 1.61 | 2.25 | 114%, BD in d60_rl150 ff_hot |
| xramp.xongb | nfet_01v8 | 2.25 | 2.25 | 1.61 |  | 1.61 | 114%, GS in d60_rl150 ff_hot |
| xramp.xonn | nfet_01v8 | 2.18 | 2.18 | 2.01 | 1.15 | 2.02 | 110%, GS in d60_rl150 ff_hot |
| xramp.xons | nfet_01v8 | 0.92 | 0.92 | 1.15 |  | 1.15 | 58%, DS in d60_rl150 ff_hot |
| xramp.xopan | nfet_01v8 | 2.01 | 2.24 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xopbn | nfet_01v8 | 2.25 | 2.25 | 2.21 |  | 2.21 | 114%, GS in d60_rl150 ff_hot |
| xramp.xopga | nfet_01v8 | 2.02 | 2.20 | 2.21 | 1.63 | 2.25 | 114%, BD in d60_rl150 ff_hot |
| xramp.xopgb | nfet_01v8 | 2.21 | 2.21 | 1.63 |  | 1.63 | 112%, GS in d60_rl150 ff_hot |
| xramp.xopn | nfet_01v8 | 2.22 | 2.22 | 2.01 | 1.15 | 2.01 | 112%, GS in d60_rl150 ff_hot |
| xramp.xops | nfet_01v8 | 0.92 | 0.92 | 1.15 |  | 1.15 | 58%, DS in d60_rl150 ff_hot |
| xramp.xrqa | nfet_01v8 | 1.93 | 2.08 | 2.08 |  | 2.08 | 105%, DS in d60_rl150 ff_hot |
| xramp.xrqb | nfet_01v8 | 2.15 | 2.15 | 2.08 |  | 2.08 | 108%, GS in d60_rl150 ff_hot |
| xramp.xrsa | nfet_01v8 | 2.25 | 2.25 | 2.08 |  | 2.08 | 114%, GS in d60_rl150 ff_hot |
| xramp.xrsb | nfet_01v8 | 1.99 | 2.08 | 2.08 |  | 2.08 | 105%, GD in d60_rl150 ff_hot |
| xramp.xsha | nfet_01v8 | 2.25 | 2.25 | 2.04 | 1.63 | 2.09 | 114%, GS in d60_rl150 ff_hot |
| xramp.xshb | nfet_01v8 | 2.25 | 2.25 | 1.63 |  | 1.63 | 114%, GS in d60_rl150 ff_hot |
| xramp.xsta | nfet_01v8 | 2.08 | 2.25 | 2.27 | 1.51 | 2.25 | 115%, DS in d60_rl150 ff_hot |
| xramp.xstb | nfet_01v8 | 2.27 | 2.27 | 1.51 | 0.15 | 1.51 | 115%, GD in d60_rl150 ff_hot |
| xramp.xste | nfet_01v8 | 2.08 | 2.09 | 0.15 |  | 0.15 | 105%, GD in d60_rl150 ff_hot |
| xbias.xmp1 | pfet_01v8 | 1.42 | 0.00 | 1.42 |  | 1.42 | 72%, GS in d40_rl50 ss_cold |
| xbridge.xmbd | pfet_01v8 | 1.22 | 0.00 | 1.22 |  | 1.22 | 62%, GS in d40_rl50 ss_cold |
| xbridge.xmbm | pfet_01v8 | 1.22 | 1.10 | 1.21 |  | 1.21 | 62%, GS in d40_rl50 ss_cold |
| xcore.xcomp.xm1 | pfet_01v8 | 0.97 | 0.62 | 1.25 | 1.31 | 2.04 | 103%, BD in d60_rl150 ff_hot |
| xcore.xcomp.xm2 | pfet_01v8 | 1.07 | 0.90 | 0.60 | 1.31 | 1.35 | 68%, BD in d60_rl150 ff_hot |
| xcore.xcomp.xm7 | pfet_01v8 | 1.36 | 1.34 | 1.32 |  | 1.32 | 69%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xmr | pfet_01v8 | 1.36 | 0.00 | 1.36 |  | 1.36 | 69%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xmt | pfet_01v8 | 1.36 | 1.11 | 1.31 |  | 1.31 | 69%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xp1 | pfet_01v8 | 1.32 | 2.03 | 2.08 |  | 2.08 | 105%, DS in d60_rl150 ff_hot |
| xcore.xsync_n.xmh | pfet_01v8 | 2.11 | 2.17 | 2.13 | 1.22 | 2.18 | 110%, BD in d60_rl150 ff_hot |
| xcore.xsync_n.xp1 | pfet_01v8 | 2.18 | 2.12 | 2.21 |  | 2.21 | 112%, DS in d60_rl150 ff_hot |
| xcore.xsync_n.xp2 | pfet_01v8 | 2.21 | 2.20 | 2.20 |  | 2.20 | 112%, GS in d60_rl150 ff_hot |
| xcore.xsync_n.xp3 | pfet_01v8 | 2.20 | 2.22 | 2.25 |  | 2.25 | 113%, DS in d60_rl150 ff_hot |
| xcore.xsync_p.xmh | pfet_01v8 | 2.07 | 2.21 | 2.16 | 1.28 | 2.22 | 112%, BD in d60_rl150 ff_hot |
| xcore.xsync_p.xp1 | pfet_01v8 | 2.22 | 2.14 | 2.18 |  | 2.18 | 112%, GS in d60_rl150 ff_hot |
| xcore.xsync_p.xp2 | pfet_01v8 | 2.18 | 2.17 | 2.24 |  | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xcore.xsync_p.xp3 | pfet_01v8 | 2.24 | 2.22 | 2.21 |  | 2.21 | 113%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xbfp | pfet_01v8 | 2.25 | 2.25 | 2.08 |  | 2.08 | 114%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xbsp | pfet_01v8 | 2.08 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdnip | pfet_01v8 | 2.02 | 2.21 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdnp | pfet_01v8 | 2.14 | 2.13 | 2.02 |  | 2.02 | 108%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdpip | pfet_01v8 | 2.24 | 2.24 | 2.04 |  | 2.04 | 113%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdpp | pfet_01v8 | 2.10 | 2.22 | 2.24 |  | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgnc | pfet_01v8 | 2.25 | 2.25 | 2.08 |  | 2.08 | 114%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgnd | pfet_01v8 | 2.04 | 2.08 | 2.08 |  | 2.08 | 105%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpc | pfet_01v8 | 2.08 | 2.08 | 2.04 |  | 2.04 | 105%, GD in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpd | pfet_01v8 | 2.25 | 2.24 | 2.04 |  | 2.04 | 114%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpf | pfet_01v8 | 2.07 | 2.12 | 2.04 |  | 2.04 | 107%, GD in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpip | pfet_01v8 | 2.04 | 2.24 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xdrive.xdriver.xmn1p | pfet_01v8 | 2.08 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xdrive.xdriver.xmn2p | pfet_01v8 | 2.25 | 2.24 | 2.08 |  | 2.08 | 114%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xmn3p | pfet_01v8 | 2.08 | 2.08 | 2.08 |  | 2.08 | 105%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xsnp | pfet_01v8 | 2.08 | 2.06 | 2.14 |  | 2.14 | 108%, DS in d60_rl150 ff_hot |
| xdrive.xreverse.xapa | pfet_01v8 | 2.25 | 2.25 | 1.58 |  | 1.58 | 114%, GS in d60_rl150 ff_hot |
| xdrive.xreverse.xapb | pfet_01v8 | 2.25 | 2.24 | 2.19 | 1.58 | 2.07 | 113%, GS in d60_rl150 ff_hot |
| xdrive.xreverse.xbpa | pfet_01v8 | 2.25 | 2.25 | 1.45 |  | 1.45 | 114%, GS in d60_rl150 ff_hot |
| xdrive.xreverse.xbpb | pfet_01v8 | 2.24 | 2.24 | 0.80 | 1.45 | 1.48 | 113%, GS in d60_rl150 ff_hot |
| xdrive.xreverse.xbpc | pfet_01v8 | 2.07 | 2.24 | 2.25 | 1.48 | 2.25 | 114%, BD in d60_rl150 ff_hot |
| xdrive.xreverse.xbpd | pfet_01v8 | 2.25 | 2.25 | 0.80 | 1.45 | 1.48 | 113%, GS in d60_rl150 ff_hot |
| xdrive.xreverse.xdp | pfet_01v8 | 2.10 | 2.24 | 2.74 |  | 2.74 | 138%, DS in d60_rl150 ff_hot |
| xdrive.xreverse.xfp | pfet_01v8 | 1.34 | 1.34 | 1.85 |  | 1.85 | 93%, DS in d60_rl150 ff_hot |
| xdrive.xreverse.xqdp | pfet_01v8 | 2.74 | 2.73 | 2.08 |  | 2.08 | 138%, GS in d60_rl150 ff_hot |
| xdrive.xreverse.xqfp | pfet_01v8 | 1.85 | 2.09 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xdrive.xreverse.xqrp | pfet_01v8 | 2.08 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xdrive.xreverse.xrp | pfet_01v8 | 1.34 | 0.00 | 1.34 |  | 1.34 | 68%, GS in d40_rl50 ss_cold |
| xdrive.xreverse.xspa | pfet_01v8 | 2.25 | 2.25 | 1.62 |  | 1.62 | 114%, GS in d60_rl150 ff_hot |
| xdrive.xreverse.xspb | pfet_01v8 | 2.10 | 2.23 | 2.26 | 1.62 | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xdrive.xreverse.xtip | pfet_01v8 | 2.25 | 2.22 | 2.02 |  | 2.02 | 114%, GS in d60_rl150 ff_hot |
| xdrive.xreverse.xtop | pfet_01v8 | 2.02 | 2.23 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xdrive.xreverse.xtp | pfet_01v8 | 1.34 | 1.10 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xdrive.xreverse.xzp | pfet_01v8 | 1.34 | 1.34 | 2.10 |  | 2.10 | 106%, DS in d60_rl150 ff_hot |
| xramp.xbkc | pfet_01v8 | 2.22 | 2.21 | 2.18 | 0.28 | 2.08 | 112%, GS in d60_rl150 ff_hot |
| xramp.xbkd | pfet_01v8 | 2.25 | 2.25 | 0.28 |  | 0.28 | 114%, GS in d60_rl150 ff_hot |
| xramp.xblap | pfet_01v8 | 2.02 | 2.02 | 2.25 |  | 2.25 | 113%, DS in d60_rl150 ff_hot |
| xramp.xblbp | pfet_01v8 | 2.25 | 2.25 | 2.02 |  | 2.02 | 113%, GS in d60_rl150 ff_hot |
| xramp.xblgc | pfet_01v8 | 2.08 | 2.24 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xblgd | pfet_01v8 | 2.02 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xblp | pfet_01v8 | 2.08 | 2.02 | 2.02 |  | 2.02 | 105%, GS in d60_rl150 ff_hot |
| xramp.xdb1p | pfet_01v8 | 2.08 | 2.24 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xdb2p | pfet_01v8 | 2.25 | 2.25 | 2.08 |  | 2.08 | 114%, GS in d60_rl150 ff_hot |
| xramp.xe1a | pfet_01v8 | 1.30 | 0.85 | 0.93 | 0.96 | 1.42 | 71%, BD in d60_rl150 ff_hot |
| xramp.xe1b | pfet_01v8 | 1.06 | 0.65 | 1.57 | 0.96 | 2.18 | 110%, BD in d60_rl150 ff_hot |
| xramp.xe1ip | pfet_01v8 | 2.18 | 2.18 | 1.97 |  | 1.97 | 110%, GS in d60_rl150 ff_hot |
| xramp.xe1jp | pfet_01v8 | 1.97 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xe1t | pfet_01v8 | 1.42 | 1.34 | 0.96 |  | 0.96 | 72%, GS in d40_rl50 ss_cold |
| xramp.xenp | pfet_01v8 | 1.98 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xlbc | pfet_01v8 | 2.25 | 2.24 | 2.08 |  | 2.08 | 114%, GS in d60_rl150 ff_hot |
| xramp.xlbd | pfet_01v8 | 2.25 | 2.24 | 2.08 |  | 2.08 | 114%, GS in d60_rl150 ff_hot |
| xramp.xlqc | pfet_01v8 | 2.13 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xlqd | pfet_01v8 | 2.08 | 2.24 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xob1p | pfet_01v8 | 2.25 | 2.25 | 2.08 |  | 2.08 | 114%, GS in d60_rl150 ff_hot |
| xramp.xob2p | pfet_01v8 | 2.08 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xonap | pfet_01v8 | 2.20 | 2.20 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xonbp | pfet_01v8 | 2.25 | 2.25 | 2.21 |  | 2.21 | 114%, GS in d60_rl150 ff_hot |
| xramp.xongc | pfet_01v8 | 2.25 | 2.24 | 2.03 |  | 2.03 | 113%, GS in d60_rl150 ff_hot |
| xramp.xongd | pfet_01v8 | 2.21 | 2.21 | 2.03 |  | 2.03 | 112%, GS in d60_rl150 ff_hot |
| xramp.xonl | pfet_01v8 | 1.42 | 1.43 | 1.37 |  | 1.37 | 72%, GD in d60_rl150 tt |
| xramp.xonp | pfet_01v8 | 2.04 | 2.18 | 2.14 | 1.37 | 2.20 | 111%, BD in d60_rl150 ff_hot |
| xramp.xopap | pfet_01v8 | 2.24 | 2.24 | 2.21 |  | 2.21 | 113%, GS in d60_rl150 ff_hot |
| xramp.xopbp | pfet_01v8 | 2.21 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xopgc | pfet_01v8 | 2.21 | 2.20 | 2.02 |  | 2.02 | 111%, GS in d60_rl150 ff_hot |
| xramp.xopgd | pfet_01v8 | 2.25 | 2.25 | 2.02 |  | 2.02 | 114%, GS in d60_rl150 ff_hot |
| xramp.xopl | pfet_01v8 | 1.42 | 1.40 | 1.37 |  | 1.37 | 72%, GS in d40_rl50 ss_cold |
| xramp.xopp | pfet_01v8 | 2.03 | 2.22 | 2.18 | 1.37 | 2.24 | 113%, BD in d60_rl150 ff_hot |
| xramp.xrqc | pfet_01v8 | 2.08 | 2.08 | 2.20 | 0.66 | 2.22 | 112%, BD in d60_rl150 ff_hot |
| xramp.xrqd | pfet_01v8 | 2.25 | 2.23 | 0.66 |  | 0.66 | 114%, GS in d60_rl150 ff_hot |
| xramp.xrsc | pfet_01v8 | 2.08 | 2.25 | 2.25 | 1.67 | 2.25 | 114%, BD in d60_rl150 ff_hot |
| xramp.xrsd | pfet_01v8 | 2.25 | 2.25 | 1.67 |  | 1.67 | 114%, GS in d60_rl150 ff_hot |
| xramp.xshc | pfet_01v8 | 2.02 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xshd | pfet_01v8 | 2.03 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xsrc1 | pfet_01v8 | 1.42 | 1.38 | 0.06 |  | 0.06 | 72%, GS in d40_rl50 ss_cold |
| xramp.xsrc2 | pfet_01v8 | 1.38 | 1.35 | 0.04 | 0.06 | 0.10 | 70%, GS in d40_rl50 ss_cold |
| xramp.xsrc3 | pfet_01v8 | 1.35 | 1.32 | 0.04 | 0.10 | 0.13 | 68%, GS in d40_rl50 ss_cold |
| xramp.xsrc4 | pfet_01v8 | 1.32 | 1.29 | 0.04 | 0.13 | 0.17 | 67%, GS in d40_rl50 ss_cold |
| xramp.xsrc5 | pfet_01v8 | 1.29 | 1.24 | 0.06 | 0.17 | 0.23 | 65%, GS in d40_rl50 ss_cold |
| xramp.xsrc6 | pfet_01v8 | 1.24 | 0.91 | 2.00 | 0.23 | 2.23 | 112%, BD in d60_rl150 ff_hot |
| xramp.xstc | pfet_01v8 | 2.25 | 2.25 | 2.13 |  | 2.13 | 114%, GS in d60_rl150 ff_hot |
| xramp.xstd | pfet_01v8 | 1.98 | 2.13 | 2.13 |  | 2.13 | 108%, DS in d60_rl150 ff_hot |
| xramp.xstf | pfet_01v8 | 2.25 | 2.25 | 2.13 |  | 2.13 | 114%, GS in d60_rl150 ff_hot |
| xbridge.xdnn | nfet_g5v0d10v5 | 1.76 | 1.70 | 2.56 | 0.76 | 3.11 | 32%, GS in d60_rl150 ff_hot |
| xbridge.xdnp | nfet_g5v0d10v5 | 1.76 | 1.77 | 2.37 | 0.76 | 2.91 | 32%, GD in d60_rl150 ff_hot |
| xbridge.xmcn | nfet_g5v0d10v5 | 2.13 | 2.13 | 1.34 | 1.33 | 2.52 | 39%, GD in d60_rl150 ff_hot |
| xbridge.xmcp | nfet_g5v0d10v5 | 2.17 | 2.17 | 1.08 | 1.32 | 2.25 | 39%, GD in d60_rl150 ff_hot |
| xbridge.xmf | nfet_g5v0d10v5 | 0.80 | 2.79 | 3.36 |  | 3.36 | 51%, GD in d60_rl150 ff_hot |
| xbridge.xmnn | nfet_g5v0d10v5 | 3.11 | 3.14 | 3.12 |  | 3.12 | 57%, GD in d60_rl150 ff_hot |
| xbridge.xmnp | nfet_g5v0d10v5 | 2.91 | 2.93 | 3.39 |  | 3.39 | 53%, GD in d60_rl150 ff_hot |
| xbridge.xmqn | nfet_g5v0d10v5 | 1.75 | 2.80 | 2.80 |  | 2.80 | 51%, GD in d60_rl150 ff_hot |
| xbridge.xmqp | nfet_g5v0d10v5 | 1.69 | 2.52 | 2.53 |  | 2.53 | 46%, GD in d60_rl150 ff_hot |
| xbridge.xmro | nfet_g5v0d10v5 | 0.76 | 0.00 | 0.76 |  | 0.76 | 14%, GS in d40_rl50 ss_cold |
| xbridge.xmrs | nfet_g5v0d10v5 | 0.75 | 0.00 | 0.75 |  | 0.75 | 14%, GS in d60_rl150 ss_cold |
| xbridge.xmyn | nfet_g5v0d10v5 | 3.33 | 3.32 | 1.75 |  | 1.75 | 60%, GS in d60_rl150 ff_hot |
| xbridge.xmyp | nfet_g5v0d10v5 | 3.06 | 3.06 | 1.69 |  | 1.69 | 56%, GS in d60_rl150 ff_hot |
| xbridge.xmzcn | nfet_g5v0d10v5 | 2.19 | 2.19 | 2.29 | 1.18 | 3.33 | 40%, GS in d60_rl150 ff_hot |
| xbridge.xmzcp | nfet_g5v0d10v5 | 2.22 | 2.22 | 2.03 | 1.18 | 3.06 | 40%, GS in d60_rl150 ff_hot |
| xbridge.xsnn | nfet_g5v0d10v5 | 2.37 | 2.56 | 2.56 | 0.76 | 3.11 | 47%, GD in d60_rl150 ff_hot |
| xbridge.xsnp | nfet_g5v0d10v5 | 2.56 | 2.56 | 2.37 | 0.76 | 2.91 | 47%, GS in d60_rl150 ff_hot |
| xcore.xsync_n.xmc | nfet_g5v0d10v5 | 2.20 | 2.18 | 1.08 | 1.35 | 2.11 | 40%, GS in d60_rl150 ff_hot |
| xcore.xsync_n.xms | nfet_g5v0d10v5 | 2.31 | 2.32 | 1.70 | 1.44 | 3.12 | 42%, GD in d60_rl150 ff_hot |
| xcore.xsync_p.xmc | nfet_g5v0d10v5 | 2.25 | 2.22 | 1.05 | 1.32 | 2.07 | 41%, GS in d60_rl150 ff_hot |
| xcore.xsync_p.xms | nfet_g5v0d10v5 | 2.25 | 2.26 | 1.97 | 1.45 | 3.39 | 41%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xdsm | nfet_g5v0d10v5 | 2.03 | 2.23 | 2.23 |  | 2.23 | 41%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xdsn | nfet_g5v0d10v5 | 5.10 | 5.10 | 2.23 |  | 2.23 | 93%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xgln | nfet_g5v0d10v5 | 5.61 | 5.59 | 2.03 |  | 2.03 | 102%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xmp1n | nfet_g5v0d10v5 | 5.18 | 5.29 | 5.03 |  | 5.03 | 96%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp2n | nfet_g5v0d10v5 | 5.03 | 5.19 | 5.19 |  | 5.19 | 94%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp3n | nfet_g5v0d10v5 | 5.19 | 5.19 | 5.02 |  | 5.02 | 94%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp4n | nfet_g5v0d10v5 | 5.02 | 5.61 | 5.61 |  | 5.61 | 102%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpdc | nfet_g5v0d10v5 | 2.98 | 5.02 | 2.24 | 4.27 | 5.41 | 91%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpdd | nfet_g5v0d10v5 | 2.00 | 4.25 | 4.27 |  | 4.27 | 77%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpoc | nfet_g5v0d10v5 | 5.21 | 5.24 | 5.02 | 1.73 | 5.02 | 95%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpod | nfet_g5v0d10v5 | 5.18 | 5.20 | 1.73 |  | 1.73 | 95%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xspk | nfet_g5v0d10v5 | 2.25 | 3.06 | 5.10 |  | 5.10 | 56%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xspn | nfet_g5v0d10v5 | 5.61 | 5.60 | 5.10 |  | 5.10 | 102%, GS in d60_rl150 ff_hot |
| xdrive.xreverse.xdn | nfet_g5v0d10v5 | 1.51 | 1.62 | 2.47 |  | 2.47 | 29%, GD in d40_rl50 tt |
| xdrive.xreverse.xfn | nfet_g5v0d10v5 | 3.39 | 3.24 | 2.05 |  | 2.05 | 62%, GS in d60_rl150 ff_hot |
| xdrive.xreverse.xrc | nfet_g5v0d10v5 | 1.98 | 3.06 | 4.01 | 1.30 | 5.28 | 56%, GD in d60_rl150 ff_hot |
| xdrive.xreverse.xrm | nfet_g5v0d10v5 | 1.51 | 1.37 | 1.38 |  | 1.38 | 27%, GS in d60_rl150 ff_hot |
| xdrive.xreverse.xrrd | nfet_g5v0d10v5 | 1.51 | 0.00 | 1.51 |  | 1.51 | 27%, GS in d60_rl150 ff_hot |
| xdrive.xreverse.xsd | nfet_g5v0d10v5 | 3.39 | 0.00 | 3.39 |  | 3.39 | 62%, GS in d60_rl150 ff_hot |
| xdrive.xreverse.xzn | nfet_g5v0d10v5 | 3.39 | 3.38 | 2.29 |  | 2.29 | 62%, GS in d60_rl150 ff_hot |
| xdrive.xselect.xian | nfet_g5v0d10v5 | 5.43 | 5.34 | 2.00 |  | 2.00 | 99%, GS in d60_rl150 ff_hot |
| xdrive.xselect.xibn | nfet_g5v0d10v5 | 2.00 | 5.21 | 5.18 |  | 5.18 | 95%, GD in d60_rl150 ff_hot |
| xdrive.xselect.xsoc | nfet_g5v0d10v5 | 2.01 | 3.22 | 4.15 | 1.31 | 5.43 | 59%, GD in d60_rl150 ff_hot |
| xdrive.xshifter.xmna | nfet_g5v0d10v5 | 2.25 | 5.06 | 5.24 |  | 5.24 | 92%, GD in d60_rl150 ff_hot |
| xdrive.xshifter.xmnb | nfet_g5v0d10v5 | 2.04 | 5.18 | 5.18 |  | 5.18 | 94%, GD in d60_rl150 ff_hot |
| xswitches.xmn | nfet_g5v0d10v5 | 2.01 | 6.41 | 6.78 |  | 6.78 | 117%, GD in d60_rl150 ff_hot |
| xbridge.xmdn | pfet_g5v0d10v5 | 1.14 | 1.52 | 2.13 |  | 2.13 | 28%, GD in d40_rl50 tt |
| xbridge.xmdp | pfet_g5v0d10v5 | 1.15 | 1.52 | 2.05 |  | 2.05 | 28%, GD in d40_rl50 ss_cold |
| xbridge.xmpn | pfet_g5v0d10v5 | 2.83 | 2.52 | 3.39 | 3.39 |  | 51%, GS in d60_rl150 ff_hot |
| xbridge.xmpp | pfet_g5v0d10v5 | 2.74 | 2.71 | 3.12 | 3.12 |  | 50%, GS in d60_rl150 ff_hot |
| xbridge.xmrn | pfet_g5v0d10v5 | 1.07 | 0.00 | 1.07 |  | 1.07 | 19%, GS in d40_rl50 ss_cold |
| xbridge.xmrp | pfet_g5v0d10v5 | 1.13 | 0.00 | 1.13 |  | 1.13 | 21%, GS in d40_rl50 ss_cold |
| xbridge.xmun | pfet_g5v0d10v5 | 3.39 | 1.75 | 3.38 |  | 3.38 | 62%, GS in d60_rl150 ff_hot |
| xbridge.xmup | pfet_g5v0d10v5 | 3.12 | 1.69 | 3.11 |  | 3.11 | 57%, GS in d60_rl150 ff_hot |
| xbridge.xspn | pfet_g5v0d10v5 | 2.35 | 2.15 | 0.89 | 2.92 | 2.52 | 43%, GS in d60_rl150 ff_hot |
| xbridge.xspp | pfet_g5v0d10v5 | 2.37 | 2.15 | 0.84 | 2.93 | 2.71 | 43%, GS in d60_rl150 ff_hot |
| xcore.xsync_n.xm3a | pfet_g5v0d10v5 | 1.41 | 1.36 | 2.18 |  | 2.18 | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xm3b | pfet_g5v0d10v5 | 1.41 | 1.39 | 1.22 |  | 1.22 | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xmi | pfet_g5v0d10v5 | 1.41 | 1.38 | 1.86 |  | 1.86 | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xmr | pfet_g5v0d10v5 | 1.41 | 0.00 | 1.41 |  | 1.41 | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xm3a | pfet_g5v0d10v5 | 1.41 | 1.38 | 2.22 |  | 2.22 | 26%, GS in d40_rl50 ss_cold |
| xcore.xsync_p.xm3b | pfet_g5v0d10v5 | 1.41 | 1.38 | 1.28 |  | 1.28 | 26%, GS in d40_rl50 ss_cold |
| xcore.xsync_p.xmi | pfet_g5v0d10v5 | 1.41 | 1.38 | 1.80 |  | 1.80 | 26%, GS in d40_rl50 ss_cold |
| xcore.xsync_p.xmr | pfet_g5v0d10v5 | 1.41 | 0.00 | 1.41 |  | 1.41 | 26%, GS in d40_rl50 ss_cold |
| xdrive.xdriver.xdsp | pfet_g5v0d10v5 | 3.34 | 5.10 | 2.30 | 1.27 | 2.10 | 93%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xdsq | pfet_g5v0d10v5 | 2.25 | 2.24 | 1.27 |  | 1.27 | 41%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xglp | pfet_g5v0d10v5 | 3.51 | 5.59 | 2.25 |  | 2.25 | 102%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp1p | pfet_g5v0d10v5 | 5.30 | 5.29 | 5.19 |  | 5.19 | 96%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xmp2p | pfet_g5v0d10v5 | 5.19 | 5.19 | 5.02 |  | 5.02 | 94%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp3p | pfet_g5v0d10v5 | 5.02 | 5.19 | 5.19 |  | 5.19 | 94%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp4d | pfet_g5v0d10v5 | 3.47 | 5.08 | 3.51 | 3.14 | 5.03 | 92%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp4e | pfet_g5v0d10v5 | 3.47 | 5.08 | 3.51 | 3.14 | 5.03 | 92%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp4p | pfet_g5v0d10v5 | 5.47 | 5.59 | 5.03 | 1.98 | 5.03 | 102%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp4q | pfet_g5v0d10v5 | 5.47 | 5.59 | 5.03 | 1.98 | 5.03 | 102%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpda | pfet_g5v0d10v5 | 5.02 | 5.02 | 2.03 |  | 2.03 | 91%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpdb | pfet_g5v0d10v5 | 5.20 | 5.38 | 2.03 |  | 2.03 | 98%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpoa | pfet_g5v0d10v5 | 5.02 | 5.24 | 5.25 |  | 5.25 | 95%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpob | pfet_g5v0d10v5 | 2.00 | 5.23 | 5.25 |  | 5.25 | 95%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xspp | pfet_g5v0d10v5 | 5.03 | 5.60 | 5.41 |  | 5.41 | 102%, GD in d60_rl150 ff_hot |
| xdrive.xreverse.xrd | pfet_g5v0d10v5 | 1.33 | 0.00 | 1.33 |  | 1.33 | 24%, GS in d40_rl50 ss_cold |
| xdrive.xreverse.xrr | pfet_g5v0d10v5 | 1.33 | 4.28 | 4.48 |  | 4.48 | 78%, GD in d60_rl150 ff_hot |
| xdrive.xreverse.xso | pfet_g5v0d10v5 | 4.61 | 4.19 | 5.66 |  | 5.66 | 84%, GS in d60_rl150 ff_hot |
| xdrive.xselect.xiap | pfet_g5v0d10v5 | 1.99 | 5.34 | 5.20 |  | 5.20 | 97%, GD in d60_rl150 ff_hot |
| xdrive.xselect.xibp | pfet_g5v0d10v5 | 5.20 | 5.21 | 2.00 |  | 2.00 | 95%, GD in d60_rl150 ff_hot |
| xdrive.xselect.xmcd | pfet_g5v0d10v5 | 1.30 | 0.00 | 1.30 |  | 1.30 | 24%, GS in d40_rl50 ss_cold |
| xdrive.xselect.xmch | pfet_g5v0d10v5 | 4.22 | 4.20 | 1.29 |  | 1.29 | 77%, GS in d60_rl150 ff_hot |
| xdrive.xselect.xmco | pfet_g5v0d10v5 | 4.22 | 4.20 | 1.89 |  | 1.89 | 77%, GS in d60_rl150 ff_hot |
| xdrive.xselect.xmcs | pfet_g5v0d10v5 | 5.34 | 5.34 | 1.85 | 1.29 | 1.89 | 97%, GD in d60_rl150 ff_hot |
| xdrive.xselect.xmdd | pfet_g5v0d10v5 | 3.15 | 2.00 | 3.14 | 3.14 |  | 57%, GS in d60_rl150 ff_hot |
| xdrive.xselect.xmout | pfet_g5v0d10v5 | 5.38 | 5.20 | 1.98 | 1.98 |  | 98%, GS in d60_rl150 ff_hot |
| xdrive.xshifter.xmpa | pfet_g5v0d10v5 | 5.30 | 5.23 | 5.53 |  | 5.53 | 96%, GS in d60_rl150 ff_hot |
| xdrive.xshifter.xmpb | pfet_g5v0d10v5 | 5.53 | 5.23 | 5.30 |  | 5.30 | 101%, GS in d60_rl150 ff_hot |
| xswitches.xmp | pfet_g5v0d10v5 | 5.03 | 5.61 | 5.60 | 1.83 | 5.56 | 102%, GD in d60_rl150 ff_hot |
| xswitches.xmwg | pfet_g5v0d10v5 | 5.61 | 5.06 | 5.56 | 5.56 |  | 102%, GS in d60_rl150 ff_hot |
| xswitches.xmwl | pfet_g5v0d10v5 | 5.60 | 1.83 | 5.56 | 5.56 |  | 102%, GS in d60_rl150 ff_hot |
| xswitches.xmwo | pfet_g5v0d10v5 | 5.60 | 5.56 | 1.83 | 1.83 |  | 102%, GS in d60_rl150 ff_hot |
