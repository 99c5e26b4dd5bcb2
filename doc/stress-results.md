# Voltage stress

The stress runs simulate the whole rectifier as the row benches do, with the drawn core from its extraction, and keep the voltage of every MOSFET terminal. The worst absolute voltage of each terminal pair over a run is compared with the kit's rating: 1.98 V on every pair of a 1.8 V device, and 5.5 V from gate to source or drain and 10.5 V from drain to source (and from the body to either) for a g5v0d10v5 device. The body pairs are given only where the body is not tied to that terminal. vout must stay at or below 5.0 V. Device names are those of the schematic below the rectifier instance, and the fingers of an extracted device count as one.

You regenerate this file with `make stress`, which runs the benches of benches/stress/stress.toml at every corner into build/stress and then `python3 scripts/stress.py report --markdown doc/stress-results.md`. Do not edit it by hand.

## Runs

Duty, VPEAK (pi/2 times the mean of |V2|) and VOUT are the means over the final 20 us of a run, or over its second half where it stopped early. A stress run needs no trim to hold, only a run that got through, and a run that stops gives its worst voltages up to the time that it reached.

| Run | Corner | Condition | Time points | Reached | Duty | VPEAK | VOUT | Largest \|V2\| | Notes |
|---|---|---|---|---|---|---|---|---|---|
| stress_d40_rl50 | tt | D = 0.40, RL = 50 ohm, VPEAK of the corner | 71523 | 100.0 us | 0.400 | 2.490 V | 2.516 V | 2.57 V at 7.283 us |  |
| stress_d40_rl50 | ss_cold | D = 0.40, RL = 50 ohm, VPEAK of the corner | 73269 | 100.0 us | 0.400 | 2.000 V | 2.014 V | 2.05 V at 31.263 us |  |
| stress_d40_rl50 | ff_hot | D = 0.40, RL = 50 ohm, VPEAK of the corner | 72652 | 100.0 us | 0.399 | 3.001 V | 3.034 V | 3.10 V at 7.326 us |  |
| stress_d60_rl150 | tt | D = 0.60, RL = 150 ohm, VPEAK = 3.0 V, pwm_en at 3 us | 51000 | 56.9 us | 0.592 | 2.423 V | 3.864 V | 4.83 V at 54.419 us | the section before 5.80193E-05 s took more than 10000 time points, the run stops at 5.69149E-05 s |
| stress_d60_rl150 | ss_cold | D = 0.60, RL = 150 ohm, VPEAK = 3.0 V, pwm_en at 3 us | 55725 | 62.7 us | 0.594 | 1.947 V | 3.120 V | 3.44 V at 59.314 us | the section before 6.40214E-05 s took more than 10000 time points, the run stops at 6.2722E-05 s |
| stress_d60_rl150 | ff_hot | D = 0.60, RL = 150 ohm, VPEAK = 3.0 V, pwm_en at 3 us | 51019 | 55.9 us | 0.596 | 2.915 V | 4.619 V | 5.09 V at 53.351 us | the section before 5.60182E-05 s took more than 10000 time points, the run stops at 5.58702E-05 s |

## Worst voltage of each device kind

Each cell gives the worst voltage over the kind's devices and the device that has it.

### nfet_01v8

| Run | \|VGS\| (max 1.98 V) | \|VGD\| (max 1.98 V) | \|VDS\| (max 1.98 V) | \|VBS\| (max 1.98 V) | \|VBD\| (max 1.98 V) |
|---|---|---|---|---|---|
| d40_rl50 tt | 2.08 V **over**, xramp.xstb | 2.08 V **over**, xramp.xstb | 2.39 V **over**, xramp.xbls | 2.39 V **over**, xramp.xbln | 2.39 V **over**, xramp.xbls |
| d40_rl50 ss_cold | 1.81 V, xdrive.xdeadtime.xdpn | 1.81 V, xdrive.xdeadtime.xdpn | 1.85 V, xdrive.xdeadtime.xgna | 1.64 V, xcore.xsync_n.xs1 | 1.78 V, xdrive.xdriver.xsnn |
| d40_rl50 ff_hot | 2.32 V **over**, xramp.xstb | 2.67 V **over**, xramp.xbls | 3.52 V **over**, xramp.xbls | 3.52 V **over**, xramp.xbln | 3.52 V **over**, xramp.xbls |
| d60_rl150 tt | 2.15 V **over**, xramp.xstb | 2.17 V **over**, xdrive.xdriver.xmn3n | 2.49 V **over**, xramp.xbls | 2.49 V **over**, xramp.xbln | 2.49 V **over**, xramp.xbls |
| d60_rl150 ss_cold | 1.83 V, xdrive.xdeadtime.xdpn | 1.84 V, xdrive.xdeadtime.xdpn | 1.92 V, xramp.xlba | 1.66 V, xcore.xsync_n.xs1 | 1.81 V, xbridge.xmfo |
| d60_rl150 ff_hot | 2.41 V **over**, xramp.xstb | 2.42 V **over**, xramp.xbls | 3.28 V **over**, xramp.xbls | 3.28 V **over**, xramp.xbln | 3.28 V **over**, xramp.xbls |

### pfet_01v8

| Run | \|VGS\| (max 1.98 V) | \|VGD\| (max 1.98 V) | \|VDS\| (max 1.98 V) | \|VBS\| (max 1.98 V) | \|VBD\| (max 1.98 V) |
|---|---|---|---|---|---|
| d40_rl50 tt | 1.94 V, xramp.xlbd | 1.99 V **over**, xramp.xob1p | 2.01 V **over**, xramp.xbkc | 1.46 V, xramp.xrsc | 1.94 V, xramp.xlqc |
| d40_rl50 ss_cold | 1.77 V, xdrive.xdeadtime.xdpp | 1.81 V, xdrive.xdeadtime.xdpp | 1.84 V, xramp.xbkc | 1.15 V, xramp.xrsc | 1.74 V, xramp.xstc |
| d40_rl50 ff_hot | 2.14 V **over**, xramp.xlbd | 2.21 V **over**, xramp.xlqd | 2.15 V **over**, xramp.xbkc | 1.59 V, xramp.xrsc | 2.14 V **over**, xramp.xlqc |
| d60_rl150 tt | 2.18 V **over**, xdrive.xdriver.xsnp | 2.17 V **over**, xdrive.xdriver.xmn3p | 2.18 V **over**, xdrive.xdriver.xmn3p | 1.46 V, xramp.xrsc | 2.18 V **over**, xdrive.xdriver.xmn3p |
| d60_rl150 ss_cold | 1.85 V, xdrive.xdeadtime.xdnp | 1.84 V, xdrive.xdeadtime.xdpp | 1.90 V, xramp.xbkc | 1.15 V, xramp.xrsc | 1.85 V, xdrive.xdriver.xsnp |
| d60_rl150 ff_hot | 2.37 V **over**, xdrive.xdriver.xsnp | 2.36 V **over**, xdrive.xdriver.xmn3p | 2.37 V **over**, xdrive.xdriver.xmn3p | 1.59 V, xramp.xrqc | 2.37 V **over**, xdrive.xdriver.xmn3p |

### nfet_g5v0d10v5

| Run | \|VGS\| (max 5.50 V) | \|VGD\| (max 5.50 V) | \|VDS\| (max 10.50 V) | \|VBS\| (max 10.50 V) | \|VBD\| (max 10.50 V) |
|---|---|---|---|---|---|
| d40_rl50 tt | 2.90 V, xdrive.xdriver.xspn | 3.86 V, xswitches.xmn | 3.99 V, xswitches.xmn | 1.92 V, xdrive.xdriver.xpdc | 3.99 V, xswitches.xmn |
| d40_rl50 ss_cold | 2.38 V, xbridge.xmnn | 3.36 V, xswitches.xmn | 3.52 V, xswitches.xmn | 1.32 V, xdrive.xdriver.xpdc | 3.52 V, xswitches.xmn |
| d40_rl50 ff_hot | 3.50 V, xdrive.xdriver.xspn | 4.29 V, xswitches.xmn | 4.50 V, xswitches.xmn | 2.47 V, xdrive.xdriver.xpdc | 4.50 V, xswitches.xmn |
| d60_rl150 tt | 4.80 V, xbridge.xmyp | 5.38 V, xswitches.xmn | 5.78 V, xswitches.xmn | 3.19 V, xdrive.xdriver.xpdc | 5.78 V, xswitches.xmn |
| d60_rl150 ss_cold | 3.71 V, xdrive.xdriver.xspn | 4.60 V, xswitches.xmn | 4.97 V, xswitches.xmn | 2.35 V, xdrive.xdriver.xpdc | 4.97 V, xswitches.xmn |
| d60_rl150 ff_hot | 5.34 V, xdrive.xdriver.xspn | 6.11 V **over**, xswitches.xmn | 6.49 V, xswitches.xmn | 4.01 V, xdrive.xdriver.xpdc | 6.49 V, xswitches.xmn |

### pfet_g5v0d10v5

| Run | \|VGS\| (max 5.50 V) | \|VGD\| (max 5.50 V) | \|VDS\| (max 10.50 V) | \|VBS\| (max 10.50 V) | \|VBD\| (max 10.50 V) |
|---|---|---|---|---|---|
| d40_rl50 tt | 3.20 V, xswitches.xmwg | 3.20 V, xswitches.xmp | 3.19 V, xswitches.xmp | 3.05 V, xswitches.xmwl | 3.12 V, xdrive.xshifter.xmpa |
| d40_rl50 ss_cold | 2.74 V, xswitches.xmwg | 2.74 V, xswitches.xmp | 2.73 V, xswitches.xmp | 2.65 V, xswitches.xmwl | 2.65 V, xswitches.xmp |
| d40_rl50 ff_hot | 3.58 V, xdrive.xshifter.xmpb | 3.50 V, xdrive.xdriver.xglp | 3.58 V, xdrive.xshifter.xmpa | 3.10 V, xswitches.xmwl | 3.58 V, xdrive.xshifter.xmpa |
| d60_rl150 tt | 5.00 V, xswitches.xmwg | 5.00 V, xswitches.xmp | 4.99 V, xswitches.xmp | 4.82 V, xbridge.xmpp | 4.81 V, xbridge.xmup |
| d60_rl150 ss_cold | 4.15 V, xswitches.xmwg | 4.15 V, xswitches.xmp | 4.13 V, xswitches.xmp | 3.96 V, xswitches.xmwl | 3.96 V, xswitches.xmp |
| d60_rl150 ff_hot | 5.72 V **over**, xswitches.xmwg | 5.72 V **over**, xswitches.xmp | 5.71 V, xswitches.xmp | 5.38 V, xswitches.xmwl | 5.38 V, xswitches.xmp |

## Switch node and output

MP turns off where gp rises through half of max(vout, vdd), and MN where gn falls through half of vdd. The turn-off figures take the largest V(lx) - V(well) from 5 ns before to 60 ns after each such edge, over the whole run or from 30 us, where vout runs free of the testbench's hold.

| Run | Largest vout | lx above vout | lx below vss | lx above well | at MP turn-off | at MP turn-off from 30 us | at MN turn-off |
|---|---|---|---|---|---|---|---|
| d40_rl50 tt | 2.62 V at 8.235 us | 1.46 V at 3.322 us | 0.64 V at 6.832 us | 0.63 V at 2.449 us | 0.42 V at 2.043 us | 0.07 V at 58.823 us | 0.63 V at 2.449 us |
| d40_rl50 ss_cold | 2.11 V at 9.279 us | 1.60 V at 3.390 us | 0.69 V at 5.841 us | 0.74 V at 3.383 us | 0.44 V at 2.910 us | 0.04 V at 31.823 us | 0.74 V at 3.383 us |
| d40_rl50 ff_hot | 3.15 V at 30.219 us | 1.34 V at 3.245 us | 0.56 V at 4.865 us | 0.30 V at 3.245 us | 0.07 V at 21.817 us | 0.06 V at 31.818 us | 0.30 V at 3.245 us |
| d60_rl150 tt | 4.13 V at 49.443 us | 1.53 V at 49.443 us | 0.89 V at 56.915 us | 0.31 V at 54.841 us | 0.31 V at 54.841 us | 0.31 V at 54.841 us | 0.22 V at 4.452 us |
| d60_rl150 ss_cold | 3.35 V at 62.491 us | 1.54 V at 62.491 us | 0.83 V at 58.865 us | 0.37 V at 59.766 us | 0.37 V at 59.766 us | 0.37 V at 59.766 us | 0.34 V at 4.575 us |
| d60_rl150 ff_hot | 4.93 V at 51.410 us | 1.45 V at 51.410 us | 0.79 V at 52.841 us | 0.23 V at 1.246 us | 0.21 V at 9.755 us | 0.19 V at 53.805 us | 0.06 V at 4.356 us |

## Supply on the die

vdd and vdrv are decoupled on the board, and vss reaches the board through its bond wire, so the switch currents move vss against both supplies.

| Run | Largest V(vdd) - V(vss) | vss lowest | vss highest |
|---|---|---|---|
| d40_rl50 tt | 1.91 V at 13.249 us | -0.11 V at 13.249 us | 0.09 V at 2.049 us |
| d40_rl50 ss_cold | 1.71 V at 6.315 us | -0.09 V at 6.315 us | 0.05 V at 2.918 us |
| d40_rl50 ff_hot | 2.11 V at 21.229 us | -0.13 V at 21.229 us | 0.13 V at 21.823 us |
| d60_rl150 tt | 2.05 V at 49.443 us | -0.25 V at 49.443 us | 0.15 V at 54.847 us |
| d60_rl150 ss_cold | 1.81 V at 62.491 us | -0.19 V at 62.491 us | 0.09 V at 59.775 us |
| d60_rl150 ff_hot | 2.25 V at 51.410 us | -0.27 V at 51.410 us | 0.19 V at 9.760 us |

## Synchronizer hold switch S1

| Run | xsync_p.xs1 \|VGS\| | xsync_n.xs1 \|VGS\| | xsync_p.xs1 \|VGD\| | xsync_n.xs1 \|VGD\| |
|---|---|---|---|---|
| d40_rl50 tt | 1.82 V at 13.249 us | 1.82 V at 16.237 us | 1.49 V at 7.661 us | 1.49 V at 4.685 us |
| d40_rl50 ss_cold | 1.64 V at 9.279 us | 1.64 V at 6.315 us | 1.43 V at 3.918 us | 1.39 V at 6.655 us |
| d40_rl50 ff_hot | 2.01 V at 21.229 us | 2.01 V at 16.237 us | 1.66 V at 26.757 us | 1.67 V at 23.753 us |
| d60_rl150 tt | 1.85 V at 49.443 us | 1.85 V at 46.442 us | 1.59 V at 52.519 us | 1.62 V at 55.452 us |
| d60_rl150 ss_cold | 1.66 V at 11.467 us | 1.66 V at 62.491 us | 1.50 V at 6.525 us | 1.40 V at 10.481 us |
| d60_rl150 ff_hot | 2.04 V at 51.410 us | 2.04 V at 48.418 us | 1.85 V at 54.528 us | 1.82 V at 51.579 us |

## Ratings broken

Each row is one device in one run. It lists every terminal pair above its rating with its worst voltage, the time of the worst of them, and the longest time that any of them spends above the rating over the run.

| Run | Device | Kind | Pairs above the rating | Worst at | Time above |
|---|---|---|---|---|---|
| d40_rl50 tt | xramp.xbln | nfet_01v8 | BS 2.39 V | 88.222 us | 8.4 ns |
| d40_rl50 tt | xramp.xbls | nfet_01v8 | DS 2.39 V, BD 2.39 V | 88.222 us | 8.4 ns |
| d40_rl50 tt | xramp.xstb | nfet_01v8 | GS 2.08 V, GD 2.08 V | 20.221 us | 2134.7 ns |
| d40_rl50 tt | xramp.xsta | nfet_01v8 | DS 2.08 V | 20.221 us | 2134.8 ns |
| d40_rl50 tt | xramp.xlba | nfet_01v8 | DS 2.05 V | 13.249 us | 128.3 ns |
| d40_rl50 tt | xdrive.xdeadtime.xgna | nfet_01v8 | DS 2.02 V | 34.238 us | 3702.3 ns |
| d40_rl50 tt | xramp.xbkc | pfet_01v8 | DS 2.01 V | 1.209 us | 430.9 ns |
| d40_rl50 tt | xdrive.xdeadtime.xgpa | nfet_01v8 | DS 2.01 V | 2.050 us | 98.2 ns |
| d40_rl50 tt | xramp.xob1n | nfet_01v8 | GD 1.99 V | 88.222 us | 6.0 ns |
| d40_rl50 tt | xramp.xob1p | pfet_01v8 | GD 1.99 V | 88.222 us | 6.0 ns |
| d40_rl50 tt | xramp.xlbd | pfet_01v8 | GD 1.98 V | 8.234 us | 1.2 ns |
| d40_rl50 tt | xramp.xlqd | pfet_01v8 | GD 1.98 V | 8.234 us | 1.2 ns |
| d40_rl50 ff_hot | xramp.xbln | nfet_01v8 | GS 2.00 V, GD 2.01 V, DS 2.01 V, BS 3.52 V, BD 2.01 V | 5.200 us | 5615.2 ns |
| d40_rl50 ff_hot | xramp.xbls | nfet_01v8 | GD 2.67 V, DS 3.52 V, BD 3.52 V | 5.200 us | 9.1 ns |
| d40_rl50 ff_hot | xramp.xlbb | nfet_01v8 | GS 2.03 V, GD 2.38 V, DS 2.33 V, BD 2.33 V | 5.200 us | 3094.8 ns |
| d40_rl50 ff_hot | xramp.xlba | nfet_01v8 | GS 2.04 V, GD 2.11 V, DS 2.27 V, BS 2.33 V, BD 2.14 V | 5.201 us | 52240.2 ns |
| d40_rl50 ff_hot | xramp.xstb | nfet_01v8 | GS 2.32 V, GD 2.32 V | 22.221 us | 66235.0 ns |
| d40_rl50 ff_hot | xramp.xsta | nfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.31 V, BD 2.11 V | 22.221 us | 64221.0 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpa | nfet_01v8 | GS 2.03 V, GD 2.04 V, DS 2.22 V, BD 2.11 V | 30.824 us | 51672.3 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgna | nfet_01v8 | GS 2.06 V, GD 2.14 V, DS 2.22 V, BD 2.13 V | 49.235 us | 57330.1 ns |
| d40_rl50 ff_hot | xramp.xlbd | pfet_01v8 | GS 2.14 V, GD 2.21 V, DS 2.04 V, BD 2.04 V | 22.221 us | 52222.1 ns |
| d40_rl50 ff_hot | xramp.xlqd | pfet_01v8 | GS 2.04 V, GD 2.21 V, DS 2.14 V, BD 2.14 V | 22.221 us | 52222.1 ns |
| d40_rl50 ff_hot | xramp.xob1n | nfet_01v8 | GS 2.03 V, GD 2.19 V, DS 2.12 V, BD 2.12 V | 22.221 us | 52345.3 ns |
| d40_rl50 ff_hot | xramp.xob1p | pfet_01v8 | GS 2.14 V, GD 2.19 V, DS 2.04 V, BD 2.04 V | 22.221 us | 52345.3 ns |
| d40_rl50 ff_hot | xramp.xlqb | nfet_01v8 | GS 2.14 V, GD 2.17 V | 22.221 us | 52240.2 ns |
| d40_rl50 ff_hot | xramp.xlqa | nfet_01v8 | GS 2.11 V, GD 2.14 V, DS 2.16 V, BD 2.03 V | 86.821 us | 52198.5 ns |
| d40_rl50 ff_hot | xramp.xdb1n | nfet_01v8 | GS 2.14 V, GD 2.16 V, DS 2.04 V, BD 2.04 V | 22.221 us | 52583.9 ns |
| d40_rl50 ff_hot | xramp.xdb1p | pfet_01v8 | GS 2.04 V, GD 2.16 V, DS 2.11 V, BD 2.11 V | 22.221 us | 52583.9 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn1n | nfet_01v8 | GS 2.13 V, GD 2.16 V, DS 2.04 V, BD 2.04 V | 22.221 us | 52470.1 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn1p | pfet_01v8 | GS 2.04 V, GD 2.16 V, DS 2.11 V, BD 2.11 V | 22.221 us | 52415.1 ns |
| d40_rl50 ff_hot | xramp.xblga | nfet_01v8 | GS 2.15 V, GD 2.16 V, DS 2.04 V, BS 2.07 V, BD 2.04 V | 30.218 us | 44096.5 ns |
| d40_rl50 ff_hot | xramp.xblgc | pfet_01v8 | GS 2.04 V, GD 2.16 V, DS 2.11 V, BD 2.11 V | 30.218 us | 9041.8 ns |
| d40_rl50 ff_hot | xramp.xbkc | pfet_01v8 | GS 2.08 V, GD 2.11 V, DS 2.15 V, BD 2.11 V | 1.181 us | 52588.3 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgnc | pfet_01v8 | GS 2.11 V, GD 2.14 V, DS 2.04 V, BD 2.04 V | 22.221 us | 52377.0 ns |
| d40_rl50 ff_hot | xramp.xlqc | pfet_01v8 | GS 2.05 V, GD 2.14 V, DS 2.14 V, BD 2.14 V | 22.221 us | 51751.2 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn2n | nfet_01v8 | GS 2.04 V, GD 2.14 V, DS 2.11 V, BD 2.11 V | 22.221 us | 53050.8 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn2p | pfet_01v8 | GS 2.11 V, GD 2.14 V, DS 2.03 V, BD 2.03 V | 22.221 us | 53050.8 ns |
| d40_rl50 ff_hot | xramp.xob2n | nfet_01v8 | GS 2.12 V, GD 2.13 V, DS 2.04 V, BD 2.04 V | 22.221 us | 52677.2 ns |
| d40_rl50 ff_hot | xramp.xob2p | pfet_01v8 | GS 2.04 V, GD 2.13 V, DS 2.11 V, BD 2.11 V | 22.221 us | 52677.2 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xbfn | nfet_01v8 | GS 2.04 V, GD 2.12 V, DS 2.11 V, BD 2.11 V | 22.221 us | 52687.7 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xbfp | pfet_01v8 | GS 2.11 V, GD 2.12 V, DS 2.04 V, BD 2.04 V | 22.221 us | 52687.7 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xbsn | nfet_01v8 | GS 2.11 V, GD 2.12 V, DS 2.06 V, BD 2.06 V | 22.221 us | 52600.9 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xbsp | pfet_01v8 | GS 2.04 V, GD 2.12 V, DS 2.11 V, BD 2.11 V | 22.221 us | 52600.9 ns |
| d40_rl50 ff_hot | xramp.xenn | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 1.98 V, BD 1.98 V | 21.229 us | 65067.1 ns |
| d40_rl50 ff_hot | xbridge.xmfo | nfet_01v8 | BD 2.11 V | 21.229 us | 58215.5 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpip | pfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 52327.3 ns |
| d40_rl50 ff_hot | xramp.xonbp | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 54283.8 ns |
| d40_rl50 ff_hot | xramp.xongd | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.00 V, BD 2.00 V | 22.221 us | 28355.4 ns |
| d40_rl50 ff_hot | xramp.xonan | nfet_01v8 | GS 1.99 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 49958.1 ns |
| d40_rl50 ff_hot | xramp.xonbn | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 54283.8 ns |
| d40_rl50 ff_hot | xramp.xonga | nfet_01v8 | GS 2.00 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 61850.3 ns |
| d40_rl50 ff_hot | xramp.xshb | nfet_01v8 | GS 2.11 V, GD 2.11 V | 22.221 us | 61850.3 ns |
| d40_rl50 ff_hot | xramp.xblbn | nfet_01v8 | GS 1.98 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 42679.5 ns |
| d40_rl50 ff_hot | xramp.xblgb | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.07 V, BD 2.07 V | 22.221 us | 9845.6 ns |
| d40_rl50 ff_hot | xramp.xopbn | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 53155.5 ns |
| d40_rl50 ff_hot | xramp.xopgb | nfet_01v8 | GS 2.11 V, GD 2.11 V | 22.221 us | 30479.5 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdpin | nfet_01v8 | GS 2.01 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 51868.5 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgnb | nfet_01v8 | GS 2.11 V, GD 2.11 V | 22.221 us | 1845.1 ns |
| d40_rl50 ff_hot | xramp.xenp | pfet_01v8 | GS 1.98 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 53094.9 ns |
| d40_rl50 ff_hot | xramp.xe1jp | pfet_01v8 | GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 52732.4 ns |
| d40_rl50 ff_hot | xramp.xrqd | pfet_01v8 | GS 2.11 V, GD 2.11 V | 22.221 us | 52845.4 ns |
| d40_rl50 ff_hot | xramp.xdb2n | nfet_01v8 | GS 2.04 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 63928.1 ns |
| d40_rl50 ff_hot | xramp.xdis | nfet_01v8 | GS 2.11 V, GD 2.10 V | 22.221 us | 52223.6 ns |
| d40_rl50 ff_hot | xramp.xrsd | pfet_01v8 | GS 2.11 V, GD 2.11 V | 22.221 us | 52677.3 ns |
| d40_rl50 ff_hot | xramp.xopga | nfet_01v8 | GS 2.00 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 62219.7 ns |
| d40_rl50 ff_hot | xramp.xblgd | pfet_01v8 | GS 1.99 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 49518.7 ns |
| d40_rl50 ff_hot | xramp.xstf | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.05 V, BD 2.05 V | 22.221 us | 8568.7 ns |
| d40_rl50 ff_hot | xramp.xrsa | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 55397.7 ns |
| d40_rl50 ff_hot | xramp.xrsb | nfet_01v8 | GS 1.98 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 55397.7 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdnip | pfet_01v8 | GS 2.00 V, GD 2.09 V, DS 2.11 V, BD 2.11 V | 21.229 us | 47976.9 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpd | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.03 V, BD 2.03 V | 21.229 us | 52279.6 ns |
| d40_rl50 ff_hot | xramp.xopbp | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 21.229 us | 53155.5 ns |
| d40_rl50 ff_hot | xramp.xopgd | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.00 V, BD 2.00 V | 21.229 us | 30084.0 ns |
| d40_rl50 ff_hot | xramp.xopap | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 49905.7 ns |
| d40_rl50 ff_hot | xramp.xdb2p | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.04 V, BD 2.04 V | 22.221 us | 63928.1 ns |
| d40_rl50 ff_hot | xramp.xonap | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 21.229 us | 49958.1 ns |
| d40_rl50 ff_hot | xramp.xbkd | pfet_01v8 | GS 2.11 V, GD 2.11 V | 22.221 us | 52675.2 ns |
| d40_rl50 ff_hot | xramp.xshc | pfet_01v8 | GS 2.00 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 56439.3 ns |
| d40_rl50 ff_hot | xramp.xshd | pfet_01v8 | GS 2.00 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 56799.2 ns |
| d40_rl50 ff_hot | xramp.xstc | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.05 V, BD 2.05 V | 22.221 us | 54970.2 ns |
| d40_rl50 ff_hot | xramp.xbka | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 56564.8 ns |
| d40_rl50 ff_hot | xramp.xrqa | nfet_01v8 | GD 2.06 V, DS 2.11 V, BD 2.11 V | 22.221 us | 56564.8 ns |
| d40_rl50 ff_hot | xramp.xrqb | nfet_01v8 | GD 2.11 V, DS 2.11 V, BD 2.11 V | 22.221 us | 56564.8 ns |
| d40_rl50 ff_hot | xramp.xlbc | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.04 V, BD 2.04 V | 21.229 us | 970.4 ns |
| d40_rl50 ff_hot | xramp.xrsc | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 21.229 us | 52390.7 ns |
| d40_rl50 ff_hot | xramp.xblap | pfet_01v8 | GS 1.98 V, GD 2.01 V, DS 2.11 V, BD 2.11 V | 22.221 us | 2898.5 ns |
| d40_rl50 ff_hot | xramp.xblbp | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 1.99 V, BD 1.99 V | 22.221 us | 42679.5 ns |
| d40_rl50 ff_hot | xramp.xsha | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.01 V, BD 2.03 V | 22.221 us | 58669.8 ns |
| d40_rl50 ff_hot | xramp.xopan | nfet_01v8 | GS 1.99 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 21.229 us | 49905.7 ns |
| d40_rl50 ff_hot | xramp.xe1in | nfet_01v8 | GD 2.09 V, DS 2.11 V, BD 2.11 V | 22.221 us | 55916.2 ns |
| d40_rl50 ff_hot | xramp.xe1jn | nfet_01v8 | GS 2.11 V, GD 2.11 V | 22.221 us | 55626.6 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xp3 | pfet_01v8 | GS 2.10 V, GD 2.10 V, DS 2.11 V, BD 2.11 V | 22.221 us | 53190.3 ns |
| d40_rl50 ff_hot | xramp.xopgc | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.00 V, BD 2.00 V | 22.221 us | 26502.7 ns |
| d40_rl50 ff_hot | xramp.xongb | nfet_01v8 | GS 2.11 V, GD 2.11 V | 21.229 us | 31614.1 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpin | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.04 V, BD 2.04 V | 22.221 us | 52327.3 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn3n | nfet_01v8 | GS 2.11 V, GD 2.05 V, DS 2.00 V, BD 2.00 V | 22.221 us | 52646.7 ns |
| d40_rl50 ff_hot | xramp.xbkb | nfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 21.229 us | 442.2 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xp3 | pfet_01v8 | GS 2.11 V, GD 2.10 V, DS 2.11 V, BD 2.11 V | 21.229 us | 53287.0 ns |
| d40_rl50 ff_hot | xramp.xongc | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.00 V, BD 2.00 V | 21.229 us | 29183.4 ns |
| d40_rl50 ff_hot | xramp.xopp | pfet_01v8 | GS 2.00 V, GD 2.09 V, DS 2.07 V, BD 2.11 V | 21.229 us | 50002.6 ns |
| d40_rl50 ff_hot | xramp.xonp | pfet_01v8 | GS 2.00 V, GD 2.09 V, DS 2.07 V, BD 2.11 V | 22.221 us | 50035.4 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xp2 | pfet_01v8 | GS 2.10 V, GD 2.09 V, DS 2.11 V, BD 2.11 V | 22.221 us | 59084.8 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xsnn | nfet_01v8 | GS 2.00 V, GD 2.04 V, DS 2.11 V, BD 2.11 V | 4.865 us | 73279.9 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdpip | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.01 V, BD 2.01 V | 21.229 us | 51868.5 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdpp | pfet_01v8 | GS 2.05 V, GD 2.10 V, DS 2.11 V, BD 2.11 V | 21.229 us | 52250.1 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdnn | nfet_01v8 | GS 2.10 V, GD 2.10 V, DS 2.09 V, BD 2.09 V | 4.865 us | 48754.7 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xp2 | pfet_01v8 | GS 2.10 V, GD 2.09 V, DS 2.10 V, BD 2.10 V | 21.229 us | 59075.0 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdnp | pfet_01v8 | GS 2.07 V, GD 2.10 V, DS 2.00 V, BD 2.00 V | 4.865 us | 48754.7 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xn3 | nfet_01v8 | GS 2.10 V, GD 2.10 V, DS 2.10 V, BD 2.10 V | 22.221 us | 53287.0 ns |
| d40_rl50 ff_hot | xramp.xsrc6 | pfet_01v8 | BD 2.10 V | 21.229 us | 49974.8 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xn3 | nfet_01v8 | GS 2.10 V, GD 2.10 V, DS 2.10 V, BD 2.10 V | 21.229 us | 53190.3 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xn2 | nfet_01v8 | GS 2.07 V, GD 2.09 V, DS 2.10 V, BD 2.10 V | 22.221 us | 59075.0 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xp1 | pfet_01v8 | GS 2.09 V, GD 2.06 V, DS 2.10 V, BD 2.10 V | 22.221 us | 26566.2 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xn2 | nfet_01v8 | GS 2.07 V, GD 2.09 V, DS 2.10 V, BD 2.10 V | 21.229 us | 59084.8 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdpn | nfet_01v8 | GS 2.10 V, GD 2.10 V, DS 2.00 V, BD 2.01 V | 22.221 us | 52250.1 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xp1 | pfet_01v8 | GS 2.09 V, GD 2.05 V, DS 2.10 V, BD 2.10 V | 21.229 us | 27973.5 ns |
| d40_rl50 ff_hot | xramp.xonn | nfet_01v8 | GS 2.10 V, GD 2.09 V, DS 1.99 V, BD 1.99 V | 22.221 us | 50035.4 ns |
| d40_rl50 ff_hot | xramp.xopn | nfet_01v8 | GS 2.09 V, GD 2.09 V, DS 1.99 V, BD 1.99 V | 21.229 us | 50002.6 ns |
| d40_rl50 ff_hot | xramp.xe1b | pfet_01v8 | BD 2.09 V | 21.229 us | 57168.5 ns |
| d40_rl50 ff_hot | xramp.xe1ip | pfet_01v8 | GS 2.09 V, GD 2.09 V | 21.229 us | 57168.5 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xmh | pfet_01v8 | GS 2.00 V, GD 2.08 V, DS 2.06 V, BD 2.09 V | 22.221 us | 316.1 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdnin | nfet_01v8 | GS 2.09 V, GD 2.09 V, DS 2.01 V, BD 2.01 V | 17.234 us | 51771.3 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xmh | pfet_01v8 | GS 2.00 V, GD 2.08 V, DS 2.06 V, BD 2.09 V | 21.229 us | 313.1 ns |
| d40_rl50 ff_hot | xramp.xrqc | pfet_01v8 | GS 2.06 V, GD 2.06 V, DS 2.07 V, BD 2.08 V | 19.230 us | 51916.6 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xn1 | nfet_01v8 | GS 2.00 V, GD 2.06 V, DS 2.07 V, BD 2.07 V | 21.229 us | 35686.1 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xn1 | nfet_01v8 | GS 2.00 V, GD 2.05 V, DS 2.07 V, BD 2.07 V | 18.232 us | 35173.6 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xsnp | pfet_01v8 | GS 2.04 V, GD 2.04 V, DS 2.07 V, BD 2.07 V | 27.225 us | 73279.9 ns |
| d40_rl50 ff_hot | xcore.xcomp.xp1 | pfet_01v8 | GD 2.01 V, DS 2.07 V, BD 2.07 V | 22.221 us | 70888.9 ns |
| d40_rl50 ff_hot | xramp.xstd | pfet_01v8 | GS 1.98 V, GD 2.05 V, DS 2.05 V, BD 2.05 V | 4.864 us | 589.0 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn3p | pfet_01v8 | GS 2.03 V, GD 2.05 V, DS 2.04 V, BD 2.04 V | 6.834 us | 52646.7 ns |
| d40_rl50 ff_hot | xramp.xste | nfet_01v8 | GS 2.04 V, GD 2.04 V | 24.317 us | 44096.5 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgnd | pfet_01v8 | GS 2.01 V, GD 2.04 V, DS 2.04 V, BD 2.04 V | 98.227 us | 51759.3 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpc | pfet_01v8 | GS 2.04 V, GD 2.04 V, DS 2.03 V, BD 2.03 V | 23.825 us | 51672.3 ns |
| d40_rl50 ff_hot | xramp.xblp | pfet_01v8 | GS 2.04 V, GD 2.01 V, DS 1.98 V, BD 1.98 V | 23.825 us | 1037.4 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpb | nfet_01v8 | GS 2.01 V, GD 2.01 V | 2.889 us | 51771.3 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xs1 | nfet_01v8 | GS 2.01 V, BS 2.01 V | 21.229 us | 21047.1 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xs1 | nfet_01v8 | GS 2.01 V, BS 2.01 V | 16.237 us | 20709.5 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xm1 | nfet_01v8 | BD 2.01 V | 21.229 us | 21047.1 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xm1 | nfet_01v8 | BD 2.01 V | 18.232 us | 20709.5 ns |
| d40_rl50 ff_hot | xcore.xcomp.xm6 | nfet_01v8 | DS 2.01 V, BD 2.01 V | 23.825 us | 78493.0 ns |
| d40_rl50 ff_hot | xcore.xcomp.xn1 | nfet_01v8 | GS 2.01 V, GD 2.01 V | 23.825 us | 78493.0 ns |
| d40_rl50 ff_hot | xramp.xblan | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 1.98 V, BD 1.98 V | 21.824 us | 40250.4 ns |
| d40_rl50 ff_hot | xcore.xcomp.xm1 | pfet_01v8 | BD 1.99 V | 17.824 us | 49.8 ns |
| d60_rl150 tt | xramp.xbln | nfet_01v8 | BS 2.49 V | 5.445 us | 4.0 ns |
| d60_rl150 tt | xramp.xbls | nfet_01v8 | DS 2.49 V, BD 2.49 V | 5.445 us | 4.0 ns |
| d60_rl150 tt | xdrive.xdriver.xmn3p | pfet_01v8 | GD 2.17 V, DS 2.18 V, BD 2.18 V | 56.915 us | 4.7 ns |
| d60_rl150 tt | xdrive.xdriver.xsnp | pfet_01v8 | GS 2.18 V, GD 2.14 V, DS 2.02 V, BD 2.02 V | 56.915 us | 4.7 ns |
| d60_rl150 tt | xramp.xlba | nfet_01v8 | GD 2.03 V, DS 2.18 V, BD 2.03 V | 49.443 us | 82.9 ns |
| d60_rl150 tt | xdrive.xdriver.xmn3n | nfet_01v8 | GS 2.04 V, GD 2.17 V | 56.915 us | 4.7 ns |
| d60_rl150 tt | xramp.xstb | nfet_01v8 | GS 2.15 V, GD 2.15 V | 11.405 us | 1028.9 ns |
| d60_rl150 tt | xramp.xsta | nfet_01v8 | GD 2.04 V, DS 2.15 V, BD 2.05 V | 11.405 us | 1028.6 ns |
| d60_rl150 tt | xdrive.xdriver.xsnn | nfet_01v8 | GD 2.14 V | 56.915 us | 4.3 ns |
| d60_rl150 tt | xramp.xbkc | pfet_01v8 | GS 2.04 V, GD 2.04 V, DS 2.13 V, BD 2.00 V | 53.907 us | 236.0 ns |
| d60_rl150 tt | xramp.xlqa | nfet_01v8 | GS 2.05 V, GD 2.04 V, DS 2.11 V | 53.907 us | 31.9 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgpa | nfet_01v8 | DS 2.07 V, BD 2.04 V | 54.849 us | 853.2 ns |
| d60_rl150 tt | xramp.xob1n | nfet_01v8 | GD 2.05 V, DS 2.04 V, BD 2.04 V | 11.405 us | 7.5 ns |
| d60_rl150 tt | xramp.xob1p | pfet_01v8 | GS 2.05 V, GD 2.05 V | 11.405 us | 7.5 ns |
| d60_rl150 tt | xramp.xenn | nfet_01v8 | GS 2.05 V, GD 2.05 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xbridge.xmfo | nfet_01v8 | BD 2.05 V | 49.443 us | 2.6 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgpip | pfet_01v8 | GD 2.04 V, DS 2.05 V, BD 2.05 V | 49.443 us | 2.6 ns |
| d60_rl150 tt | xdrive.xdeadtime.xbfp | pfet_01v8 | GS 2.05 V, GD 2.05 V | 49.443 us | 3.6 ns |
| d60_rl150 tt | xramp.xob2p | pfet_01v8 | GD 2.04 V, DS 2.05 V, BD 2.05 V | 49.443 us | 5.2 ns |
| d60_rl150 tt | xramp.xonap | pfet_01v8 | GS 2.02 V, GD 2.02 V, DS 2.05 V, BD 2.05 V | 49.443 us | 1.4 ns |
| d60_rl150 tt | xramp.xonbp | pfet_01v8 | GS 2.05 V, GD 2.05 V, DS 2.03 V, BD 2.03 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xramp.xenp | pfet_01v8 | GD 2.05 V, DS 2.05 V, BD 2.05 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xramp.xblap | pfet_01v8 | DS 2.05 V, BD 2.05 V | 49.443 us | 2.6 ns |
| d60_rl150 tt | xramp.xblbp | pfet_01v8 | GS 2.05 V, GD 2.05 V | 49.443 us | 2.6 ns |
| d60_rl150 tt | xramp.xopbp | pfet_01v8 | GS 2.03 V, GD 2.05 V, DS 2.05 V, BD 2.05 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xramp.xopgd | pfet_01v8 | GS 2.05 V, GD 2.05 V | 49.443 us | 1.4 ns |
| d60_rl150 tt | xdrive.xdeadtime.xbsp | pfet_01v8 | GD 2.05 V, DS 2.05 V, BD 2.05 V | 49.443 us | 3.6 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgnc | pfet_01v8 | GS 2.05 V, GD 2.04 V | 49.443 us | 6.6 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdnip | pfet_01v8 | GD 2.00 V, DS 2.05 V, BD 2.05 V | 49.443 us | 2.6 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgpd | pfet_01v8 | GS 2.05 V, GD 2.04 V | 49.443 us | 2.6 ns |
| d60_rl150 tt | xramp.xrsd | pfet_01v8 | GS 2.05 V, GD 2.05 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xramp.xe1jp | pfet_01v8 | GD 2.04 V, DS 2.05 V, BD 2.05 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xramp.xrqd | pfet_01v8 | GS 2.05 V, GD 2.05 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xramp.xlbc | pfet_01v8 | GS 2.05 V, GD 2.03 V | 49.443 us | 2.1 ns |
| d60_rl150 tt | xramp.xrsc | pfet_01v8 | GS 2.00 V, GD 2.04 V, DS 2.05 V, BD 2.05 V | 49.443 us | 2.4 ns |
| d60_rl150 tt | xramp.xrqc | pfet_01v8 | DS 2.05 V, BD 2.05 V | 49.443 us | 2.1 ns |
| d60_rl150 tt | xramp.xopan | nfet_01v8 | GD 2.04 V, DS 2.05 V, BD 2.05 V | 49.443 us | 1.4 ns |
| d60_rl150 tt | xramp.xopbn | nfet_01v8 | GS 2.05 V, GD 2.05 V, DS 2.03 V, BD 2.03 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgna | nfet_01v8 | GD 2.04 V, DS 2.05 V, BD 2.04 V | 40.409 us | 1875.4 ns |
| d60_rl150 tt | xramp.xblgc | pfet_01v8 | GD 2.03 V, DS 2.05 V, BD 2.05 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xramp.xblgd | pfet_01v8 | GD 2.04 V, DS 2.05 V, BD 2.05 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xramp.xstf | pfet_01v8 | GS 2.05 V, GD 2.05 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgnb | nfet_01v8 | GS 2.05 V, GD 2.05 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xdrive.xdeadtime.xbfn | nfet_01v8 | GD 2.05 V, DS 2.05 V, BD 2.05 V | 49.443 us | 3.6 ns |
| d60_rl150 tt | xdrive.xdeadtime.xbsn | nfet_01v8 | GS 2.05 V, GD 2.05 V | 49.443 us | 3.6 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdpin | nfet_01v8 | GD 2.04 V, DS 2.05 V, BD 2.05 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xramp.xdb2n | nfet_01v8 | GD 2.05 V, DS 2.05 V, BD 2.05 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xramp.xdis | nfet_01v8 | GS 2.05 V, GD 2.01 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xramp.xongb | nfet_01v8 | GS 2.05 V, GD 2.05 V | 49.443 us | 1.4 ns |
| d60_rl150 tt | xramp.xonbn | nfet_01v8 | GS 2.03 V, GD 2.05 V, DS 2.05 V, BD 2.05 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xramp.xblbn | nfet_01v8 | GD 2.05 V, DS 2.05 V, BD 2.05 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xramp.xblgb | nfet_01v8 | GS 2.05 V, GD 2.05 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xramp.xdb1p | pfet_01v8 | GD 2.03 V, DS 2.05 V, BD 2.05 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xramp.xdb2p | pfet_01v8 | GS 2.05 V, GD 2.05 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xramp.xopga | nfet_01v8 | GD 2.02 V, DS 2.03 V, BD 2.05 V | 49.443 us | 2.7 ns |
| d60_rl150 tt | xramp.xonga | nfet_01v8 | GD 2.04 V, DS 2.05 V, BD 2.05 V | 49.443 us | 2.6 ns |
| d60_rl150 tt | xramp.xshb | nfet_01v8 | GS 2.05 V, GD 2.04 V | 49.443 us | 2.6 ns |
| d60_rl150 tt | xramp.xbkd | pfet_01v8 | GS 2.05 V, GD 2.04 V | 49.443 us | 2.6 ns |
| d60_rl150 tt | xramp.xshc | pfet_01v8 | GD 2.04 V, DS 2.05 V, BD 2.05 V | 49.443 us | 2.6 ns |
| d60_rl150 tt | xramp.xshd | pfet_01v8 | GD 2.04 V, DS 2.05 V, BD 2.05 V | 49.443 us | 2.6 ns |
| d60_rl150 tt | xramp.xstc | pfet_01v8 | GS 2.05 V, GD 2.04 V | 49.443 us | 2.6 ns |
| d60_rl150 tt | xramp.xlbd | pfet_01v8 | GS 2.05 V, GD 2.03 V | 49.443 us | 4.6 ns |
| d60_rl150 tt | xramp.xlqc | pfet_01v8 | GD 2.04 V, DS 2.05 V, BD 2.05 V | 49.443 us | 5.1 ns |
| d60_rl150 tt | xramp.xlqd | pfet_01v8 | GD 2.03 V, DS 2.05 V, BD 2.05 V | 49.443 us | 4.6 ns |
| d60_rl150 tt | xdrive.xdriver.xmn1p | pfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 49.443 us | 6.6 ns |
| d60_rl150 tt | xdrive.xdriver.xmn2p | pfet_01v8 | GS 2.04 V, GD 2.04 V | 49.443 us | 5.3 ns |
| d60_rl150 tt | xramp.xsha | nfet_01v8 | GS 2.04 V, GD 2.04 V | 49.443 us | 2.5 ns |
| d60_rl150 tt | xramp.xob2n | nfet_01v8 | GS 2.04 V, GD 2.04 V | 49.443 us | 5.2 ns |
| d60_rl150 tt | xcore.xsync_n.xp3 | pfet_01v8 | GS 2.02 V, GD 2.01 V, DS 2.04 V, BD 2.04 V | 49.443 us | 1.2 ns |
| d60_rl150 tt | xramp.xongc | pfet_01v8 | GS 2.04 V, GD 2.04 V | 49.443 us | 1.3 ns |
| d60_rl150 tt | xramp.xopap | pfet_01v8 | GS 2.04 V, GD 2.04 V, DS 2.03 V, BD 2.03 V | 49.443 us | 1.2 ns |
| d60_rl150 tt | xramp.xopp | pfet_01v8 | GD 2.01 V, DS 1.99 V, BD 2.04 V | 49.443 us | 1.1 ns |
| d60_rl150 tt | xramp.xbka | nfet_01v8 | GS 2.00 V, GD 2.04 V, DS 2.04 V, BD 2.04 V | 49.443 us | 2.5 ns |
| d60_rl150 tt | xramp.xbkb | nfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 49.443 us | 2.0 ns |
| d60_rl150 tt | xramp.xrsa | nfet_01v8 | GS 2.04 V, GD 2.04 V, DS 2.00 V, BD 2.00 V | 49.443 us | 2.4 ns |
| d60_rl150 tt | xdrive.xdriver.xmn1n | nfet_01v8 | GS 2.04 V, GD 2.04 V | 49.443 us | 6.6 ns |
| d60_rl150 tt | xramp.xe1jn | nfet_01v8 | GS 2.04 V, GD 2.04 V | 49.443 us | 2.4 ns |
| d60_rl150 tt | xdrive.xdriver.xmn2n | nfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 49.443 us | 5.3 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdpip | pfet_01v8 | GS 2.04 V, GD 2.04 V | 49.443 us | 2.0 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdpp | pfet_01v8 | GD 2.01 V, DS 2.04 V, BD 2.04 V | 49.443 us | 2.0 ns |
| d60_rl150 tt | xramp.xe1in | nfet_01v8 | GD 1.99 V, DS 2.04 V, BD 2.04 V | 49.443 us | 2.3 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgpin | nfet_01v8 | GS 2.04 V, GD 2.04 V | 49.443 us | 2.3 ns |
| d60_rl150 tt | xcore.xsync_p.xp2 | pfet_01v8 | GS 2.00 V, GD 1.98 V, DS 2.03 V, BD 2.03 V | 49.443 us | 0.9 ns |
| d60_rl150 tt | xcore.xsync_p.xp3 | pfet_01v8 | GS 2.03 V, GD 2.01 V, DS 2.02 V, BD 2.02 V | 49.443 us | 1.2 ns |
| d60_rl150 tt | xramp.xdb1n | nfet_01v8 | GS 2.03 V, GD 2.03 V | 49.443 us | 1.7 ns |
| d60_rl150 tt | xramp.xongd | pfet_01v8 | GS 2.03 V, GD 2.03 V | 52.446 us | 1.3 ns |
| d60_rl150 tt | xramp.xonan | nfet_01v8 | GD 2.02 V, DS 2.03 V, BD 2.03 V | 52.446 us | 1.3 ns |
| d60_rl150 tt | xramp.xopgb | nfet_01v8 | GS 2.03 V, GD 2.03 V | 52.446 us | 1.3 ns |
| d60_rl150 tt | xramp.xblga | nfet_01v8 | GS 2.03 V, GD 2.03 V | 49.443 us | 1.6 ns |
| d60_rl150 tt | xramp.xlqb | nfet_01v8 | GS 2.03 V, GD 2.03 V | 49.443 us | 2.0 ns |
| d60_rl150 tt | xramp.xopgc | pfet_01v8 | GS 2.02 V, GD 2.02 V | 52.446 us | 1.2 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdnp | pfet_01v8 | GS 2.02 V | 49.443 us | 0.3 ns |
| d60_rl150 tt | xramp.xonp | pfet_01v8 | GD 2.00 V, BD 2.02 V | 52.446 us | 1.0 ns |
| d60_rl150 tt | xcore.xsync_n.xp2 | pfet_01v8 | GS 2.02 V, GD 1.99 V, DS 2.02 V, BD 2.02 V | 52.446 us | 1.0 ns |
| d60_rl150 tt | xcore.xsync_n.xp1 | pfet_01v8 | GS 2.00 V, DS 2.02 V, BD 2.02 V | 49.443 us | 0.4 ns |
| d60_rl150 tt | xcore.xsync_p.xmh | pfet_01v8 | GD 1.99 V, BD 2.02 V | 49.443 us | 0.2 ns |
| d60_rl150 tt | xcore.xsync_p.xp1 | pfet_01v8 | GS 2.02 V, DS 2.00 V, BD 2.00 V | 49.443 us | 0.3 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdpn | nfet_01v8 | GS 2.01 V, GD 2.01 V | 49.443 us | 0.6 ns |
| d60_rl150 tt | xcore.xsync_p.xn3 | nfet_01v8 | GS 2.00 V, GD 2.01 V, DS 2.01 V, BD 2.01 V | 49.443 us | 0.7 ns |
| d60_rl150 tt | xramp.xsrc6 | pfet_01v8 | BD 2.01 V | 49.443 us | 0.2 ns |
| d60_rl150 tt | xcore.xsync_n.xn2 | nfet_01v8 | GD 1.99 V, DS 2.01 V, BD 2.01 V | 49.443 us | 0.4 ns |
| d60_rl150 tt | xcore.xsync_n.xn3 | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.00 V, BD 2.00 V | 49.443 us | 0.8 ns |
| d60_rl150 tt | xramp.xopn | nfet_01v8 | GS 2.01 V, GD 2.01 V | 49.443 us | 0.4 ns |
| d60_rl150 tt | xramp.xrsb | nfet_01v8 | GD 2.00 V, DS 2.00 V, BD 2.00 V | 10.404 us | 0.5 ns |
| d60_rl150 tt | xramp.xrqa | nfet_01v8 | DS 2.00 V, BD 2.00 V | 10.404 us | 0.5 ns |
| d60_rl150 tt | xramp.xrqb | nfet_01v8 | GD 2.00 V, DS 2.00 V, BD 2.00 V | 10.404 us | 0.5 ns |
| d60_rl150 tt | xcore.xsync_n.xmh | pfet_01v8 | GD 1.98 V, BD 2.00 V | 52.446 us | 0.3 ns |
| d60_rl150 tt | xcore.xsync_p.xn2 | nfet_01v8 | GD 1.98 V, DS 2.00 V, BD 2.00 V | 52.446 us | 0.4 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdnin | nfet_01v8 | GS 1.99 V, GD 2.00 V | 49.443 us | 0.6 ns |
| d60_rl150 tt | xramp.xe1b | pfet_01v8 | BD 2.00 V | 49.443 us | 0.1 ns |
| d60_rl150 tt | xramp.xe1ip | pfet_01v8 | GS 2.00 V, GD 1.99 V | 49.443 us | 0.1 ns |
| d60_rl150 tt | xramp.xonn | nfet_01v8 | GS 2.00 V, GD 2.00 V | 52.446 us | 0.3 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdnn | nfet_01v8 | DS 1.99 V, BD 1.99 V | 49.443 us | 0.6 ns |
| d60_rl150 ff_hot | xswitches.xmn | nfet_g5v0d10v5 | GD 6.11 V | 51.410 us | 191.3 ns |
| d60_rl150 ff_hot | xswitches.xmp | pfet_g5v0d10v5 | GD 5.72 V | 52.841 us | 2.6 ns |
| d60_rl150 ff_hot | xswitches.xmwg | pfet_g5v0d10v5 | GS 5.72 V | 52.841 us | 2.6 ns |
| d60_rl150 ff_hot | xswitches.xmwl | pfet_g5v0d10v5 | GS 5.71 V | 52.841 us | 2.1 ns |
| d60_rl150 ff_hot | xswitches.xmwo | pfet_g5v0d10v5 | GS 5.71 V | 52.841 us | 2.1 ns |
| d60_rl150 ff_hot | xramp.xbln | nfet_01v8 | GS 2.00 V, GD 2.04 V, DS 2.04 V, BS 3.28 V, BD 2.04 V | 31.356 us | 3028.2 ns |
| d60_rl150 ff_hot | xramp.xbls | nfet_01v8 | GD 2.42 V, DS 3.28 V, BD 3.28 V | 31.356 us | 7.7 ns |
| d60_rl150 ff_hot | xramp.xstb | nfet_01v8 | GS 2.41 V, GD 2.41 V | 12.411 us | 26661.6 ns |
| d60_rl150 ff_hot | xramp.xsta | nfet_01v8 | GS 2.12 V, GD 2.25 V, DS 2.41 V, BD 2.25 V | 12.411 us | 24776.2 ns |
| d60_rl150 ff_hot | xramp.xlba | nfet_01v8 | GS 2.12 V, GD 2.23 V, DS 2.39 V, BS 2.23 V, BD 2.23 V | 51.410 us | 16000.2 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmn3p | pfet_01v8 | GS 2.09 V, GD 2.36 V, DS 2.37 V, BD 2.37 V | 55.870 us | 16776.8 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xsnp | pfet_01v8 | GS 2.37 V, GD 2.34 V, DS 2.14 V, BD 2.14 V | 55.870 us | 36018.5 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmn3n | nfet_01v8 | GS 2.24 V, GD 2.36 V, DS 2.01 V, BD 2.01 V | 55.870 us | 21516.6 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xsnn | nfet_01v8 | GS 2.01 V, GD 2.34 V, DS 2.13 V, BD 2.13 V | 55.870 us | 36018.5 ns |
| d60_rl150 ff_hot | xramp.xlqb | nfet_01v8 | GS 2.23 V, GD 2.34 V, DS 2.31 V, BD 2.31 V | 7.740 us | 19314.5 ns |
| d60_rl150 ff_hot | xramp.xlqa | nfet_01v8 | GS 2.24 V, GD 2.24 V, DS 2.28 V, BS 2.31 V, BD 2.12 V | 43.743 us | 16141.1 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpa | nfet_01v8 | GS 2.03 V, GD 2.12 V, DS 2.27 V, BD 2.24 V | 9.761 us | 31322.9 ns |
| d60_rl150 ff_hot | xramp.xlbb | nfet_01v8 | GS 2.12 V, GD 2.26 V, DS 2.23 V, BD 2.23 V | 31.356 us | 2344.9 ns |
| d60_rl150 ff_hot | xbridge.xmfo | nfet_01v8 | BD 2.25 V | 51.410 us | 20306.1 ns |
| d60_rl150 ff_hot | xramp.xenn | nfet_01v8 | GS 2.25 V, GD 2.25 V, DS 1.98 V, BD 1.98 V | 51.410 us | 26090.8 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpip | pfet_01v8 | GS 2.03 V, GD 2.24 V, DS 2.25 V, BD 2.25 V | 51.410 us | 15953.4 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xbfp | pfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.12 V, BD 2.12 V | 51.410 us | 16315.2 ns |
| d60_rl150 ff_hot | xramp.xob2p | pfet_01v8 | GS 2.12 V, GD 2.24 V, DS 2.25 V, BD 2.25 V | 51.410 us | 16161.8 ns |
| d60_rl150 ff_hot | xramp.xbka | nfet_01v8 | GS 2.24 V, GD 2.24 V, DS 2.25 V, BD 2.25 V | 17.360 us | 19892.2 ns |
| d60_rl150 ff_hot | xramp.xbkb | nfet_01v8 | GS 2.12 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 17.360 us | 273.9 ns |
| d60_rl150 ff_hot | xramp.xrsa | nfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.24 V, BD 2.24 V | 17.360 us | 18948.4 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdnip | pfet_01v8 | GS 2.11 V, GD 2.20 V, DS 2.25 V, BD 2.25 V | 51.410 us | 13894.0 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpd | pfet_01v8 | GS 2.25 V, GD 2.24 V, DS 2.03 V, BD 2.03 V | 51.410 us | 15743.7 ns |
| d60_rl150 ff_hot | xramp.xlbd | pfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.12 V, BD 2.12 V | 20.351 us | 15942.4 ns |
| d60_rl150 ff_hot | xramp.xlqd | pfet_01v8 | GS 2.12 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 20.351 us | 15942.4 ns |
| d60_rl150 ff_hot | xramp.xopbp | pfet_01v8 | GS 2.24 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 51.410 us | 17666.1 ns |
| d60_rl150 ff_hot | xramp.xopgd | pfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.12 V, BD 2.12 V | 51.410 us | 11189.4 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xbsp | pfet_01v8 | GS 2.12 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 51.410 us | 16091.1 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgnc | pfet_01v8 | GS 2.25 V, GD 2.24 V, DS 2.09 V, BD 2.09 V | 51.410 us | 15981.4 ns |
| d60_rl150 ff_hot | xramp.xlbc | pfet_01v8 | GS 2.25 V, GD 2.23 V, DS 2.12 V, BD 2.12 V | 51.410 us | 1118.3 ns |
| d60_rl150 ff_hot | xramp.xrsc | pfet_01v8 | GS 2.24 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 51.410 us | 16026.8 ns |
| d60_rl150 ff_hot | xramp.xblgc | pfet_01v8 | GS 2.12 V, GD 2.23 V, DS 2.25 V, BD 2.25 V | 51.410 us | 4824.7 ns |
| d60_rl150 ff_hot | xramp.xblgd | pfet_01v8 | GS 1.99 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 51.410 us | 14945.1 ns |
| d60_rl150 ff_hot | xramp.xstf | pfet_01v8 | GS 2.25 V, GD 2.24 V, DS 2.14 V, BD 2.14 V | 51.410 us | 4657.7 ns |
| d60_rl150 ff_hot | xramp.xopga | nfet_01v8 | GS 2.11 V, GD 2.24 V, DS 2.24 V, BD 2.25 V | 51.410 us | 26857.2 ns |
| d60_rl150 ff_hot | xramp.xonap | pfet_01v8 | GS 2.24 V, GD 2.23 V, DS 2.25 V, BD 2.25 V | 51.410 us | 15395.4 ns |
| d60_rl150 ff_hot | xramp.xonbp | pfet_01v8 | GS 2.25 V, GD 2.24 V, DS 2.24 V, BD 2.24 V | 51.410 us | 17955.4 ns |
| d60_rl150 ff_hot | xramp.xopan | nfet_01v8 | GS 2.01 V, GD 2.24 V, DS 2.25 V, BD 2.25 V | 51.410 us | 15543.2 ns |
| d60_rl150 ff_hot | xramp.xopbn | nfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.24 V, BD 2.24 V | 51.410 us | 17666.1 ns |
| d60_rl150 ff_hot | xramp.xlqc | pfet_01v8 | GS 2.14 V, GD 2.24 V, DS 2.25 V, BD 2.25 V | 51.410 us | 15816.9 ns |
| d60_rl150 ff_hot | xramp.xob1p | pfet_01v8 | GS 2.25 V, GD 2.24 V, DS 2.12 V, BD 2.12 V | 51.410 us | 16148.9 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xbfn | nfet_01v8 | GS 2.12 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 51.410 us | 16315.2 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xbsn | nfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.12 V, BD 2.12 V | 51.410 us | 16091.1 ns |
| d60_rl150 ff_hot | xramp.xdb2n | nfet_01v8 | GS 2.12 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 51.410 us | 23260.7 ns |
| d60_rl150 ff_hot | xramp.xdb2p | pfet_01v8 | GS 2.25 V, GD 2.25 V, DS 2.12 V, BD 2.12 V | 51.410 us | 23260.7 ns |
| d60_rl150 ff_hot | xramp.xenp | pfet_01v8 | GS 1.98 V, GD 2.25 V, DS 2.25 V, BD 2.25 V | 51.410 us | 16730.7 ns |
| d60_rl150 ff_hot | xramp.xrsd | pfet_01v8 | GS 2.25 V, GD 2.25 V | 51.410 us | 16145.7 ns |
| d60_rl150 ff_hot | xramp.xe1jp | pfet_01v8 | GD 2.24 V, DS 2.25 V, BD 2.25 V | 51.410 us | 16164.2 ns |
| d60_rl150 ff_hot | xramp.xrqd | pfet_01v8 | GS 2.25 V, GD 2.24 V | 51.410 us | 16222.1 ns |
| d60_rl150 ff_hot | xramp.xblbn | nfet_01v8 | GS 1.99 V, GD 2.24 V, DS 2.25 V, BD 2.25 V | 51.410 us | 10781.3 ns |
| d60_rl150 ff_hot | xramp.xblgb | nfet_01v8 | GS 2.25 V, GD 2.24 V | 51.410 us | 6445.3 ns |
| d60_rl150 ff_hot | xramp.xonga | nfet_01v8 | GS 2.09 V, GD 2.24 V, DS 2.25 V, BD 2.25 V | 51.410 us | 24878.4 ns |
| d60_rl150 ff_hot | xramp.xshb | nfet_01v8 | GS 2.25 V, GD 2.24 V | 51.410 us | 24878.4 ns |
| d60_rl150 ff_hot | xramp.xdb1p | pfet_01v8 | GS 2.12 V, GD 2.24 V, DS 2.25 V, BD 2.25 V | 51.410 us | 16147.9 ns |
| d60_rl150 ff_hot | xramp.xonbn | nfet_01v8 | GS 2.24 V, GD 2.24 V, DS 2.25 V, BD 2.25 V | 51.410 us | 17955.4 ns |
| d60_rl150 ff_hot | xramp.xongb | nfet_01v8 | GS 2.25 V, GD 2.25 V | 51.410 us | 12289.7 ns |
| d60_rl150 ff_hot | xramp.xstc | pfet_01v8 | GS 2.24 V, GD 2.25 V, DS 2.14 V, BD 2.14 V | 51.410 us | 16535.0 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgnb | nfet_01v8 | GS 2.25 V, GD 2.25 V | 51.410 us | 2343.0 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdpin | nfet_01v8 | GS 2.04 V, GD 2.23 V, DS 2.25 V, BD 2.25 V | 51.410 us | 15807.9 ns |
| d60_rl150 ff_hot | xramp.xshd | pfet_01v8 | GS 2.09 V, GD 2.25 V, DS 2.24 V, BD 2.24 V | 51.410 us | 19273.1 ns |
| d60_rl150 ff_hot | xramp.xdis | nfet_01v8 | GS 2.25 V, GD 2.22 V | 51.410 us | 15983.0 ns |
| d60_rl150 ff_hot | xramp.xsha | nfet_01v8 | GS 2.24 V, GD 2.25 V, DS 2.12 V, BD 2.12 V | 51.410 us | 20926.9 ns |
| d60_rl150 ff_hot | xramp.xshc | pfet_01v8 | GS 2.12 V, GD 2.25 V, DS 2.24 V, BD 2.24 V | 51.410 us | 19825.7 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgna | nfet_01v8 | GS 2.09 V, GD 2.24 V, DS 2.24 V, BD 2.25 V | 51.410 us | 20302.5 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmn1n | nfet_01v8 | GS 2.25 V, GD 2.24 V, DS 2.09 V, BD 2.09 V | 51.410 us | 16135.8 ns |
| d60_rl150 ff_hot | xramp.xob1n | nfet_01v8 | GS 2.12 V, GD 2.24 V, DS 2.24 V, BD 2.24 V | 51.410 us | 16148.9 ns |
| d60_rl150 ff_hot | xramp.xob2n | nfet_01v8 | GS 2.24 V, GD 2.24 V, DS 2.12 V, BD 2.12 V | 51.410 us | 16161.8 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xp3 | pfet_01v8 | GS 2.23 V, GD 2.21 V, DS 2.24 V, BD 2.24 V | 51.410 us | 16500.2 ns |
| d60_rl150 ff_hot | xramp.xongc | pfet_01v8 | GS 2.24 V, GD 2.24 V, DS 2.09 V, BD 2.09 V | 51.410 us | 10206.5 ns |
| d60_rl150 ff_hot | xramp.xbkd | pfet_01v8 | GS 2.24 V, GD 2.24 V | 51.410 us | 16535.0 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmn1p | pfet_01v8 | GS 2.09 V, GD 2.24 V, DS 2.24 V, BD 2.24 V | 51.410 us | 16063.6 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmn2p | pfet_01v8 | GS 2.24 V, GD 2.24 V, DS 2.09 V, BD 2.09 V | 51.410 us | 16217.3 ns |
| d60_rl150 ff_hot | xramp.xe1jn | nfet_01v8 | GS 2.24 V, GD 2.24 V, DS 2.15 V, BD 2.15 V | 51.410 us | 19436.5 ns |
| d60_rl150 ff_hot | xramp.xe1in | nfet_01v8 | GD 2.15 V, DS 2.24 V, BD 2.24 V | 51.410 us | 19436.5 ns |
| d60_rl150 ff_hot | xramp.xblap | pfet_01v8 | GD 2.04 V, DS 2.24 V, BD 2.24 V | 51.410 us | 2197.0 ns |
| d60_rl150 ff_hot | xramp.xblbp | pfet_01v8 | GS 2.24 V, GD 2.24 V, DS 1.99 V, BD 1.99 V | 51.410 us | 10784.6 ns |
| d60_rl150 ff_hot | xramp.xopap | pfet_01v8 | GS 2.24 V, GD 2.24 V, DS 2.24 V, BD 2.24 V | 51.410 us | 15543.2 ns |
| d60_rl150 ff_hot | xramp.xopp | pfet_01v8 | GS 2.04 V, GD 2.21 V, DS 2.18 V, BD 2.24 V | 51.410 us | 15556.8 ns |
| d60_rl150 ff_hot | xramp.xongd | pfet_01v8 | GS 2.24 V, GD 2.24 V, DS 2.09 V, BD 2.09 V | 12.411 us | 9994.1 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmn2n | nfet_01v8 | GS 2.09 V, GD 2.24 V, DS 2.24 V, BD 2.24 V | 51.410 us | 16217.3 ns |
| d60_rl150 ff_hot | xramp.xrsb | nfet_01v8 | GS 1.98 V, GD 2.24 V, DS 2.24 V, BD 2.24 V | 12.411 us | 18948.4 ns |
| d60_rl150 ff_hot | xramp.xonan | nfet_01v8 | GS 2.02 V, GD 2.23 V, DS 2.24 V, BD 2.24 V | 12.411 us | 15395.4 ns |
| d60_rl150 ff_hot | xramp.xbkc | pfet_01v8 | GS 2.21 V, GD 2.24 V, DS 2.24 V, BD 2.24 V | 12.411 us | 16162.1 ns |
| d60_rl150 ff_hot | xramp.xopgb | nfet_01v8 | GS 2.24 V, GD 2.24 V | 12.411 us | 11170.4 ns |
| d60_rl150 ff_hot | xramp.xrqa | nfet_01v8 | GD 2.20 V, DS 2.24 V, BD 2.24 V | 12.411 us | 19892.2 ns |
| d60_rl150 ff_hot | xramp.xrqb | nfet_01v8 | GS 2.15 V, GD 2.24 V, DS 2.24 V, BD 2.24 V | 12.411 us | 19892.2 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xp3 | pfet_01v8 | GS 2.23 V, GD 2.21 V, DS 2.24 V, BD 2.24 V | 12.411 us | 16444.3 ns |
| d60_rl150 ff_hot | xramp.xopgc | pfet_01v8 | GS 2.24 V, GD 2.24 V, DS 2.12 V, BD 2.12 V | 12.411 us | 8995.4 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpin | nfet_01v8 | GS 2.24 V, GD 2.24 V, DS 2.04 V, BD 2.04 V | 51.410 us | 15953.4 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdpip | pfet_01v8 | GS 2.24 V, GD 2.23 V, DS 2.12 V, BD 2.12 V | 51.410 us | 15807.9 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdpp | pfet_01v8 | GS 2.12 V, GD 2.21 V, DS 2.24 V, BD 2.24 V | 51.410 us | 16018.1 ns |
| d60_rl150 ff_hot | xramp.xdb1n | nfet_01v8 | GS 2.23 V, GD 2.24 V, DS 2.12 V, BD 2.12 V | 51.410 us | 16147.9 ns |
| d60_rl150 ff_hot | xramp.xonp | pfet_01v8 | GS 2.04 V, GD 2.21 V, DS 2.18 V, BD 2.24 V | 12.411 us | 15481.4 ns |
| d60_rl150 ff_hot | xramp.xblga | nfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.12 V, BD 2.12 V | 51.410 us | 13131.6 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xp2 | pfet_01v8 | GS 2.21 V, GD 2.20 V, DS 2.23 V, BD 2.23 V | 51.410 us | 19676.2 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xp2 | pfet_01v8 | GS 2.21 V, GD 2.19 V, DS 2.23 V, BD 2.23 V | 12.411 us | 19758.5 ns |
| d60_rl150 ff_hot | xramp.xsrc6 | pfet_01v8 | DS 1.99 V, BD 2.22 V | 51.410 us | 14730.7 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xn3 | nfet_01v8 | GS 2.21 V, GD 2.21 V, DS 2.22 V, BD 2.22 V | 12.411 us | 16500.2 ns |
| d60_rl150 ff_hot | xramp.xrqc | pfet_01v8 | GS 2.21 V, GD 2.20 V, DS 2.19 V, BD 2.22 V | 51.410 us | 15955.8 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xn3 | nfet_01v8 | GS 2.21 V, GD 2.21 V, DS 2.22 V, BD 2.22 V | 51.410 us | 16444.3 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xn2 | nfet_01v8 | GS 2.15 V, GD 2.20 V, DS 2.21 V, BD 2.21 V | 12.411 us | 19676.2 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdpn | nfet_01v8 | GS 2.21 V, GD 2.21 V, DS 2.04 V, BD 2.04 V | 51.410 us | 16018.1 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xmh | pfet_01v8 | GS 2.11 V, GD 2.19 V, DS 2.15 V, BD 2.21 V | 51.410 us | 701.5 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xp1 | pfet_01v8 | GS 2.21 V, GD 2.14 V, DS 2.21 V, BD 2.21 V | 51.410 us | 8763.5 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xn2 | nfet_01v8 | GS 2.15 V, GD 2.19 V, DS 2.21 V, BD 2.21 V | 51.410 us | 19758.5 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xp1 | pfet_01v8 | GS 2.21 V, GD 2.14 V, DS 2.21 V, BD 2.21 V | 51.410 us | 9814.4 ns |
| d60_rl150 ff_hot | xramp.xonn | nfet_01v8 | GS 2.21 V, GD 2.21 V, DS 2.02 V, BD 2.02 V | 12.411 us | 15481.4 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xmh | pfet_01v8 | GS 2.11 V, GD 2.20 V, DS 2.15 V, BD 2.21 V | 12.411 us | 648.0 ns |
| d60_rl150 ff_hot | xcore.xcomp.xp1 | pfet_01v8 | GD 2.07 V, DS 2.21 V, BD 2.21 V | 12.411 us | 27496.4 ns |
| d60_rl150 ff_hot | xramp.xopn | nfet_01v8 | GS 2.21 V, GD 2.21 V, DS 2.01 V, BD 2.01 V | 51.410 us | 15556.8 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdnin | nfet_01v8 | GS 2.20 V, GD 2.20 V, DS 2.12 V, BD 2.12 V | 12.411 us | 15781.5 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdnn | nfet_01v8 | GS 2.12 V, GD 2.12 V, DS 2.19 V, BD 2.20 V | 12.411 us | 16865.5 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xn1 | nfet_01v8 | GS 2.11 V, GD 2.14 V, DS 2.15 V, BD 2.15 V | 51.410 us | 14487.7 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xn1 | nfet_01v8 | GS 2.11 V, GD 2.14 V, DS 2.15 V, BD 2.15 V | 12.411 us | 13925.2 ns |
| d60_rl150 ff_hot | xramp.xe1b | pfet_01v8 | BD 2.15 V | 51.410 us | 18224.4 ns |
| d60_rl150 ff_hot | xramp.xe1ip | pfet_01v8 | GS 2.15 V, GD 2.15 V | 51.410 us | 18224.4 ns |
| d60_rl150 ff_hot | xramp.xstd | pfet_01v8 | GS 1.98 V, GD 2.14 V, DS 2.14 V, BD 2.14 V | 45.766 us | 829.1 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdnp | pfet_01v8 | GS 2.14 V, GD 2.12 V, DS 2.11 V, BD 2.11 V | 51.409 us | 16865.5 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpc | pfet_01v8 | GS 2.12 V, GD 2.12 V, DS 2.03 V, BD 2.03 V | 7.740 us | 15585.1 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpb | nfet_01v8 | GS 2.12 V, GD 2.12 V | 52.841 us | 15781.5 ns |
| d60_rl150 ff_hot | xramp.xste | nfet_01v8 | GS 2.12 V, GD 2.12 V | 52.841 us | 13513.1 ns |
| d60_rl150 ff_hot | xramp.xblp | pfet_01v8 | GS 2.12 V, GD 2.04 V | 52.841 us | 1118.3 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgnd | pfet_01v8 | GS 2.12 V, GD 2.11 V, DS 2.09 V, BD 2.09 V | 52.841 us | 15646.6 ns |
| d60_rl150 ff_hot | xcore.xcomp.xm1 | pfet_01v8 | BD 2.09 V | 52.841 us | 7579.4 ns |
| d60_rl150 ff_hot | xcore.xcomp.xm6 | nfet_01v8 | GD 2.05 V, DS 2.07 V, BD 2.07 V | 52.841 us | 36060.6 ns |
| d60_rl150 ff_hot | xcore.xcomp.xn1 | nfet_01v8 | GS 2.07 V, GD 2.07 V | 52.841 us | 36060.6 ns |
| d60_rl150 ff_hot | xramp.xblan | nfet_01v8 | GS 2.04 V, GD 2.04 V, DS 1.99 V, BD 1.99 V | 52.842 us | 9486.7 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xs1 | nfet_01v8 | GS 2.04 V, BS 2.03 V | 51.410 us | 5076.6 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xs1 | nfet_01v8 | GS 2.04 V, BS 2.03 V | 48.418 us | 5091.3 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xm1 | nfet_01v8 | BD 2.03 V | 51.410 us | 5076.6 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xm1 | nfet_01v8 | BD 2.03 V | 48.418 us | 5091.3 ns |

## Every device

The worst voltage of each device over every run. The last column names the run and the terminal pair that come nearest to the device's rating, as a share of it.

| Device | Kind | \|VGS\| | \|VGD\| | \|VDS\| | \|VBS\| | \|VBD\| | Nearest its rating |
|---|---|---|---|---|---|---|---|
| xbias.xmn1 | nfet_01v8 | 0.92 | 0.00 | 0.92 |  | 0.92 | 46%, GS in d40_rl50 ss_cold |
| xbias.xmn2 | nfet_01v8 | 0.92 | 0.72 | 0.93 |  | 0.93 | 47%, DS in d60_rl150 ff_hot |
| xbridge.xmbs | nfet_01v8 | 0.92 | 0.56 | 1.18 |  | 1.18 | 59%, DS in d60_rl150 ff_hot |
| xbridge.xmfo | nfet_01v8 | 0.76 | 1.21 | 1.78 | 0.79 | 2.25 | 114%, BD in d60_rl150 ff_hot |
| xbridge.xmfs | nfet_01v8 | 0.70 | 0.00 | 0.70 | 0.75 | 1.45 | 73%, BD in d60_rl150 ss_cold |
| xbridge.xmsn | nfet_01v8 | 0.92 | 1.05 | 1.37 |  | 1.37 | 69%, DS in d60_rl150 ff_hot |
| xbridge.xmsp | nfet_01v8 | 0.92 | 1.06 | 1.37 |  | 1.37 | 69%, DS in d60_rl150 ff_hot |
| xbridge.xmzsn | nfet_01v8 | 0.92 | 0.93 | 1.23 |  | 1.23 | 62%, DS in d60_rl150 ff_hot |
| xbridge.xmzsp | nfet_01v8 | 0.92 | 0.93 | 1.23 |  | 1.23 | 62%, DS in d60_rl150 ff_hot |
| xcore.x42 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d40_rl50 tt |
| xcore.x68 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d40_rl50 tt |
| xcore.x69 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d40_rl50 tt |
| xcore.x77 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d40_rl50 tt |
| xcore.xcomp.xm3 | nfet_01v8 | 0.95 | 0.00 | 0.95 |  | 0.95 | 48%, GS in d60_rl150 tt |
| xcore.xcomp.xm4 | nfet_01v8 | 0.95 | 0.88 | 0.87 |  | 0.87 | 48%, GS in d60_rl150 tt |
| xcore.xcomp.xm6 | nfet_01v8 | 0.87 | 2.05 | 2.07 |  | 2.07 | 105%, DS in d60_rl150 ff_hot |
| xcore.xcomp.xmb | nfet_01v8 | 0.92 | 0.67 | 1.00 |  | 1.00 | 50%, DS in d60_rl150 ff_hot |
| xcore.xcomp.xn1 | nfet_01v8 | 2.07 | 2.07 | 1.94 |  | 1.94 | 105%, GS in d60_rl150 ff_hot |
| xcore.xsync_n.xm1 | nfet_01v8 | 0.77 | 0.00 | 0.77 | 1.47 | 2.03 | 103%, BD in d60_rl150 ff_hot |
| xcore.xsync_n.xm2 | nfet_01v8 | 1.59 | 1.59 | 1.35 |  | 1.35 | 80%, GS in d60_rl150 ff_hot |
| xcore.xsync_n.xmb | nfet_01v8 | 0.92 | 0.69 | 0.98 |  | 0.98 | 49%, DS in d60_rl150 ff_hot |
| xcore.xsync_n.xn1 | nfet_01v8 | 2.11 | 2.14 | 2.15 |  | 2.15 | 109%, DS in d60_rl150 ff_hot |
| xcore.xsync_n.xn2 | nfet_01v8 | 2.15 | 2.19 | 2.21 |  | 2.21 | 112%, DS in d60_rl150 ff_hot |
| xcore.xsync_n.xn3 | nfet_01v8 | 2.21 | 2.21 | 2.22 |  | 2.22 | 112%, DS in d60_rl150 ff_hot |
| xcore.xsync_n.xs1 | nfet_01v8 | 2.04 | 1.82 | 0.53 | 2.03 | 1.59 | 103%, GS in d60_rl150 ff_hot |
| xcore.xsync_p.xm1 | nfet_01v8 | 0.77 | 0.00 | 0.77 | 1.46 | 2.03 | 103%, BD in d60_rl150 ff_hot |
| xcore.xsync_p.xm2 | nfet_01v8 | 1.59 | 1.59 | 1.37 |  | 1.37 | 80%, GS in d60_rl150 ff_hot |
| xcore.xsync_p.xmb | nfet_01v8 | 0.92 | 0.69 | 0.97 |  | 0.97 | 49%, DS in d60_rl150 ff_hot |
| xcore.xsync_p.xn1 | nfet_01v8 | 2.11 | 2.14 | 2.15 |  | 2.15 | 109%, DS in d60_rl150 ff_hot |
| xcore.xsync_p.xn2 | nfet_01v8 | 2.15 | 2.20 | 2.21 |  | 2.21 | 112%, DS in d60_rl150 ff_hot |
| xcore.xsync_p.xn3 | nfet_01v8 | 2.21 | 2.21 | 2.22 |  | 2.22 | 112%, DS in d60_rl150 ff_hot |
| xcore.xsync_p.xs1 | nfet_01v8 | 2.04 | 1.85 | 0.53 | 2.03 | 1.59 | 103%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xbfn | nfet_01v8 | 2.12 | 2.25 | 2.25 |  | 2.25 | 113%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xbsn | nfet_01v8 | 2.25 | 2.25 | 2.12 |  | 2.12 | 113%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdnin | nfet_01v8 | 2.20 | 2.20 | 2.12 |  | 2.12 | 111%, GD in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdnn | nfet_01v8 | 2.12 | 2.12 | 2.19 | 1.17 | 2.20 | 111%, BD in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdns | nfet_01v8 | 0.92 | 0.92 | 1.17 |  | 1.17 | 59%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdpin | nfet_01v8 | 2.04 | 2.23 | 2.25 |  | 2.25 | 113%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdpn | nfet_01v8 | 2.21 | 2.21 | 2.04 | 1.23 | 2.04 | 112%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdps | nfet_01v8 | 0.92 | 0.92 | 1.23 |  | 1.23 | 62%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgna | nfet_01v8 | 2.09 | 2.24 | 2.24 | 1.73 | 2.25 | 113%, BD in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgnb | nfet_01v8 | 2.25 | 2.25 | 1.73 |  | 1.73 | 113%, GD in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpa | nfet_01v8 | 2.03 | 2.12 | 2.27 | 1.67 | 2.24 | 115%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpb | nfet_01v8 | 2.12 | 2.12 | 1.67 |  | 1.67 | 107%, GD in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpin | nfet_01v8 | 2.24 | 2.24 | 2.04 |  | 2.04 | 113%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmn1n | nfet_01v8 | 2.25 | 2.24 | 2.09 |  | 2.09 | 113%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xmn2n | nfet_01v8 | 2.09 | 2.24 | 2.24 |  | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xdrive.xdriver.xmn3n | nfet_01v8 | 2.24 | 2.36 | 2.01 |  | 2.01 | 119%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xsnn | nfet_01v8 | 2.01 | 2.34 | 2.13 |  | 2.13 | 118%, GD in d60_rl150 ff_hot |
| xdrive.xselect.xsdd | nfet_01v8 | 0.92 | 0.65 | 1.29 |  | 1.29 | 65%, DS in d60_rl150 ff_hot |
| xdrive.xselect.xsod | nfet_01v8 | 0.92 | 0.91 | 1.30 |  | 1.30 | 66%, DS in d60_rl150 ff_hot |
| xramp.xbka | nfet_01v8 | 2.24 | 2.24 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xbkb | nfet_01v8 | 2.12 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xblan | nfet_01v8 | 2.04 | 2.04 | 1.99 |  | 1.99 | 103%, GD in d60_rl150 ff_hot |
| xramp.xblbn | nfet_01v8 | 1.99 | 2.24 | 2.25 |  | 2.25 | 113%, DS in d60_rl150 ff_hot |
| xramp.xblga | nfet_01v8 | 2.23 | 2.23 | 2.12 | 2.07 | 2.12 | 113%, GD in d60_rl150 ff_hot |
| xramp.xblgb | nfet_01v8 | 2.25 | 2.24 | 2.07 |  | 2.07 | 113%, GS in d60_rl150 ff_hot |
| xramp.xbln | nfet_01v8 | 2.00 | 2.04 | 2.04 | 3.52 | 2.04 | 178%, BS in d40_rl50 ff_hot |
| xramp.xbls | nfet_01v8 | 0.92 | 2.67 | 3.52 |  | 3.52 | 178%, DS in d40_rl50 ff_hot |
| xramp.xdb1n | nfet_01v8 | 2.23 | 2.24 | 2.12 |  | 2.12 | 113%, GD in d60_rl150 ff_hot |
| xramp.xdb2n | nfet_01v8 | 2.12 | 2.25 | 2.25 |  | 2.25 | 113%, GD in d60_rl150 ff_hot |
| xramp.xdis | nfet_01v8 | 2.25 | 2.22 | 0.57 |  | 0.57 | 113%, GS in d60_rl150 ff_hot |
| xramp.xe1c | nfet_01v8 | 0.89 | 0.00 | 0.89 |  | 0.89 | 45%, GS in d60_rl150 ss_cold |
| xramp.xe1d | nfet_01v8 | 0.89 | 0.89 | 1.10 |  | 1.10 | 56%, DS in d60_rl150 ff_hot |
| xramp.xe1in | nfet_01v8 | 1.10 | 2.15 | 2.24 |  | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xramp.xe1jn | nfet_01v8 | 2.24 | 2.24 | 2.15 |  | 2.15 | 113%, GD in d60_rl150 ff_hot |
| xramp.xenn | nfet_01v8 | 2.25 | 2.25 | 1.98 |  | 1.98 | 114%, GS in d60_rl150 ff_hot |
| xramp.xlba | nfet_01v8 | 2.12 | 2.23 | 2.39 | 2.33 | 2.23 | 121%, DS in d60_rl150 ff_hot |
| xramp.xlbb | nfet_01v8 | 2.12 | 2.38 | 2.33 |  | 2.33 | 120%, GD in d40_rl50 ff_hot |
| xramp.xlqa | nfet_01v8 | 2.24 | 2.24 | 2.28 | 2.31 | 2.12 | 117%, BS in d60_rl150 ff_hot |
| xramp.xlqb | nfet_01v8 | 2.23 | 2.34 | 2.31 |  | 2.31 | 118%, GD in d60_rl150 ff_hot |
| xramp.xob1n | nfet_01v8 | 2.12 | 2.24 | 2.24 |  | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xramp.xob2n | nfet_01v8 | 2.24 | 2.24 | 2.12 |  | 2.12 | 113%, GS in d60_rl150 ff_hot |
| xramp.xonan | nfet_01v8 | 2.02 | 2.23 | 2.24 |  | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xramp.xonbn | nfet_01v8 | 2.24 | 2.24 | 2.25 |  | 2.25 | 113%, DS in d60_rl150 ff_hot |
| xramp.xonga | nfet_01v8 | 2.09 | 2.24 | 2.25 | 1.69 | 2.25 | 113%, BD in d60_rl150 ff_hot |
| xramp.xongb | nfet_01v8 | 2.25 | 2.25 | 1.69 |  | 1.69 | 113%, GS in d60_rl150 ff_hot |
| xramp.xonn | nfet_01v8 | 2.21 | 2.21 | 2.02 | 1.18 | 2.02 | 112%, GS in d60_rl150 ff_hot |
| xramp.xons | nfet_01v8 | 0.92 | 0.92 | 1.18 |  | 1.18 | 60%, DS in d60_rl150 ff_hot |
| xramp.xopan | nfet_01v8 | 2.01 | 2.24 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xopbn | nfet_01v8 | 2.25 | 2.25 | 2.24 |  | 2.24 | 114%, GS in d60_rl150 ff_hot |
| xramp.xopga | nfet_01v8 | 2.11 | 2.24 | 2.24 | 1.68 | 2.25 | 114%, BD in d60_rl150 ff_hot |
| xramp.xopgb | nfet_01v8 | 2.24 | 2.24 | 1.68 |  | 1.68 | 113%, GD in d60_rl150 ff_hot |
| xramp.xopn | nfet_01v8 | 2.21 | 2.21 | 2.01 | 1.21 | 2.01 | 112%, GS in d60_rl150 ff_hot |
| xramp.xops | nfet_01v8 | 0.92 | 0.92 | 1.21 |  | 1.21 | 61%, DS in d60_rl150 ff_hot |
| xramp.xrqa | nfet_01v8 | 1.94 | 2.20 | 2.24 |  | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xramp.xrqb | nfet_01v8 | 2.15 | 2.24 | 2.24 |  | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xramp.xrsa | nfet_01v8 | 2.25 | 2.25 | 2.24 |  | 2.24 | 114%, GS in d60_rl150 ff_hot |
| xramp.xrsb | nfet_01v8 | 1.98 | 2.24 | 2.24 |  | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xramp.xsha | nfet_01v8 | 2.24 | 2.25 | 2.12 | 1.64 | 2.12 | 113%, GD in d60_rl150 ff_hot |
| xramp.xshb | nfet_01v8 | 2.25 | 2.24 | 1.64 |  | 1.64 | 113%, GS in d60_rl150 ff_hot |
| xramp.xsta | nfet_01v8 | 2.12 | 2.25 | 2.41 | 1.53 | 2.25 | 121%, DS in d60_rl150 ff_hot |
| xramp.xstb | nfet_01v8 | 2.41 | 2.41 | 1.53 | 0.25 | 1.53 | 122%, GS in d60_rl150 ff_hot |
| xramp.xste | nfet_01v8 | 2.12 | 2.12 | 0.25 |  | 0.25 | 107%, GD in d60_rl150 ff_hot |
| xbias.xmp1 | pfet_01v8 | 1.43 | 0.00 | 1.43 |  | 1.43 | 72%, GS in d60_rl150 ss_cold |
| xbridge.xmbd | pfet_01v8 | 1.22 | 0.00 | 1.22 |  | 1.22 | 62%, GS in d60_rl150 ss_cold |
| xbridge.xmbm | pfet_01v8 | 1.22 | 1.12 | 1.21 |  | 1.21 | 62%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xm1 | pfet_01v8 | 0.97 | 0.64 | 1.28 | 1.31 | 2.09 | 105%, BD in d60_rl150 ff_hot |
| xcore.xcomp.xm2 | pfet_01v8 | 1.09 | 0.90 | 0.62 | 1.31 | 1.34 | 68%, BD in d60_rl150 ff_hot |
| xcore.xcomp.xm7 | pfet_01v8 | 1.36 | 1.35 | 1.38 |  | 1.38 | 70%, DS in d60_rl150 ss_cold |
| xcore.xcomp.xmr | pfet_01v8 | 1.36 | 0.00 | 1.36 |  | 1.36 | 69%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xmt | pfet_01v8 | 1.36 | 1.13 | 1.31 |  | 1.31 | 69%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xp1 | pfet_01v8 | 1.38 | 2.07 | 2.21 |  | 2.21 | 112%, DS in d60_rl150 ff_hot |
| xcore.xsync_n.xmh | pfet_01v8 | 2.11 | 2.20 | 2.15 | 1.24 | 2.21 | 112%, BD in d60_rl150 ff_hot |
| xcore.xsync_n.xp1 | pfet_01v8 | 2.21 | 2.14 | 2.21 |  | 2.21 | 112%, DS in d60_rl150 ff_hot |
| xcore.xsync_n.xp2 | pfet_01v8 | 2.21 | 2.19 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xcore.xsync_n.xp3 | pfet_01v8 | 2.23 | 2.21 | 2.24 |  | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xcore.xsync_p.xmh | pfet_01v8 | 2.11 | 2.19 | 2.15 | 1.24 | 2.21 | 112%, BD in d60_rl150 ff_hot |
| xcore.xsync_p.xp1 | pfet_01v8 | 2.21 | 2.14 | 2.21 |  | 2.21 | 112%, GS in d60_rl150 ff_hot |
| xcore.xsync_p.xp2 | pfet_01v8 | 2.21 | 2.20 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xcore.xsync_p.xp3 | pfet_01v8 | 2.23 | 2.21 | 2.24 |  | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xbfp | pfet_01v8 | 2.25 | 2.25 | 2.12 |  | 2.12 | 114%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xbsp | pfet_01v8 | 2.12 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdnip | pfet_01v8 | 2.11 | 2.20 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdnp | pfet_01v8 | 2.14 | 2.12 | 2.11 |  | 2.11 | 108%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdpip | pfet_01v8 | 2.24 | 2.23 | 2.12 |  | 2.12 | 113%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdpp | pfet_01v8 | 2.12 | 2.21 | 2.24 |  | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgnc | pfet_01v8 | 2.25 | 2.24 | 2.09 |  | 2.09 | 114%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgnd | pfet_01v8 | 2.12 | 2.11 | 2.09 |  | 2.09 | 107%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpc | pfet_01v8 | 2.12 | 2.12 | 2.03 |  | 2.03 | 107%, GD in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpd | pfet_01v8 | 2.25 | 2.24 | 2.03 |  | 2.03 | 114%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpip | pfet_01v8 | 2.03 | 2.24 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xdrive.xdriver.xmn1p | pfet_01v8 | 2.09 | 2.24 | 2.24 |  | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xdrive.xdriver.xmn2p | pfet_01v8 | 2.24 | 2.24 | 2.09 |  | 2.09 | 113%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xmn3p | pfet_01v8 | 2.09 | 2.36 | 2.37 |  | 2.37 | 120%, DS in d60_rl150 ff_hot |
| xdrive.xdriver.xsnp | pfet_01v8 | 2.37 | 2.34 | 2.14 |  | 2.14 | 120%, GS in d60_rl150 ff_hot |
| xramp.xbkc | pfet_01v8 | 2.21 | 2.24 | 2.24 | 0.29 | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xramp.xbkd | pfet_01v8 | 2.24 | 2.24 | 0.29 |  | 0.29 | 113%, GS in d60_rl150 ff_hot |
| xramp.xblap | pfet_01v8 | 1.98 | 2.04 | 2.24 |  | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xramp.xblbp | pfet_01v8 | 2.24 | 2.24 | 1.99 |  | 1.99 | 113%, GS in d60_rl150 ff_hot |
| xramp.xblgc | pfet_01v8 | 2.12 | 2.23 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xblgd | pfet_01v8 | 1.99 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xblp | pfet_01v8 | 2.12 | 2.04 | 1.98 |  | 1.98 | 107%, GS in d60_rl150 ff_hot |
| xramp.xdb1p | pfet_01v8 | 2.12 | 2.24 | 2.25 |  | 2.25 | 113%, DS in d60_rl150 ff_hot |
| xramp.xdb2p | pfet_01v8 | 2.25 | 2.25 | 2.12 |  | 2.12 | 113%, GD in d60_rl150 ff_hot |
| xramp.xe1a | pfet_01v8 | 1.32 | 0.85 | 0.93 | 0.96 | 1.42 | 72%, BD in d60_rl150 ff_hot |
| xramp.xe1b | pfet_01v8 | 1.06 | 0.65 | 1.57 | 0.96 | 2.15 | 109%, BD in d60_rl150 ff_hot |
| xramp.xe1ip | pfet_01v8 | 2.15 | 2.15 | 1.98 |  | 1.98 | 109%, GS in d60_rl150 ff_hot |
| xramp.xe1jp | pfet_01v8 | 1.98 | 2.24 | 2.25 |  | 2.25 | 113%, DS in d60_rl150 ff_hot |
| xramp.xe1t | pfet_01v8 | 1.43 | 1.35 | 0.96 |  | 0.96 | 72%, GS in d60_rl150 ss_cold |
| xramp.xenp | pfet_01v8 | 1.98 | 2.25 | 2.25 |  | 2.25 | 113%, GD in d60_rl150 ff_hot |
| xramp.xlbc | pfet_01v8 | 2.25 | 2.23 | 2.12 |  | 2.12 | 114%, GS in d60_rl150 ff_hot |
| xramp.xlbd | pfet_01v8 | 2.25 | 2.25 | 2.12 |  | 2.12 | 114%, GD in d60_rl150 ff_hot |
| xramp.xlqc | pfet_01v8 | 2.14 | 2.24 | 2.25 |  | 2.25 | 113%, DS in d60_rl150 ff_hot |
| xramp.xlqd | pfet_01v8 | 2.12 | 2.25 | 2.25 |  | 2.25 | 114%, GD in d60_rl150 ff_hot |
| xramp.xob1p | pfet_01v8 | 2.25 | 2.24 | 2.12 |  | 2.12 | 113%, GS in d60_rl150 ff_hot |
| xramp.xob2p | pfet_01v8 | 2.12 | 2.24 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xonap | pfet_01v8 | 2.24 | 2.23 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xonbp | pfet_01v8 | 2.25 | 2.24 | 2.24 |  | 2.24 | 114%, GS in d60_rl150 ff_hot |
| xramp.xongc | pfet_01v8 | 2.24 | 2.24 | 2.09 |  | 2.09 | 113%, GS in d60_rl150 ff_hot |
| xramp.xongd | pfet_01v8 | 2.24 | 2.24 | 2.09 |  | 2.09 | 113%, GS in d60_rl150 ff_hot |
| xramp.xonl | pfet_01v8 | 1.43 | 1.43 | 1.40 |  | 1.40 | 72%, GS in d60_rl150 ss_cold |
| xramp.xonp | pfet_01v8 | 2.04 | 2.21 | 2.18 | 1.40 | 2.24 | 113%, BD in d60_rl150 ff_hot |
| xramp.xopap | pfet_01v8 | 2.24 | 2.24 | 2.24 |  | 2.24 | 113%, GS in d60_rl150 ff_hot |
| xramp.xopbp | pfet_01v8 | 2.24 | 2.25 | 2.25 |  | 2.25 | 114%, DS in d60_rl150 ff_hot |
| xramp.xopgc | pfet_01v8 | 2.24 | 2.24 | 2.12 |  | 2.12 | 113%, GS in d60_rl150 ff_hot |
| xramp.xopgd | pfet_01v8 | 2.25 | 2.25 | 2.12 |  | 2.12 | 114%, GS in d60_rl150 ff_hot |
| xramp.xopl | pfet_01v8 | 1.43 | 1.43 | 1.43 |  | 1.43 | 72%, GS in d60_rl150 ss_cold |
| xramp.xopp | pfet_01v8 | 2.04 | 2.21 | 2.18 | 1.43 | 2.24 | 113%, BD in d60_rl150 ff_hot |
| xramp.xrqc | pfet_01v8 | 2.21 | 2.20 | 2.19 | 1.59 | 2.22 | 112%, BD in d60_rl150 ff_hot |
| xramp.xrqd | pfet_01v8 | 2.25 | 2.24 | 1.59 |  | 1.59 | 113%, GS in d60_rl150 ff_hot |
| xramp.xrsc | pfet_01v8 | 2.24 | 2.25 | 2.25 | 1.59 | 2.25 | 114%, BD in d60_rl150 ff_hot |
| xramp.xrsd | pfet_01v8 | 2.25 | 2.25 | 1.59 |  | 1.59 | 113%, GD in d60_rl150 ff_hot |
| xramp.xshc | pfet_01v8 | 2.12 | 2.25 | 2.24 |  | 2.24 | 113%, GD in d60_rl150 ff_hot |
| xramp.xshd | pfet_01v8 | 2.09 | 2.25 | 2.24 |  | 2.24 | 113%, GD in d60_rl150 ff_hot |
| xramp.xsrc1 | pfet_01v8 | 1.43 | 1.39 | 0.06 |  | 0.06 | 72%, GS in d60_rl150 ss_cold |
| xramp.xsrc2 | pfet_01v8 | 1.39 | 1.36 | 0.04 | 0.06 | 0.10 | 70%, GS in d60_rl150 ss_cold |
| xramp.xsrc3 | pfet_01v8 | 1.36 | 1.33 | 0.04 | 0.10 | 0.13 | 68%, GS in d60_rl150 ss_cold |
| xramp.xsrc4 | pfet_01v8 | 1.33 | 1.29 | 0.04 | 0.13 | 0.17 | 67%, GS in d60_rl150 ss_cold |
| xramp.xsrc5 | pfet_01v8 | 1.29 | 1.25 | 0.06 | 0.17 | 0.23 | 65%, GS in d60_rl150 ss_cold |
| xramp.xsrc6 | pfet_01v8 | 1.25 | 0.91 | 1.99 | 0.23 | 2.22 | 112%, BD in d60_rl150 ff_hot |
| xramp.xstc | pfet_01v8 | 2.24 | 2.25 | 2.14 |  | 2.14 | 113%, GD in d60_rl150 ff_hot |
| xramp.xstd | pfet_01v8 | 1.98 | 2.14 | 2.14 |  | 2.14 | 108%, DS in d60_rl150 ff_hot |
| xramp.xstf | pfet_01v8 | 2.25 | 2.24 | 2.14 |  | 2.14 | 114%, GS in d60_rl150 ff_hot |
| xbridge.xdnn | nfet_g5v0d10v5 | 1.78 | 2.44 | 3.84 | 0.79 | 4.42 | 44%, GD in d60_rl150 ff_hot |
| xbridge.xdnp | nfet_g5v0d10v5 | 1.78 | 2.66 | 3.76 | 0.79 | 4.46 | 48%, GD in d60_rl150 tt |
| xbridge.xmcn | nfet_g5v0d10v5 | 2.20 | 2.20 | 2.87 | 1.37 | 4.09 | 40%, GD in d60_rl150 ff_hot |
| xbridge.xmcp | nfet_g5v0d10v5 | 2.22 | 2.22 | 2.78 | 1.37 | 3.72 | 40%, GD in d60_rl150 ff_hot |
| xbridge.xmf | nfet_g5v0d10v5 | 0.82 | 4.43 | 5.06 |  | 5.06 | 81%, GD in d60_rl150 ff_hot |
| xbridge.xmnn | nfet_g5v0d10v5 | 4.42 | 4.43 | 4.82 |  | 4.82 | 81%, GD in d60_rl150 ff_hot |
| xbridge.xmnp | nfet_g5v0d10v5 | 4.46 | 4.49 | 5.07 |  | 5.07 | 82%, GD in d60_rl150 ff_hot |
| xbridge.xmqn | nfet_g5v0d10v5 | 1.85 | 4.36 | 4.37 |  | 4.37 | 79%, GD in d60_rl150 ff_hot |
| xbridge.xmqp | nfet_g5v0d10v5 | 1.71 | 3.99 | 4.00 |  | 4.00 | 73%, GD in d60_rl150 tt |
| xbridge.xmro | nfet_g5v0d10v5 | 0.79 | 0.00 | 0.79 |  | 0.79 | 14%, GS in d60_rl150 ss_cold |
| xbridge.xmrs | nfet_g5v0d10v5 | 0.75 | 0.00 | 0.75 |  | 0.75 | 14%, GS in d60_rl150 ss_cold |
| xbridge.xmyn | nfet_g5v0d10v5 | 5.05 | 5.05 | 1.85 |  | 1.85 | 92%, GS in d60_rl150 ff_hot |
| xbridge.xmyp | nfet_g5v0d10v5 | 4.80 | 4.79 | 1.71 |  | 1.71 | 87%, GS in d60_rl150 tt |
| xbridge.xmzcn | nfet_g5v0d10v5 | 2.22 | 3.07 | 3.98 | 1.23 | 5.05 | 56%, GD in d60_rl150 ff_hot |
| xbridge.xmzcp | nfet_g5v0d10v5 | 2.22 | 3.00 | 3.99 | 1.23 | 4.80 | 55%, GD in d60_rl150 tt |
| xbridge.xsnn | nfet_g5v0d10v5 | 3.76 | 3.84 | 3.84 | 0.79 | 4.42 | 70%, GD in d60_rl150 ff_hot |
| xbridge.xsnp | nfet_g5v0d10v5 | 3.84 | 3.84 | 3.76 | 0.79 | 4.46 | 70%, GS in d60_rl150 ff_hot |
| xcore.xsync_n.xmc | nfet_g5v0d10v5 | 2.24 | 2.21 | 1.05 | 1.35 | 2.11 | 41%, GS in d60_rl150 ff_hot |
| xcore.xsync_n.xms | nfet_g5v0d10v5 | 2.30 | 3.02 | 3.62 | 1.47 | 4.82 | 55%, GD in d60_rl150 tt |
| xcore.xsync_p.xmc | nfet_g5v0d10v5 | 2.25 | 2.21 | 1.05 | 1.37 | 2.11 | 41%, GS in d60_rl150 ff_hot |
| xcore.xsync_p.xms | nfet_g5v0d10v5 | 2.30 | 3.09 | 3.64 | 1.46 | 5.07 | 56%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xdsm | nfet_g5v0d10v5 | 2.02 | 2.23 | 2.23 |  | 2.23 | 40%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xdsn | nfet_g5v0d10v5 | 4.79 | 4.78 | 2.23 |  | 2.23 | 87%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xgln | nfet_g5v0d10v5 | 5.34 | 5.32 | 2.02 |  | 2.02 | 97%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xmp1n | nfet_g5v0d10v5 | 4.87 | 4.98 | 4.72 |  | 4.72 | 90%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp2n | nfet_g5v0d10v5 | 4.72 | 4.88 | 4.88 |  | 4.88 | 89%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp3n | nfet_g5v0d10v5 | 4.88 | 4.89 | 4.71 |  | 4.71 | 89%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp4n | nfet_g5v0d10v5 | 4.71 | 5.34 | 5.34 |  | 5.34 | 97%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpdc | nfet_g5v0d10v5 | 2.81 | 4.71 | 2.24 | 4.01 | 5.09 | 86%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpdd | nfet_g5v0d10v5 | 2.00 | 3.99 | 4.01 |  | 4.01 | 73%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpoc | nfet_g5v0d10v5 | 4.90 | 4.94 | 4.71 | 1.72 | 4.71 | 90%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpod | nfet_g5v0d10v5 | 4.88 | 4.89 | 1.72 |  | 1.72 | 89%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xspk | nfet_g5v0d10v5 | 2.25 | 2.76 | 4.79 |  | 4.79 | 50%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xspn | nfet_g5v0d10v5 | 5.34 | 5.32 | 4.79 |  | 4.79 | 97%, GS in d60_rl150 ff_hot |
| xdrive.xselect.xian | nfet_g5v0d10v5 | 5.14 | 5.05 | 2.00 |  | 2.00 | 93%, GS in d60_rl150 ff_hot |
| xdrive.xselect.xibn | nfet_g5v0d10v5 | 2.00 | 4.90 | 4.88 |  | 4.88 | 89%, GD in d60_rl150 ff_hot |
| xdrive.xselect.xsoc | nfet_g5v0d10v5 | 2.01 | 2.92 | 3.85 | 1.30 | 5.14 | 53%, GD in d60_rl150 ff_hot |
| xdrive.xshifter.xmna | nfet_g5v0d10v5 | 2.24 | 4.74 | 4.93 |  | 4.93 | 86%, GD in d60_rl150 ff_hot |
| xdrive.xshifter.xmnb | nfet_g5v0d10v5 | 2.04 | 4.87 | 4.87 |  | 4.87 | 89%, GD in d60_rl150 ff_hot |
| xswitches.xmn | nfet_g5v0d10v5 | 2.01 | 6.11 | 6.49 |  | 6.49 | 111%, GD in d60_rl150 ff_hot |
| xbridge.xmdn | pfet_g5v0d10v5 | 1.18 | 1.68 | 2.31 |  | 2.31 | 31%, GD in d60_rl150 ff_hot |
| xbridge.xmdp | pfet_g5v0d10v5 | 1.18 | 1.47 | 2.09 |  | 2.09 | 27%, GD in d60_rl150 tt |
| xbridge.xmpn | pfet_g5v0d10v5 | 4.39 | 3.94 | 5.07 | 5.07 |  | 80%, GS in d60_rl150 ff_hot |
| xbridge.xmpp | pfet_g5v0d10v5 | 4.00 | 3.82 | 4.82 | 4.82 |  | 73%, GS in d60_rl150 tt |
| xbridge.xmrn | pfet_g5v0d10v5 | 1.10 | 0.00 | 1.10 |  | 1.10 | 20%, GS in d60_rl150 ss_cold |
| xbridge.xmrp | pfet_g5v0d10v5 | 1.12 | 0.00 | 1.12 |  | 1.12 | 20%, GS in d40_rl50 ss_cold |
| xbridge.xmun | pfet_g5v0d10v5 | 5.07 | 1.85 | 5.07 |  | 5.07 | 92%, GS in d60_rl150 ff_hot |
| xbridge.xmup | pfet_g5v0d10v5 | 4.82 | 1.71 | 4.81 |  | 4.81 | 88%, GS in d60_rl150 tt |
| xbridge.xspn | pfet_g5v0d10v5 | 3.42 | 3.13 | 0.88 | 4.24 | 3.94 | 62%, GS in d60_rl150 tt |
| xbridge.xspp | pfet_g5v0d10v5 | 3.96 | 3.13 | 0.89 | 4.65 | 3.82 | 72%, GS in d60_rl150 ff_hot |
| xcore.xsync_n.xm3a | pfet_g5v0d10v5 | 1.42 | 1.38 | 2.21 |  | 2.21 | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xm3b | pfet_g5v0d10v5 | 1.42 | 1.41 | 1.24 |  | 1.24 | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xmi | pfet_g5v0d10v5 | 1.42 | 1.41 | 1.82 |  | 1.82 | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xmr | pfet_g5v0d10v5 | 1.42 | 0.00 | 1.42 |  | 1.42 | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xm3a | pfet_g5v0d10v5 | 1.42 | 1.38 | 2.21 |  | 2.21 | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xm3b | pfet_g5v0d10v5 | 1.42 | 1.40 | 1.24 |  | 1.24 | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xmi | pfet_g5v0d10v5 | 1.42 | 1.41 | 1.85 |  | 1.85 | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xmr | pfet_g5v0d10v5 | 1.42 | 0.00 | 1.42 |  | 1.42 | 26%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xdsp | pfet_g5v0d10v5 | 2.85 | 4.78 | 2.29 | 1.33 | 2.12 | 87%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xdsq | pfet_g5v0d10v5 | 2.25 | 2.23 | 1.33 |  | 1.33 | 41%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xglp | pfet_g5v0d10v5 | 3.23 | 5.32 | 2.25 |  | 2.25 | 97%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp1p | pfet_g5v0d10v5 | 4.99 | 4.98 | 4.88 |  | 4.88 | 91%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xmp2p | pfet_g5v0d10v5 | 4.88 | 4.88 | 4.71 |  | 4.71 | 89%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp3p | pfet_g5v0d10v5 | 4.71 | 4.89 | 4.89 |  | 4.89 | 89%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp4d | pfet_g5v0d10v5 | 3.14 | 4.78 | 3.23 | 2.83 | 4.72 | 87%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp4e | pfet_g5v0d10v5 | 3.14 | 4.78 | 3.23 | 2.83 | 4.72 | 87%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp4p | pfet_g5v0d10v5 | 5.18 | 5.30 | 4.72 | 1.98 | 4.72 | 96%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp4q | pfet_g5v0d10v5 | 5.18 | 5.30 | 4.72 | 1.98 | 4.72 | 96%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpda | pfet_g5v0d10v5 | 4.71 | 4.71 | 2.03 |  | 2.03 | 86%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xpdb | pfet_g5v0d10v5 | 4.90 | 5.06 | 2.03 |  | 2.03 | 92%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpoa | pfet_g5v0d10v5 | 4.71 | 4.94 | 4.94 |  | 4.94 | 90%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpob | pfet_g5v0d10v5 | 2.00 | 4.93 | 4.94 |  | 4.94 | 90%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xspp | pfet_g5v0d10v5 | 4.72 | 5.32 | 5.11 |  | 5.11 | 97%, GD in d60_rl150 ff_hot |
| xdrive.xselect.xiap | pfet_g5v0d10v5 | 1.99 | 5.05 | 4.90 |  | 4.90 | 92%, GD in d60_rl150 ff_hot |
| xdrive.xselect.xibp | pfet_g5v0d10v5 | 4.90 | 4.90 | 2.00 |  | 2.00 | 89%, GD in d60_rl150 ff_hot |
| xdrive.xselect.xmcd | pfet_g5v0d10v5 | 1.31 | 0.00 | 1.31 |  | 1.31 | 24%, GS in d60_rl150 ss_cold |
| xdrive.xselect.xmch | pfet_g5v0d10v5 | 3.92 | 3.90 | 0.45 |  | 0.45 | 71%, GS in d60_rl150 ff_hot |
| xdrive.xselect.xmco | pfet_g5v0d10v5 | 3.92 | 3.90 | 1.88 |  | 1.88 | 71%, GS in d60_rl150 ff_hot |
| xdrive.xselect.xmcs | pfet_g5v0d10v5 | 5.04 | 5.05 | 1.85 | 0.45 | 1.88 | 92%, GD in d60_rl150 ff_hot |
| xdrive.xselect.xmdd | pfet_g5v0d10v5 | 2.84 | 2.00 | 2.83 | 2.83 |  | 52%, GS in d60_rl150 ff_hot |
| xdrive.xselect.xmout | pfet_g5v0d10v5 | 5.09 | 4.90 | 1.98 | 1.98 |  | 93%, GS in d60_rl150 ff_hot |
| xdrive.xshifter.xmpa | pfet_g5v0d10v5 | 4.99 | 4.92 | 5.25 |  | 5.25 | 91%, GS in d60_rl150 ff_hot |
| xdrive.xshifter.xmpb | pfet_g5v0d10v5 | 5.25 | 4.92 | 4.99 |  | 4.99 | 95%, GS in d60_rl150 ff_hot |
| xswitches.xmp | pfet_g5v0d10v5 | 4.72 | 5.72 | 5.71 | 1.79 | 5.38 | 104%, GD in d60_rl150 ff_hot |
| xswitches.xmwg | pfet_g5v0d10v5 | 5.72 | 4.75 | 5.38 | 5.38 |  | 104%, GS in d60_rl150 ff_hot |
| xswitches.xmwl | pfet_g5v0d10v5 | 5.71 | 1.79 | 5.38 | 5.38 |  | 104%, GS in d60_rl150 ff_hot |
| xswitches.xmwo | pfet_g5v0d10v5 | 5.71 | 5.38 | 1.79 | 1.79 |  | 104%, GS in d60_rl150 ff_hot |
