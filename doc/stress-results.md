# Voltage stress

The stress runs simulate the whole rectifier as the row benches do, with the drawn core from its extraction, and keep the voltage of every MOSFET terminal. The worst absolute voltage of each terminal pair over a run is compared with the kit's rating: 1.98 V on every pair of a 1.8 V device, and 5.5 V from gate to source or drain and 10.5 V from drain to source (and from the body to either) for a g5v0d10v5 device. The body pairs are given only where the body is not tied to that terminal. vout must stay at or below 5.0 V. Device names are those of the schematic below the rectifier instance, and the fingers of an extracted device count as one.

You regenerate this file with `make stress`, which runs the benches of benches/stress/stress.toml at every corner into build/stress and then `python3 scripts/stress.py report --markdown doc/stress-results.md`. Do not edit it by hand.

## Runs

Duty, VPEAK (pi/2 times the mean of |V2|) and VOUT are the means over the final 20 us of a run, or over its second half where it stopped early. A stress run needs no trim to hold, only a run that got through, and a run that stops gives its worst voltages up to the time that it reached.

| Run | Corner | Condition | Time points | Reached | Duty | VPEAK | VOUT | Largest \|V2\| | Notes |
|---|---|---|---|---|---|---|---|---|---|
| stress_d40_rl50 | tt | D = 0.40, RL = 50 ohm, VPEAK of the corner | 105523 | 100.0 us | 0.400 | 2.490 V | 2.516 V | 2.55 V at 31.267 us |  |
| stress_d40_rl50 | ss_cold | D = 0.40, RL = 50 ohm, VPEAK of the corner | 103561 | 100.0 us | 0.400 | 2.001 V | 2.014 V | 2.05 V at 31.264 us |  |
| stress_d40_rl50 | ff_hot | D = 0.40, RL = 50 ohm, VPEAK of the corner | 105569 | 100.0 us | 0.400 | 2.999 V | 3.035 V | 3.12 V at 7.322 us |  |
| stress_d60_rl150 | tt | D = 0.60, RL = 150 ohm, VPEAK = 3.0 V, pwm_en at 3 us | 74112 | 61.9 us | 0.596 | 2.441 V | 3.919 V | 4.07 V at 57.293 us | the section before 6.2005E-05 s took more than 10000 time points, the run stops at 6.18915E-05 s |
| stress_d60_rl150 | ss_cold | D = 0.60, RL = 150 ohm, VPEAK = 3.0 V, pwm_en at 3 us | 81806 | 68.7 us | 0.596 | 1.974 V | 3.127 V | 4.07 V at 67.537 us | the section before 7.00059E-05 s took more than 10000 time points, the run stops at 6.87131E-05 s |
| stress_d60_rl150 | ff_hot | D = 0.60, RL = 150 ohm, VPEAK = 3.0 V, pwm_en at 3 us | 66703 | 52.8 us | 0.592 | 2.898 V | 4.618 V | 4.80 V at 52.334 us | the section before 5.40044E-05 s took more than 10000 time points, the run stops at 5.28025E-05 s |

## Worst voltage of each device kind

Each cell gives the worst voltage over the kind's devices and the device that has it.

### nfet_01v8

| Run | \|VGS\| (max 1.98 V) | \|VGD\| (max 1.98 V) | \|VDS\| (max 1.98 V) | \|VBS\| (max 1.98 V) | \|VBD\| (max 1.98 V) |
|---|---|---|---|---|---|
| d40_rl50 tt | 1.97 V, xramp.xstb | 1.97 V, xramp.xstb | 2.05 V **over**, xramp.xlba | 1.82 V, xcore.xsync_n.xs1 | 1.95 V, xdrive.xdriver.xsnn |
| d40_rl50 ss_cold | 1.81 V, xdrive.xdeadtime.xdpn | 1.81 V, xdrive.xdeadtime.xdpn | 1.85 V, xdrive.xdeadtime.xgna | 1.64 V, xcore.xsync_p.xs1 | 1.78 V, xdrive.xdriver.xsnn |
| d40_rl50 ff_hot | 2.18 V **over**, xramp.xstb | 2.18 V **over**, xramp.xstb | 2.27 V **over**, xramp.xlba | 2.01 V **over**, xcore.xsync_p.xs1 | 2.11 V **over**, xramp.xonan |
| d60_rl150 tt | 2.05 V **over**, xramp.xstb | 2.16 V **over**, xdrive.xdriver.xmn3n | 2.17 V **over**, xramp.xlba | 1.84 V, xcore.xsync_n.xs1 | 2.04 V **over**, xbridge.xmfo |
| d60_rl150 ss_cold | 1.85 V, xramp.xstb | 2.01 V **over**, xdrive.xdriver.xmn3n | 1.93 V, xramp.xlba | 1.65 V, xcore.xsync_n.xs1 | 1.81 V, xbridge.xmfo |
| d60_rl150 ff_hot | 2.26 V **over**, xramp.xstb | 2.30 V **over**, xdrive.xdriver.xmn3n | 2.38 V **over**, xramp.xlba | 2.03 V **over**, xcore.xsync_n.xs1 | 2.24 V **over**, xramp.xbka |

### pfet_01v8

| Run | \|VGS\| (max 1.98 V) | \|VGD\| (max 1.98 V) | \|VDS\| (max 1.98 V) | \|VBS\| (max 1.98 V) | \|VBD\| (max 1.98 V) |
|---|---|---|---|---|---|
| d40_rl50 tt | 1.91 V, xdrive.xdeadtime.xgpd | 1.95 V, xdrive.xdeadtime.xdpp | 2.01 V **over**, xramp.xbkc | 1.65 V, xramp.xrsc | 1.91 V, xdrive.xdeadtime.xdnip |
| d40_rl50 ss_cold | 1.77 V, xdrive.xdeadtime.xdpp | 1.81 V, xdrive.xdeadtime.xdpp | 1.84 V, xramp.xbkc | 1.59 V, xramp.xrsc | 1.74 V, xramp.xstc |
| d40_rl50 ff_hot | 2.11 V **over**, xramp.xrsd | 2.11 V **over**, xramp.xenp | 2.15 V **over**, xramp.xbkc | 1.59 V, xramp.xrsc | 2.11 V **over**, xramp.xenp |
| d60_rl150 tt | 2.17 V **over**, xdrive.xdriver.xsnp | 2.16 V **over**, xdrive.xdriver.xmn3p | 2.17 V **over**, xdrive.xdriver.xmn3p | 1.68 V, xramp.xrsc | 2.17 V **over**, xdrive.xdriver.xmn3p |
| d60_rl150 ss_cold | 2.02 V **over**, xdrive.xdriver.xsnp | 2.01 V **over**, xdrive.xdriver.xmn3p | 2.02 V **over**, xdrive.xdriver.xmn3p | 1.58 V, xramp.xrsc | 2.02 V **over**, xdrive.xdriver.xmn3p |
| d60_rl150 ff_hot | 2.30 V **over**, xdrive.xdriver.xsnp | 2.30 V **over**, xdrive.xdriver.xmn3p | 2.30 V **over**, xdrive.xdriver.xmn3p | 1.59 V, xramp.xrsc | 2.30 V **over**, xdrive.xdriver.xmn3p |

### nfet_g5v0d10v5

| Run | \|VGS\| (max 5.50 V) | \|VGD\| (max 5.50 V) | \|VDS\| (max 10.50 V) | \|VBS\| (max 10.50 V) | \|VBD\| (max 10.50 V) |
|---|---|---|---|---|---|
| d40_rl50 tt | 2.90 V, xdrive.xdriver.xspn | 3.85 V, xswitches.xmn | 3.99 V, xswitches.xmn | 1.84 V, xdrive.xdriver.xpdc | 3.99 V, xswitches.xmn |
| d40_rl50 ss_cold | 2.39 V, xdrive.xdriver.xspn | 3.36 V, xswitches.xmn | 3.53 V, xswitches.xmn | 1.25 V, xdrive.xdriver.xpdc | 3.53 V, xswitches.xmn |
| d40_rl50 ff_hot | 3.49 V, xdrive.xdriver.xspn | 4.27 V, xswitches.xmn | 4.49 V, xswitches.xmn | 2.44 V, xdrive.xdriver.xpdc | 4.49 V, xswitches.xmn |
| d60_rl150 tt | 4.62 V, xdrive.xdriver.xspn | 5.44 V, xswitches.xmn | 5.84 V, xswitches.xmn | 3.16 V, xdrive.xdriver.xpdc | 5.84 V, xswitches.xmn |
| d60_rl150 ss_cold | 4.05 V, xbridge.xmnn | 4.60 V, xswitches.xmn | 4.97 V, xswitches.xmn | 2.28 V, xdrive.xdriver.xpdc | 4.97 V, xswitches.xmn |
| d60_rl150 ff_hot | 5.36 V, xdrive.xdriver.xspn | 6.11 V **over**, xswitches.xmn | 6.50 V, xswitches.xmn | 4.00 V, xdrive.xdriver.xpdc | 6.50 V, xswitches.xmn |

### pfet_g5v0d10v5

| Run | \|VGS\| (max 5.50 V) | \|VGD\| (max 5.50 V) | \|VDS\| (max 10.50 V) | \|VBS\| (max 10.50 V) | \|VBD\| (max 10.50 V) |
|---|---|---|---|---|---|
| d40_rl50 tt | 3.19 V, xswitches.xmwg | 3.19 V, xswitches.xmp | 3.18 V, xswitches.xmp | 3.00 V, xswitches.xmwl | 3.12 V, xdrive.xshifter.xmpa |
| d40_rl50 ss_cold | 2.72 V, xswitches.xmwg | 2.72 V, xswitches.xmp | 2.71 V, xswitches.xmp | 2.58 V, xswitches.xmwl | 2.59 V, xdrive.xshifter.xmpa |
| d40_rl50 ff_hot | 3.58 V, xdrive.xshifter.xmpb | 3.49 V, xswitches.xmp | 3.58 V, xdrive.xshifter.xmpa | 3.24 V, xswitches.xmwl | 3.58 V, xdrive.xshifter.xmpa |
| d60_rl150 tt | 5.02 V, xswitches.xmwl | 4.99 V, xswitches.xmp | 5.02 V, xswitches.xmp | 4.73 V, xswitches.xmwl | 4.73 V, xswitches.xmp |
| d60_rl150 ss_cold | 4.33 V, xswitches.xmwl | 4.32 V, xswitches.xmp | 4.33 V, xswitches.xmp | 4.06 V, xbridge.xmpn | 4.06 V, xbridge.xmun |
| d60_rl150 ff_hot | 5.70 V **over**, xswitches.xmwg | 5.70 V **over**, xswitches.xmp | 5.68 V, xswitches.xmp | 5.40 V, xswitches.xmwl | 5.40 V, xswitches.xmp |

## Switch node and output

MP turns off where gp rises through half of max(vout, vdd), and MN where gn falls through half of vdd. The turn-off figures take the largest V(lx) - V(well) from 5 ns before to 60 ns after each such edge, over the whole run or from 30 us, where vout runs free of the testbench's hold.

| Run | Largest vout | lx above vout | lx below vss | lx above well | at MP turn-off | at MP turn-off from 30 us | at MN turn-off |
|---|---|---|---|---|---|---|---|
| d40_rl50 tt | 2.62 V at 32.227 us | 1.47 V at 3.323 us | 0.64 V at 6.828 us | 0.64 V at 2.452 us | 0.42 V at 2.042 us | 0.07 V at 31.820 us | 0.64 V at 2.452 us |
| d40_rl50 ss_cold | 2.11 V at 9.292 us | 1.60 V at 3.378 us | 0.69 V at 5.823 us | 0.75 V at 3.371 us | 0.46 V at 2.893 us | 0.04 V at 31.824 us | 0.75 V at 3.371 us |
| d40_rl50 ff_hot | 3.15 V at 30.225 us | 1.35 V at 3.248 us | 0.56 V at 4.865 us | 0.30 V at 3.248 us | 0.07 V at 21.816 us | 0.06 V at 31.818 us | 0.30 V at 3.248 us |
| d60_rl150 tt | 4.19 V at 60.475 us | 1.53 V at 60.475 us | 0.88 V at 61.891 us | 0.30 V at 57.756 us | 0.30 V at 57.756 us | 0.30 V at 57.756 us | 0.22 V at 4.457 us |
| d60_rl150 ss_cold | 3.34 V at 62.482 us | 1.53 V at 62.481 us | 0.98 V at 67.002 us | 0.38 V at 68.703 us | 0.38 V at 68.703 us | 0.38 V at 68.703 us | 0.35 V at 4.555 us |
| d60_rl150 ff_hot | 4.95 V at 50.395 us | 1.45 V at 12.415 us | 0.76 V at 51.825 us | 0.23 V at 1.243 us | 0.21 V at 6.805 us | 0.09 V at 52.796 us | 0.06 V at 4.361 us |

## Supply on the die

vdd and vdrv are decoupled on the board, and vss reaches the board through its bond wire, so the switch currents move vss against both supplies.

| Run | Largest V(vdd) - V(vss) | vss lowest | vss highest |
|---|---|---|---|
| d40_rl50 tt | 1.91 V at 10.258 us | -0.11 V at 10.258 us | 0.09 V at 2.049 us |
| d40_rl50 ss_cold | 1.71 V at 9.292 us | -0.09 V at 9.292 us | 0.05 V at 2.901 us |
| d40_rl50 ff_hot | 2.11 V at 24.226 us | -0.13 V at 24.226 us | 0.14 V at 22.822 us |
| d60_rl150 tt | 2.04 V at 60.475 us | -0.24 V at 60.475 us | 0.15 V at 57.763 us |
| d60_rl150 ss_cold | 1.81 V at 65.516 us | -0.19 V at 65.516 us | 0.12 V at 68.712 us |
| d60_rl150 ff_hot | 2.23 V at 12.415 us | -0.25 V at 12.415 us | 0.19 V at 6.810 us |

## Synchronizer hold switch S1

| Run | xsync_p.xs1 \|VGS\| | xsync_n.xs1 \|VGS\| | xsync_p.xs1 \|VGD\| | xsync_n.xs1 \|VGD\| |
|---|---|---|---|---|
| d40_rl50 tt | 1.82 V at 13.246 us | 1.82 V at 16.235 us | 1.47 V at 5.658 us | 1.47 V at 4.673 us |
| d40_rl50 ss_cold | 1.64 V at 11.266 us | 1.64 V at 12.255 us | 1.63 V at 3.904 us | 1.63 V at 3.900 us |
| d40_rl50 ff_hot | 2.01 V at 17.234 us | 2.01 V at 24.226 us | 1.66 V at 22.755 us | 1.67 V at 21.755 us |
| d60_rl150 tt | 1.84 V at 57.459 us | 1.85 V at 60.475 us | 1.58 V at 60.582 us | 1.53 V at 57.666 us |
| d60_rl150 ss_cold | 1.65 V at 11.478 us | 1.66 V at 62.482 us | 1.51 V at 3.909 us | 1.46 V at 65.516 us |
| d60_rl150 ff_hot | 2.03 V at 15.388 us | 2.03 V at 50.395 us | 1.80 V at 12.628 us | 1.77 V at 15.627 us |

## Ratings broken

Each row is one device in one run. It lists every terminal pair above its rating with its worst voltage, the time of the worst of them, and the longest time that any of them spends above the rating over the run.

| Run | Device | Kind | Pairs above the rating | Worst at | Time above |
|---|---|---|---|---|---|
| d40_rl50 tt | xramp.xlba | nfet_01v8 | DS 2.05 V | 10.258 us | 169.3 ns |
| d40_rl50 tt | xdrive.xdeadtime.xgna | nfet_01v8 | DS 2.03 V | 18.239 us | 2447.9 ns |
| d40_rl50 tt | xdrive.xdeadtime.xgpa | nfet_01v8 | DS 2.02 V | 13.824 us | 110.8 ns |
| d40_rl50 tt | xramp.xbkc | pfet_01v8 | DS 2.01 V | 1.209 us | 371.2 ns |
| d40_rl50 ff_hot | xramp.xlba | nfet_01v8 | GS 2.04 V, GD 2.11 V, DS 2.27 V, BD 2.11 V | 17.234 us | 52196.3 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgna | nfet_01v8 | GS 2.06 V, GD 2.11 V, DS 2.22 V, BD 2.11 V | 27.233 us | 57287.3 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpa | nfet_01v8 | GS 2.03 V, GD 2.03 V, DS 2.22 V, BD 2.11 V | 48.827 us | 51695.1 ns |
| d40_rl50 ff_hot | xramp.xstb | nfet_01v8 | GS 2.18 V, GD 2.18 V | 18.232 us | 66610.3 ns |
| d40_rl50 ff_hot | xramp.xsta | nfet_01v8 | GS 2.02 V, GD 2.11 V, DS 2.18 V, BD 2.11 V | 18.232 us | 64242.2 ns |
| d40_rl50 ff_hot | xramp.xlqa | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.16 V, BD 2.03 V | 44.821 us | 51903.9 ns |
| d40_rl50 ff_hot | xramp.xbkc | pfet_01v8 | GS 2.08 V, GD 2.08 V, DS 2.15 V, BD 2.03 V | 1.181 us | 52640.2 ns |
| d40_rl50 ff_hot | xramp.xenn | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 1.99 V, BD 1.99 V | 24.226 us | 65616.6 ns |
| d40_rl50 ff_hot | xramp.xenp | pfet_01v8 | GS 1.98 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 53249.4 ns |
| d40_rl50 ff_hot | xramp.xrsd | pfet_01v8 | GS 2.11 V, GD 2.11 V | 24.226 us | 52695.1 ns |
| d40_rl50 ff_hot | xramp.xe1jp | pfet_01v8 | GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 52800.6 ns |
| d40_rl50 ff_hot | xramp.xrqd | pfet_01v8 | GS 2.11 V, GD 2.09 V | 24.226 us | 52882.9 ns |
| d40_rl50 ff_hot | xramp.xonbn | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 52840.9 ns |
| d40_rl50 ff_hot | xramp.xonbp | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 52840.9 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgnb | nfet_01v8 | GS 2.11 V, GD 2.11 V | 24.226 us | 1973.6 ns |
| d40_rl50 ff_hot | xramp.xonan | nfet_01v8 | GS 1.99 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 38179.9 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xbsp | pfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 52624.9 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgnc | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.04 V, BD 2.04 V | 24.226 us | 52408.6 ns |
| d40_rl50 ff_hot | xramp.xongd | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.00 V, BD 2.00 V | 24.226 us | 26595.8 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xbsn | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.06 V, BD 2.06 V | 24.226 us | 52624.9 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdpin | nfet_01v8 | GS 2.01 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 51887.8 ns |
| d40_rl50 ff_hot | xramp.xopgb | nfet_01v8 | GS 2.11 V, GD 2.11 V | 24.226 us | 30775.5 ns |
| d40_rl50 ff_hot | xramp.xdb2n | nfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 63070.0 ns |
| d40_rl50 ff_hot | xramp.xdis | nfet_01v8 | GS 2.11 V, GD 2.10 V | 24.226 us | 52236.3 ns |
| d40_rl50 ff_hot | xbridge.xmfo | nfet_01v8 | BD 2.11 V | 24.226 us | 59836.1 ns |
| d40_rl50 ff_hot | xramp.xopbn | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 52748.3 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xbfn | nfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 52744.2 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xbfp | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.03 V, BD 2.03 V | 24.226 us | 52744.2 ns |
| d40_rl50 ff_hot | xramp.xob2p | pfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 52708.8 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpip | pfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 52371.3 ns |
| d40_rl50 ff_hot | xramp.xblbn | nfet_01v8 | GS 1.98 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 42364.7 ns |
| d40_rl50 ff_hot | xramp.xblgb | nfet_01v8 | GS 2.11 V, GD 2.11 V | 24.226 us | 9596.1 ns |
| d40_rl50 ff_hot | xramp.xlbc | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.03 V, BD 2.03 V | 24.226 us | 995.7 ns |
| d40_rl50 ff_hot | xramp.xrsc | pfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 52370.8 ns |
| d40_rl50 ff_hot | xramp.xonga | nfet_01v8 | GS 2.00 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 56068.9 ns |
| d40_rl50 ff_hot | xramp.xshb | nfet_01v8 | GS 2.11 V, GD 2.11 V | 24.226 us | 56068.9 ns |
| d40_rl50 ff_hot | xramp.xopap | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 38720.6 ns |
| d40_rl50 ff_hot | xramp.xopbp | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 52748.3 ns |
| d40_rl50 ff_hot | xramp.xdb2p | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.03 V, BD 2.03 V | 24.226 us | 63070.0 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdnip | pfet_01v8 | GS 2.01 V, GD 2.09 V, DS 2.11 V, BD 2.11 V | 24.226 us | 47958.5 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpd | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.03 V, BD 2.03 V | 24.226 us | 51904.7 ns |
| d40_rl50 ff_hot | xramp.xdb1p | pfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 52566.1 ns |
| d40_rl50 ff_hot | xramp.xopga | nfet_01v8 | GS 2.00 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 56571.7 ns |
| d40_rl50 ff_hot | xramp.xblgc | pfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 9048.4 ns |
| d40_rl50 ff_hot | xramp.xblgd | pfet_01v8 | GS 1.98 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 50582.7 ns |
| d40_rl50 ff_hot | xramp.xstf | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.06 V, BD 2.06 V | 24.226 us | 8582.2 ns |
| d40_rl50 ff_hot | xramp.xbkd | pfet_01v8 | GS 2.11 V, GD 2.11 V | 24.226 us | 52358.3 ns |
| d40_rl50 ff_hot | xramp.xshc | pfet_01v8 | GS 2.00 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 52460.4 ns |
| d40_rl50 ff_hot | xramp.xshd | pfet_01v8 | GS 2.00 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 52981.1 ns |
| d40_rl50 ff_hot | xramp.xstc | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.06 V, BD 2.06 V | 24.226 us | 59769.0 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn1p | pfet_01v8 | GS 2.04 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 52464.8 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn2p | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.03 V, BD 2.03 V | 24.226 us | 52586.9 ns |
| d40_rl50 ff_hot | xramp.xblap | pfet_01v8 | GS 1.98 V, GD 2.01 V, DS 2.11 V, BD 2.11 V | 24.226 us | 3049.5 ns |
| d40_rl50 ff_hot | xramp.xblbp | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 1.98 V, BD 1.98 V | 24.226 us | 42677.7 ns |
| d40_rl50 ff_hot | xramp.xbka | nfet_01v8 | GS 2.03 V, GD 2.08 V, DS 2.11 V, BD 2.11 V | 24.226 us | 54559.1 ns |
| d40_rl50 ff_hot | xramp.xbkb | nfet_01v8 | GS 2.02 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 472.2 ns |
| d40_rl50 ff_hot | xramp.xrsa | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.04 V, BD 2.04 V | 24.226 us | 54676.6 ns |
| d40_rl50 ff_hot | xramp.xsha | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.02 V, BD 2.02 V | 24.226 us | 55110.2 ns |
| d40_rl50 ff_hot | xramp.xob1n | nfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 52384.2 ns |
| d40_rl50 ff_hot | xramp.xob2n | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.03 V, BD 2.03 V | 24.226 us | 52708.8 ns |
| d40_rl50 ff_hot | xramp.xlbd | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.03 V, BD 2.03 V | 24.226 us | 52229.1 ns |
| d40_rl50 ff_hot | xramp.xlqc | pfet_01v8 | GS 2.06 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 51781.8 ns |
| d40_rl50 ff_hot | xramp.xlqd | pfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 52229.1 ns |
| d40_rl50 ff_hot | xramp.xob1p | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.03 V, BD 2.03 V | 24.226 us | 52384.2 ns |
| d40_rl50 ff_hot | xramp.xe1jn | nfet_01v8 | GS 2.11 V, GD 2.11 V | 24.226 us | 53546.8 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn1n | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.03 V, BD 2.03 V | 24.226 us | 52497.9 ns |
| d40_rl50 ff_hot | xramp.xe1in | nfet_01v8 | GD 2.09 V, DS 2.11 V, BD 2.11 V | 24.226 us | 54262.7 ns |
| d40_rl50 ff_hot | xramp.xongb | nfet_01v8 | GS 2.11 V, GD 2.11 V | 15.238 us | 31619.3 ns |
| d40_rl50 ff_hot | xramp.xopgd | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.00 V, BD 2.00 V | 15.238 us | 27094.4 ns |
| d40_rl50 ff_hot | xramp.xopan | nfet_01v8 | GS 1.99 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 15.238 us | 38720.6 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xp3 | pfet_01v8 | GS 2.10 V, GD 2.10 V, DS 2.11 V, BD 2.11 V | 24.226 us | 53161.1 ns |
| d40_rl50 ff_hot | xramp.xopgc | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.00 V, BD 2.00 V | 24.226 us | 26102.7 ns |
| d40_rl50 ff_hot | xramp.xonap | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 15.238 us | 38179.9 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpin | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.04 V, BD 2.04 V | 24.226 us | 52371.3 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn2n | nfet_01v8 | GS 2.03 V, GD 2.11 V, DS 2.11 V, BD 2.11 V | 24.226 us | 52595.0 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn3n | nfet_01v8 | GS 2.11 V, GD 2.07 V, DS 1.99 V, BD 1.99 V | 24.226 us | 52679.5 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xsnn | nfet_01v8 | GS 1.99 V, GD 2.04 V, DS 2.11 V, BD 2.11 V | 2.901 us | 72494.6 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xp3 | pfet_01v8 | GS 2.11 V, GD 2.10 V, DS 2.11 V, BD 2.11 V | 17.234 us | 53249.6 ns |
| d40_rl50 ff_hot | xramp.xongc | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.00 V, BD 2.00 V | 17.234 us | 26661.9 ns |
| d40_rl50 ff_hot | xramp.xonp | pfet_01v8 | GS 2.00 V, GD 2.09 V, DS 2.07 V, BD 2.11 V | 24.226 us | 38185.1 ns |
| d40_rl50 ff_hot | xramp.xdb1n | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.03 V, BD 2.03 V | 24.226 us | 52566.1 ns |
| d40_rl50 ff_hot | xramp.xblga | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.03 V, BD 2.03 V | 24.226 us | 45066.9 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdpip | pfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.00 V, BD 2.00 V | 24.226 us | 51887.8 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdpp | pfet_01v8 | GS 2.05 V, GD 2.09 V, DS 2.11 V, BD 2.11 V | 24.226 us | 52241.9 ns |
| d40_rl50 ff_hot | xramp.xlqb | nfet_01v8 | GS 2.11 V, GD 2.11 V | 24.226 us | 52196.3 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xp2 | pfet_01v8 | GS 2.09 V, GD 2.09 V, DS 2.11 V, BD 2.11 V | 24.226 us | 54608.8 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdnn | nfet_01v8 | GS 2.11 V, GD 2.11 V, DS 2.08 V, BD 2.09 V | 2.901 us | 47236.1 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdnp | pfet_01v8 | GS 2.07 V, GD 2.11 V, DS 2.01 V, BD 2.01 V | 2.901 us | 47279.4 ns |
| d40_rl50 ff_hot | xramp.xopp | pfet_01v8 | GS 2.00 V, GD 2.09 V, DS 2.06 V, BD 2.11 V | 15.238 us | 38735.8 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xp2 | pfet_01v8 | GS 2.09 V, GD 2.09 V, DS 2.10 V, BD 2.10 V | 17.234 us | 54529.5 ns |
| d40_rl50 ff_hot | xramp.xsrc6 | pfet_01v8 | BD 2.10 V | 24.226 us | 50058.0 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xn3 | nfet_01v8 | GS 2.10 V, GD 2.10 V, DS 2.10 V, BD 2.10 V | 17.234 us | 53161.1 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xn3 | nfet_01v8 | GS 2.10 V, GD 2.10 V, DS 2.10 V, BD 2.10 V | 24.226 us | 53249.6 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xn2 | nfet_01v8 | GS 2.07 V, GD 2.09 V, DS 2.10 V, BD 2.10 V | 17.234 us | 54608.8 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xn2 | nfet_01v8 | GS 2.07 V, GD 2.09 V, DS 2.10 V, BD 2.10 V | 24.226 us | 54529.5 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xp1 | pfet_01v8 | GS 2.09 V, GD 2.05 V, DS 2.09 V, BD 2.09 V | 24.226 us | 26683.2 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xp1 | pfet_01v8 | GS 2.09 V, GD 2.05 V, DS 2.09 V, BD 2.09 V | 17.234 us | 27744.4 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdpn | nfet_01v8 | GS 2.09 V, GD 2.09 V, DS 2.00 V, BD 2.01 V | 24.226 us | 52241.9 ns |
| d40_rl50 ff_hot | xramp.xopn | nfet_01v8 | GS 2.09 V, GD 2.09 V, DS 1.99 V, BD 1.99 V | 17.234 us | 38735.8 ns |
| d40_rl50 ff_hot | xramp.xonn | nfet_01v8 | GS 2.09 V, GD 2.09 V, DS 1.99 V, BD 1.99 V | 24.226 us | 38185.1 ns |
| d40_rl50 ff_hot | xramp.xe1b | pfet_01v8 | BD 2.09 V | 24.226 us | 57506.7 ns |
| d40_rl50 ff_hot | xramp.xe1ip | pfet_01v8 | GS 2.09 V, GD 2.09 V | 24.226 us | 57506.7 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xmh | pfet_01v8 | GS 2.00 V, GD 2.08 V, DS 2.06 V, BD 2.09 V | 24.226 us | 311.6 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xdnin | nfet_01v8 | GS 2.09 V, GD 2.09 V, DS 2.00 V, BD 2.00 V | 23.226 us | 51778.8 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xmh | pfet_01v8 | GS 2.00 V, GD 2.08 V, DS 2.06 V, BD 2.09 V | 17.234 us | 310.2 ns |
| d40_rl50 ff_hot | xramp.xrqc | pfet_01v8 | GS 2.03 V, GD 2.03 V, DS 2.07 V, BD 2.08 V | 75.226 us | 51904.3 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xsnp | pfet_01v8 | GS 2.04 V, GD 2.04 V, DS 2.07 V, BD 2.07 V | 16.236 us | 72494.6 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xn1 | nfet_01v8 | GS 2.00 V, GD 2.05 V, DS 2.07 V, BD 2.07 V | 17.234 us | 33228.2 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xn1 | nfet_01v8 | GS 2.00 V, GD 2.05 V, DS 2.07 V, BD 2.07 V | 18.232 us | 32675.7 ns |
| d40_rl50 ff_hot | xdrive.xdriver.xmn3p | pfet_01v8 | GS 2.03 V, GD 2.07 V, DS 2.04 V, BD 2.04 V | 6.833 us | 52679.5 ns |
| d40_rl50 ff_hot | xramp.xstd | pfet_01v8 | GS 1.98 V, GD 2.06 V, DS 2.06 V, BD 2.06 V | 6.834 us | 793.0 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgnd | pfet_01v8 | GS 2.00 V, GD 2.04 V, DS 2.04 V, BD 2.04 V | 10.248 us | 51792.6 ns |
| d40_rl50 ff_hot | xramp.xrsb | nfet_01v8 | GS 1.99 V, GD 2.04 V, DS 2.04 V, BD 2.04 V | 59.224 us | 54676.6 ns |
| d40_rl50 ff_hot | xramp.xste | nfet_01v8 | GS 2.03 V, GD 2.03 V | 22.823 us | 45066.9 ns |
| d40_rl50 ff_hot | xramp.xrqa | nfet_01v8 | GD 2.03 V, DS 2.03 V, BD 2.03 V | 22.823 us | 54559.1 ns |
| d40_rl50 ff_hot | xramp.xrqb | nfet_01v8 | GD 2.03 V, DS 2.03 V, BD 2.03 V | 22.823 us | 54559.1 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpc | pfet_01v8 | GS 2.03 V, GD 2.03 V, DS 2.03 V, BD 2.03 V | 22.823 us | 51695.1 ns |
| d40_rl50 ff_hot | xramp.xblp | pfet_01v8 | GS 2.03 V, GD 2.01 V, DS 1.98 V, BD 1.98 V | 22.823 us | 941.8 ns |
| d40_rl50 ff_hot | xcore.xcomp.xp1 | pfet_01v8 | GD 2.01 V, DS 2.03 V, BD 2.03 V | 22.823 us | 62824.5 ns |
| d40_rl50 ff_hot | xramp.xlbb | nfet_01v8 | GS 2.03 V, GD 2.03 V | 22.823 us | 829.1 ns |
| d40_rl50 ff_hot | xdrive.xdeadtime.xgpb | nfet_01v8 | GS 2.00 V, GD 2.01 V | 3.849 us | 51778.8 ns |
| d40_rl50 ff_hot | xramp.xbln | nfet_01v8 | GS 1.99 V, GD 2.01 V, DS 2.01 V, BD 2.01 V | 21.824 us | 4849.3 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xs1 | nfet_01v8 | GS 2.01 V, BS 2.01 V | 24.226 us | 18443.3 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xs1 | nfet_01v8 | GS 2.01 V, BS 2.01 V | 17.234 us | 18617.0 ns |
| d40_rl50 ff_hot | xcore.xsync_p.xm1 | nfet_01v8 | BD 2.01 V | 17.234 us | 18617.0 ns |
| d40_rl50 ff_hot | xcore.xsync_n.xm1 | nfet_01v8 | BD 2.01 V | 24.226 us | 18443.3 ns |
| d40_rl50 ff_hot | xcore.xcomp.xm6 | nfet_01v8 | DS 2.01 V, BD 2.01 V | 22.823 us | 66657.6 ns |
| d40_rl50 ff_hot | xcore.xcomp.xn1 | nfet_01v8 | GS 2.01 V, GD 2.01 V | 22.823 us | 66657.6 ns |
| d40_rl50 ff_hot | xramp.xblan | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 1.98 V, BD 1.98 V | 22.824 us | 39910.6 ns |
| d40_rl50 ff_hot | xcore.xcomp.xm1 | pfet_01v8 | BD 1.99 V | 15.827 us | 36.8 ns |
| d60_rl150 tt | xramp.xlba | nfet_01v8 | GD 2.03 V, DS 2.17 V, BD 2.02 V | 60.475 us | 115.1 ns |
| d60_rl150 tt | xdrive.xdriver.xmn3p | pfet_01v8 | GD 2.16 V, DS 2.17 V, BD 2.17 V | 61.891 us | 2.6 ns |
| d60_rl150 tt | xdrive.xdriver.xsnp | pfet_01v8 | GS 2.17 V, GD 2.13 V, DS 2.02 V, BD 2.02 V | 61.891 us | 2.6 ns |
| d60_rl150 tt | xdrive.xdriver.xmn3n | nfet_01v8 | GS 2.03 V, GD 2.16 V | 61.891 us | 2.6 ns |
| d60_rl150 tt | xdrive.xdriver.xsnn | nfet_01v8 | GD 2.13 V | 61.891 us | 2.1 ns |
| d60_rl150 tt | xramp.xbkc | pfet_01v8 | GS 2.04 V, GD 2.04 V, DS 2.08 V | 58.857 us | 229.1 ns |
| d60_rl150 tt | xramp.xlqa | nfet_01v8 | GS 2.04 V, GD 2.04 V, DS 2.06 V | 58.857 us | 31.9 ns |
| d60_rl150 tt | xramp.xstb | nfet_01v8 | GS 2.05 V, GD 2.05 V | 57.458 us | 21.4 ns |
| d60_rl150 tt | xramp.xsta | nfet_01v8 | GD 2.04 V, DS 2.05 V, BD 2.04 V | 60.475 us | 20.9 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgpa | nfet_01v8 | DS 2.05 V, BD 2.03 V | 14.738 us | 430.9 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgna | nfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.485 us | 944.7 ns |
| d60_rl150 tt | xbridge.xmfo | nfet_01v8 | BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xenn | nfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgpip | pfet_01v8 | GD 2.03 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xdrive.xdeadtime.xbfp | pfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xob2p | pfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xopap | pfet_01v8 | GS 2.02 V, GD 2.01 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.0 ns |
| d60_rl150 tt | xramp.xopbp | pfet_01v8 | GS 2.04 V, GD 2.04 V, DS 2.02 V, BD 2.02 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xblap | pfet_01v8 | DS 2.04 V, BD 2.04 V | 60.475 us | 1.9 ns |
| d60_rl150 tt | xramp.xblbp | pfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.9 ns |
| d60_rl150 tt | xramp.xonbp | pfet_01v8 | GS 2.02 V, GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xongd | pfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.0 ns |
| d60_rl150 tt | xdrive.xdeadtime.xbsp | pfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgnc | pfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdnip | pfet_01v8 | GD 2.00 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgpd | pfet_01v8 | GS 2.04 V, GD 2.03 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xenp | pfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xrsd | pfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xe1jp | pfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.9 ns |
| d60_rl150 tt | xramp.xrqd | pfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.9 ns |
| d60_rl150 tt | xramp.xlbc | pfet_01v8 | GS 2.04 V, GD 2.03 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xrsc | pfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xdrive.xdeadtime.xbfn | nfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xdrive.xdeadtime.xbsn | nfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xonan | nfet_01v8 | GD 2.03 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.0 ns |
| d60_rl150 tt | xramp.xonbn | nfet_01v8 | GS 2.04 V, GD 2.04 V, DS 2.02 V, BD 2.02 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xrqc | pfet_01v8 | DS 2.04 V, BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xblgc | pfet_01v8 | GD 2.03 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.7 ns |
| d60_rl150 tt | xramp.xblgd | pfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.7 ns |
| d60_rl150 tt | xramp.xstf | pfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdpin | nfet_01v8 | GD 2.03 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgnb | nfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xonga | nfet_01v8 | GD 2.01 V, DS 2.02 V, BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xshb | nfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xopbn | nfet_01v8 | GS 2.02 V, GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xopgb | nfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.0 ns |
| d60_rl150 tt | xramp.xblbn | nfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xblgb | nfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xdb1p | pfet_01v8 | GD 2.03 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xdb2p | pfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xdb2n | nfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xdis | nfet_01v8 | GS 2.04 V, GD 2.00 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xopga | nfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xbkd | pfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xshc | pfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xshd | pfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xstc | pfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xdrive.xdriver.xmn1p | pfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xdrive.xdriver.xmn2p | pfet_01v8 | GS 2.04 V, GD 2.03 V | 60.475 us | 1.8 ns |
| d60_rl150 tt | xramp.xbka | nfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.7 ns |
| d60_rl150 tt | xramp.xbkb | nfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.7 ns |
| d60_rl150 tt | xramp.xrsa | nfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.7 ns |
| d60_rl150 tt | xramp.xob1n | nfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.7 ns |
| d60_rl150 tt | xramp.xob2n | nfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.7 ns |
| d60_rl150 tt | xramp.xsha | nfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.7 ns |
| d60_rl150 tt | xramp.xlbd | pfet_01v8 | GS 2.04 V, GD 2.02 V | 60.475 us | 1.6 ns |
| d60_rl150 tt | xramp.xlqc | pfet_01v8 | GD 2.04 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.7 ns |
| d60_rl150 tt | xramp.xlqd | pfet_01v8 | GD 2.02 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.6 ns |
| d60_rl150 tt | xramp.xob1p | pfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.6 ns |
| d60_rl150 tt | xdrive.xdriver.xmn1n | nfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.6 ns |
| d60_rl150 tt | xcore.xsync_p.xp3 | pfet_01v8 | GS 2.01 V, GD 2.01 V, DS 2.04 V, BD 2.04 V | 60.475 us | 0.9 ns |
| d60_rl150 tt | xramp.xopgc | pfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 0.9 ns |
| d60_rl150 tt | xramp.xe1in | nfet_01v8 | GD 1.99 V, DS 2.04 V, BD 2.04 V | 60.475 us | 1.6 ns |
| d60_rl150 tt | xramp.xe1jn | nfet_01v8 | GS 2.04 V, GD 2.04 V | 60.475 us | 1.6 ns |
| d60_rl150 tt | xdrive.xdeadtime.xgpin | nfet_01v8 | GS 2.03 V, GD 2.03 V | 60.475 us | 1.5 ns |
| d60_rl150 tt | xramp.xonap | pfet_01v8 | GS 2.03 V, GD 2.03 V, DS 2.02 V, BD 2.02 V | 60.475 us | 0.9 ns |
| d60_rl150 tt | xramp.xonp | pfet_01v8 | GD 2.00 V, DS 1.99 V, BD 2.03 V | 60.475 us | 0.7 ns |
| d60_rl150 tt | xdrive.xdriver.xmn2n | nfet_01v8 | GD 2.03 V, DS 2.03 V, BD 2.03 V | 60.475 us | 1.3 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdpip | pfet_01v8 | GS 2.03 V, GD 2.03 V | 60.475 us | 1.3 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdpp | pfet_01v8 | GD 2.01 V, DS 2.03 V, BD 2.03 V | 60.475 us | 1.2 ns |
| d60_rl150 tt | xramp.xdb1n | nfet_01v8 | GS 2.02 V, GD 2.03 V | 60.475 us | 1.3 ns |
| d60_rl150 tt | xcore.xsync_n.xp2 | pfet_01v8 | GS 1.99 V, DS 2.03 V, BD 2.03 V | 60.475 us | 0.7 ns |
| d60_rl150 tt | xcore.xsync_n.xp3 | pfet_01v8 | GS 2.03 V, GD 2.01 V, DS 2.01 V, BD 2.01 V | 60.475 us | 0.7 ns |
| d60_rl150 tt | xramp.xblga | nfet_01v8 | GS 2.03 V, GD 2.03 V | 60.475 us | 1.3 ns |
| d60_rl150 tt | xramp.xlqb | nfet_01v8 | GS 2.02 V, GD 2.02 V | 60.475 us | 1.2 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdnp | pfet_01v8 | GS 2.02 V | 60.475 us | 0.2 ns |
| d60_rl150 tt | xramp.xopgd | pfet_01v8 | GS 2.02 V, GD 2.01 V | 57.458 us | 0.9 ns |
| d60_rl150 tt | xramp.xopan | nfet_01v8 | GD 2.01 V, DS 2.02 V, BD 2.02 V | 57.458 us | 0.8 ns |
| d60_rl150 tt | xramp.xongb | nfet_01v8 | GS 2.02 V, GD 2.02 V | 57.458 us | 0.8 ns |
| d60_rl150 tt | xramp.xopp | pfet_01v8 | GD 1.99 V, BD 2.02 V | 57.458 us | 0.6 ns |
| d60_rl150 tt | xramp.xongc | pfet_01v8 | GS 2.01 V, GD 2.01 V | 57.458 us | 0.7 ns |
| d60_rl150 tt | xcore.xsync_p.xp1 | pfet_01v8 | GS 1.99 V, DS 2.01 V, BD 2.01 V | 60.475 us | 0.3 ns |
| d60_rl150 tt | xcore.xsync_p.xp2 | pfet_01v8 | GS 2.01 V, GD 1.99 V, DS 2.01 V, BD 2.01 V | 60.475 us | 0.6 ns |
| d60_rl150 tt | xcore.xsync_n.xn3 | nfet_01v8 | GS 1.99 V, GD 2.01 V, DS 2.01 V, BD 2.01 V | 60.475 us | 0.6 ns |
| d60_rl150 tt | xcore.xsync_n.xmh | pfet_01v8 | GD 1.99 V, BD 2.01 V | 60.475 us | 0.2 ns |
| d60_rl150 tt | xcore.xsync_n.xp1 | pfet_01v8 | GS 2.01 V, DS 1.99 V, BD 1.99 V | 60.475 us | 0.2 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdpn | nfet_01v8 | GS 2.01 V, GD 2.01 V | 60.475 us | 0.5 ns |
| d60_rl150 tt | xcore.xsync_p.xn2 | nfet_01v8 | GD 1.99 V, DS 2.01 V, BD 2.01 V | 60.475 us | 0.3 ns |
| d60_rl150 tt | xcore.xsync_p.xn3 | nfet_01v8 | GS 2.01 V, GD 2.01 V, DS 1.99 V, BD 1.99 V | 60.475 us | 0.6 ns |
| d60_rl150 tt | xramp.xonn | nfet_01v8 | GS 2.01 V, GD 2.00 V | 60.475 us | 0.3 ns |
| d60_rl150 tt | xramp.xsrc6 | pfet_01v8 | BD 2.00 V | 60.475 us | 0.1 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdnin | nfet_01v8 | GS 1.99 V, GD 2.00 V | 60.475 us | 0.3 ns |
| d60_rl150 tt | xdrive.xdeadtime.xdnn | nfet_01v8 | DS 1.99 V, BD 1.99 V | 60.475 us | 0.3 ns |
| d60_rl150 tt | xramp.xe1b | pfet_01v8 | BD 1.99 V | 60.475 us | 0.1 ns |
| d60_rl150 tt | xramp.xe1ip | pfet_01v8 | GS 1.99 V, GD 1.99 V | 60.475 us | 0.1 ns |
| d60_rl150 tt | xcore.xsync_n.xn2 | nfet_01v8 | DS 1.99 V, BD 1.99 V | 57.458 us | 0.2 ns |
| d60_rl150 tt | xcore.xsync_p.xmh | pfet_01v8 | BD 1.99 V | 57.458 us | 0.2 ns |
| d60_rl150 tt | xramp.xopn | nfet_01v8 | GS 1.99 V, GD 1.99 V | 57.458 us | 0.1 ns |
| d60_rl150 ss_cold | xdrive.xdriver.xmn3p | pfet_01v8 | GD 2.01 V, DS 2.02 V, BD 2.02 V | 67.002 us | 0.1 ns |
| d60_rl150 ss_cold | xdrive.xdriver.xsnp | pfet_01v8 | GS 2.02 V | 67.002 us | 0.1 ns |
| d60_rl150 ss_cold | xdrive.xdriver.xmn3n | nfet_01v8 | GD 2.01 V | 67.002 us | 0.1 ns |
| d60_rl150 ff_hot | xswitches.xmn | nfet_g5v0d10v5 | GD 6.11 V | 50.395 us | 179.6 ns |
| d60_rl150 ff_hot | xswitches.xmp | pfet_g5v0d10v5 | GD 5.70 V | 51.825 us | 1.9 ns |
| d60_rl150 ff_hot | xswitches.xmwg | pfet_g5v0d10v5 | GS 5.70 V | 51.825 us | 1.9 ns |
| d60_rl150 ff_hot | xswitches.xmwl | pfet_g5v0d10v5 | GS 5.68 V | 51.825 us | 1.7 ns |
| d60_rl150 ff_hot | xswitches.xmwo | pfet_g5v0d10v5 | GS 5.68 V | 51.825 us | 1.7 ns |
| d60_rl150 ff_hot | xramp.xlba | nfet_01v8 | GS 2.10 V, GD 2.22 V, DS 2.38 V, BD 2.22 V | 50.395 us | 15547.8 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmn3p | pfet_01v8 | GS 2.08 V, GD 2.30 V, DS 2.30 V, BD 2.30 V | 51.825 us | 15792.6 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xsnp | pfet_01v8 | GS 2.30 V, GD 2.27 V, DS 2.13 V, BD 2.13 V | 51.825 us | 33819.9 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmn3n | nfet_01v8 | GS 2.23 V, GD 2.30 V, DS 2.01 V, BD 2.01 V | 51.825 us | 20333.2 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpa | nfet_01v8 | GS 2.03 V, GD 2.09 V, DS 2.28 V, BD 2.23 V | 12.756 us | 29557.9 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xsnn | nfet_01v8 | GS 2.01 V, GD 2.27 V, DS 2.13 V, BD 2.13 V | 51.825 us | 33819.9 ns |
| d60_rl150 ff_hot | xramp.xstb | nfet_01v8 | GS 2.26 V, GD 2.26 V | 12.415 us | 26271.7 ns |
| d60_rl150 ff_hot | xramp.xsta | nfet_01v8 | GS 2.09 V, GD 2.23 V, DS 2.26 V, BD 2.23 V | 12.415 us | 23282.5 ns |
| d60_rl150 ff_hot | xramp.xlqa | nfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.25 V, BD 2.09 V | 51.825 us | 15403.1 ns |
| d60_rl150 ff_hot | xramp.xbka | nfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.24 V, BD 2.24 V | 14.372 us | 17613.9 ns |
| d60_rl150 ff_hot | xramp.xbkb | nfet_01v8 | GS 2.10 V, GD 2.24 V, DS 2.24 V, BD 2.24 V | 14.372 us | 288.1 ns |
| d60_rl150 ff_hot | xramp.xrsa | nfet_01v8 | GS 2.24 V, GD 2.24 V, DS 2.23 V, BD 2.23 V | 14.372 us | 17003.3 ns |
| d60_rl150 ff_hot | xramp.xrsc | pfet_01v8 | GS 2.23 V, GD 2.24 V, DS 2.22 V, BD 2.22 V | 14.372 us | 15596.4 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgna | nfet_01v8 | GS 2.09 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 44.401 us | 19023.9 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xbfn | nfet_01v8 | GS 2.09 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 15765.4 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xbsn | nfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.10 V, BD 2.10 V | 12.415 us | 15697.3 ns |
| d60_rl150 ff_hot | xbridge.xmfo | nfet_01v8 | BD 2.23 V | 12.415 us | 18785.9 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xbfp | pfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.10 V, BD 2.10 V | 12.415 us | 15765.4 ns |
| d60_rl150 ff_hot | xramp.xonan | nfet_01v8 | GS 2.01 V, GD 2.22 V, DS 2.23 V, BD 2.23 V | 12.415 us | 11966.5 ns |
| d60_rl150 ff_hot | xramp.xonbn | nfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 17132.3 ns |
| d60_rl150 ff_hot | xramp.xenn | nfet_01v8 | GS 2.23 V, GD 2.23 V, DS 1.98 V, BD 1.98 V | 12.415 us | 24668.8 ns |
| d60_rl150 ff_hot | xramp.xopbn | nfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 16073.0 ns |
| d60_rl150 ff_hot | xramp.xopgb | nfet_01v8 | GS 2.23 V, GD 2.23 V | 12.415 us | 10873.6 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdpin | nfet_01v8 | GS 2.04 V, GD 2.22 V, DS 2.23 V, BD 2.23 V | 12.415 us | 15409.9 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgnb | nfet_01v8 | GS 2.23 V, GD 2.23 V | 12.415 us | 1341.7 ns |
| d60_rl150 ff_hot | xramp.xob2p | pfet_01v8 | GS 2.10 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 15775.3 ns |
| d60_rl150 ff_hot | xramp.xonga | nfet_01v8 | GS 2.09 V, GD 2.22 V, DS 2.23 V, BD 2.23 V | 12.415 us | 19563.1 ns |
| d60_rl150 ff_hot | xramp.xshb | nfet_01v8 | GS 2.23 V, GD 2.23 V | 12.415 us | 20048.8 ns |
| d60_rl150 ff_hot | xramp.xblbn | nfet_01v8 | GS 1.98 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 10694.4 ns |
| d60_rl150 ff_hot | xramp.xblgb | nfet_01v8 | GS 2.23 V, GD 2.23 V | 12.415 us | 5254.8 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpip | pfet_01v8 | GS 2.03 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 15544.6 ns |
| d60_rl150 ff_hot | xramp.xonbp | pfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 17132.3 ns |
| d60_rl150 ff_hot | xramp.xongd | pfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.10 V, BD 2.10 V | 12.415 us | 9457.9 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xbsp | pfet_01v8 | GS 2.10 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 15697.3 ns |
| d60_rl150 ff_hot | xramp.xrsb | nfet_01v8 | GS 1.98 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 17003.3 ns |
| d60_rl150 ff_hot | xramp.xdb2n | nfet_01v8 | GS 2.10 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 22804.9 ns |
| d60_rl150 ff_hot | xramp.xdis | nfet_01v8 | GS 2.23 V, GD 2.20 V | 12.415 us | 15575.3 ns |
| d60_rl150 ff_hot | xramp.xenp | pfet_01v8 | GS 1.98 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 15819.7 ns |
| d60_rl150 ff_hot | xramp.xrsd | pfet_01v8 | GS 2.23 V, GD 2.23 V | 12.415 us | 15745.1 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgnc | pfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.09 V, BD 2.09 V | 12.415 us | 15581.4 ns |
| d60_rl150 ff_hot | xramp.xe1jp | pfet_01v8 | GS 1.98 V, GD 2.22 V, DS 2.23 V, BD 2.23 V | 12.415 us | 15798.9 ns |
| d60_rl150 ff_hot | xramp.xrqd | pfet_01v8 | GS 2.23 V, GD 2.23 V | 12.415 us | 15836.1 ns |
| d60_rl150 ff_hot | xramp.xbkd | pfet_01v8 | GS 2.23 V, GD 2.23 V | 12.415 us | 15579.6 ns |
| d60_rl150 ff_hot | xramp.xshc | pfet_01v8 | GS 2.06 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 17775.0 ns |
| d60_rl150 ff_hot | xramp.xshd | pfet_01v8 | GS 2.10 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 16831.8 ns |
| d60_rl150 ff_hot | xramp.xstc | pfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.12 V, BD 2.12 V | 12.415 us | 16028.8 ns |
| d60_rl150 ff_hot | xramp.xdb1p | pfet_01v8 | GS 2.10 V, GD 2.22 V, DS 2.23 V, BD 2.23 V | 12.415 us | 15696.4 ns |
| d60_rl150 ff_hot | xramp.xdb2p | pfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.10 V, BD 2.10 V | 12.415 us | 22804.9 ns |
| d60_rl150 ff_hot | xramp.xopga | nfet_01v8 | GS 2.06 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 22410.6 ns |
| d60_rl150 ff_hot | xramp.xbkc | pfet_01v8 | GS 2.19 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 15758.6 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdnip | pfet_01v8 | GS 2.09 V, GD 2.19 V, DS 2.23 V, BD 2.23 V | 12.415 us | 13305.8 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpd | pfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.03 V, BD 2.03 V | 12.415 us | 15344.3 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmn1p | pfet_01v8 | GS 2.09 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 15686.5 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmn2p | pfet_01v8 | GS 2.23 V, GD 2.22 V, DS 2.08 V, BD 2.08 V | 12.415 us | 15929.6 ns |
| d60_rl150 ff_hot | xramp.xblgc | pfet_01v8 | GS 2.10 V, GD 2.22 V, DS 2.23 V, BD 2.23 V | 12.415 us | 4541.9 ns |
| d60_rl150 ff_hot | xramp.xblgd | pfet_01v8 | GS 1.99 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 14739.4 ns |
| d60_rl150 ff_hot | xramp.xstf | pfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.12 V, BD 2.12 V | 12.415 us | 4393.3 ns |
| d60_rl150 ff_hot | xramp.xsha | nfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.06 V, BD 2.10 V | 12.415 us | 19182.1 ns |
| d60_rl150 ff_hot | xramp.xob1n | nfet_01v8 | GS 2.09 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 15616.4 ns |
| d60_rl150 ff_hot | xramp.xob2n | nfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.09 V, BD 2.09 V | 12.415 us | 15775.3 ns |
| d60_rl150 ff_hot | xramp.xopap | pfet_01v8 | GS 2.22 V, GD 2.22 V, DS 2.23 V, BD 2.23 V | 12.415 us | 12246.3 ns |
| d60_rl150 ff_hot | xramp.xopbp | pfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 16073.0 ns |
| d60_rl150 ff_hot | xramp.xrqa | nfet_01v8 | GD 2.09 V, DS 2.23 V, BD 2.23 V | 12.415 us | 17613.9 ns |
| d60_rl150 ff_hot | xramp.xrqb | nfet_01v8 | GS 2.15 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 17613.9 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmn1n | nfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.09 V, BD 2.09 V | 12.415 us | 15714.1 ns |
| d60_rl150 ff_hot | xramp.xlbd | pfet_01v8 | GS 2.23 V, GD 2.22 V, DS 2.10 V, BD 2.10 V | 12.415 us | 15536.9 ns |
| d60_rl150 ff_hot | xramp.xlqc | pfet_01v8 | GS 2.12 V, GD 2.23 V, DS 2.23 V, BD 2.23 V | 12.415 us | 15403.1 ns |
| d60_rl150 ff_hot | xramp.xlqd | pfet_01v8 | GS 2.10 V, GD 2.22 V, DS 2.23 V, BD 2.23 V | 12.415 us | 15536.9 ns |
| d60_rl150 ff_hot | xramp.xob1p | pfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.10 V, BD 2.10 V | 12.415 us | 15616.4 ns |
| d60_rl150 ff_hot | xramp.xopgd | pfet_01v8 | GS 2.23 V, GD 2.22 V, DS 2.06 V, BD 2.06 V | 15.387 us | 8935.6 ns |
| d60_rl150 ff_hot | xramp.xopan | nfet_01v8 | GS 2.01 V, GD 2.22 V, DS 2.23 V, BD 2.23 V | 15.387 us | 12246.3 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xp3 | pfet_01v8 | GS 2.21 V, GD 2.20 V, DS 2.23 V, BD 2.23 V | 12.415 us | 16060.6 ns |
| d60_rl150 ff_hot | xramp.xopgc | pfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.06 V, BD 2.06 V | 12.415 us | 8019.5 ns |
| d60_rl150 ff_hot | xramp.xongb | nfet_01v8 | GS 2.23 V, GD 2.23 V | 15.387 us | 11985.6 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpin | nfet_01v8 | GS 2.23 V, GD 2.23 V, DS 2.04 V, BD 2.04 V | 12.415 us | 15544.6 ns |
| d60_rl150 ff_hot | xramp.xblap | pfet_01v8 | GD 2.03 V, DS 2.23 V, BD 2.23 V | 12.415 us | 1657.9 ns |
| d60_rl150 ff_hot | xramp.xblbp | pfet_01v8 | GS 2.23 V, GD 2.23 V, DS 1.99 V, BD 1.99 V | 12.415 us | 10758.5 ns |
| d60_rl150 ff_hot | xramp.xonap | pfet_01v8 | GS 2.22 V, GD 2.22 V, DS 2.23 V, BD 2.23 V | 15.387 us | 11966.5 ns |
| d60_rl150 ff_hot | xdrive.xdriver.xmn2n | nfet_01v8 | GS 2.09 V, GD 2.22 V, DS 2.23 V, BD 2.23 V | 12.415 us | 15929.6 ns |
| d60_rl150 ff_hot | xramp.xlbc | pfet_01v8 | GS 2.22 V, GD 2.22 V, DS 2.10 V, BD 2.10 V | 18.363 us | 495.4 ns |
| d60_rl150 ff_hot | xramp.xonp | pfet_01v8 | GS 2.03 V, GD 2.20 V, DS 2.16 V, BD 2.22 V | 12.415 us | 11983.0 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xp3 | pfet_01v8 | GS 2.22 V, GD 2.20 V, DS 2.22 V, BD 2.22 V | 15.387 us | 16058.4 ns |
| d60_rl150 ff_hot | xramp.xongc | pfet_01v8 | GS 2.22 V, GD 2.22 V, DS 2.10 V, BD 2.10 V | 15.387 us | 7982.0 ns |
| d60_rl150 ff_hot | xramp.xe1in | nfet_01v8 | GD 2.15 V, DS 2.22 V, BD 2.22 V | 50.395 us | 16392.0 ns |
| d60_rl150 ff_hot | xramp.xe1jn | nfet_01v8 | GS 2.22 V, GD 2.22 V, DS 2.15 V, BD 2.15 V | 50.395 us | 16392.0 ns |
| d60_rl150 ff_hot | xramp.xopp | pfet_01v8 | GS 2.04 V, GD 2.20 V, DS 2.16 V, BD 2.22 V | 15.387 us | 12266.7 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdpip | pfet_01v8 | GS 2.22 V, GD 2.22 V, DS 2.09 V, BD 2.09 V | 12.415 us | 15409.9 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdpp | pfet_01v8 | GS 2.12 V, GD 2.20 V, DS 2.22 V, BD 2.22 V | 12.415 us | 15571.9 ns |
| d60_rl150 ff_hot | xramp.xdb1n | nfet_01v8 | GS 2.22 V, GD 2.22 V, DS 2.10 V, BD 2.10 V | 50.395 us | 15696.4 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xp2 | pfet_01v8 | GS 2.19 V, GD 2.18 V, DS 2.22 V, BD 2.22 V | 12.415 us | 17115.2 ns |
| d60_rl150 ff_hot | xramp.xblga | nfet_01v8 | GS 2.22 V, GD 2.22 V, DS 2.09 V, BD 2.09 V | 50.395 us | 12040.1 ns |
| d60_rl150 ff_hot | xramp.xlqb | nfet_01v8 | GS 2.22 V, GD 2.22 V | 50.395 us | 15547.8 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xp2 | pfet_01v8 | GS 2.20 V, GD 2.19 V, DS 2.21 V, BD 2.21 V | 15.387 us | 16980.8 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xn3 | nfet_01v8 | GS 2.20 V, GD 2.20 V, DS 2.21 V, BD 2.21 V | 12.415 us | 16058.4 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xn3 | nfet_01v8 | GS 2.20 V, GD 2.20 V, DS 2.21 V, BD 2.21 V | 15.387 us | 16060.6 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xn2 | nfet_01v8 | GS 2.15 V, GD 2.19 V, DS 2.20 V, BD 2.20 V | 12.415 us | 16980.8 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xn2 | nfet_01v8 | GS 2.15 V, GD 2.18 V, DS 2.20 V, BD 2.20 V | 15.387 us | 17115.2 ns |
| d60_rl150 ff_hot | xramp.xsrc6 | pfet_01v8 | BD 2.20 V | 12.415 us | 14464.0 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdpn | nfet_01v8 | GS 2.20 V, GD 2.20 V, DS 2.03 V, BD 2.04 V | 12.415 us | 15571.9 ns |
| d60_rl150 ff_hot | xramp.xonn | nfet_01v8 | GS 2.20 V, GD 2.20 V, DS 2.01 V, BD 2.01 V | 12.415 us | 11983.0 ns |
| d60_rl150 ff_hot | xramp.xopn | nfet_01v8 | GS 2.20 V, GD 2.20 V, DS 2.01 V, BD 2.01 V | 15.387 us | 12266.7 ns |
| d60_rl150 ff_hot | xramp.xrqc | pfet_01v8 | GS 2.09 V, GD 2.09 V, DS 2.18 V, BD 2.20 V | 18.363 us | 15407.2 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xp1 | pfet_01v8 | GS 2.19 V, GD 2.13 V, DS 2.20 V, BD 2.20 V | 12.415 us | 8285.7 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xmh | pfet_01v8 | GS 2.08 V, GD 2.18 V, DS 2.15 V, BD 2.20 V | 12.415 us | 358.9 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xp1 | pfet_01v8 | GS 2.20 V, GD 2.13 V, DS 2.19 V, BD 2.19 V | 12.415 us | 8843.0 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xmh | pfet_01v8 | GS 2.09 V, GD 2.18 V, DS 2.14 V, BD 2.19 V | 15.387 us | 386.0 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdnin | nfet_01v8 | GS 2.19 V, GD 2.19 V, DS 2.09 V, BD 2.09 V | 12.415 us | 15351.1 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdnn | nfet_01v8 | GS 2.12 V, GD 2.12 V, DS 2.18 V, BD 2.19 V | 12.415 us | 15137.1 ns |
| d60_rl150 ff_hot | xramp.xe1ip | pfet_01v8 | GS 2.15 V, GD 2.15 V, DS 1.98 V, BD 1.98 V | 50.395 us | 17646.4 ns |
| d60_rl150 ff_hot | xramp.xe1b | pfet_01v8 | BD 2.15 V | 50.395 us | 17646.4 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xn1 | nfet_01v8 | GS 2.08 V, GD 2.13 V, DS 2.15 V, BD 2.15 V | 12.415 us | 11070.7 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xn1 | nfet_01v8 | GS 2.08 V, GD 2.13 V, DS 2.15 V, BD 2.15 V | 15.388 us | 10951.8 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xdnp | pfet_01v8 | GS 2.13 V, GD 2.12 V, DS 2.09 V, BD 2.09 V | 50.394 us | 15137.1 ns |
| d60_rl150 ff_hot | xramp.xstd | pfet_01v8 | GS 1.98 V, GD 2.12 V, DS 2.12 V, BD 2.12 V | 47.754 us | 224.1 ns |
| d60_rl150 ff_hot | xramp.xblp | pfet_01v8 | GS 2.10 V, GD 2.04 V | 51.825 us | 479.4 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpc | pfet_01v8 | GS 2.10 V, GD 2.09 V, DS 2.03 V, BD 2.03 V | 51.825 us | 15209.0 ns |
| d60_rl150 ff_hot | xcore.xcomp.xp1 | pfet_01v8 | GD 2.06 V, DS 2.10 V, BD 2.10 V | 51.825 us | 21290.8 ns |
| d60_rl150 ff_hot | xramp.xste | nfet_01v8 | GS 2.09 V, GD 2.09 V | 51.825 us | 12040.1 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgpb | nfet_01v8 | GS 2.09 V, GD 2.09 V | 51.825 us | 15351.1 ns |
| d60_rl150 ff_hot | xramp.xlbb | nfet_01v8 | GS 2.09 V, GD 2.09 V | 51.825 us | 341.4 ns |
| d60_rl150 ff_hot | xdrive.xdeadtime.xgnd | pfet_01v8 | GS 2.09 V, GD 2.09 V, DS 2.09 V, BD 2.09 V | 51.825 us | 15266.9 ns |
| d60_rl150 ff_hot | xcore.xcomp.xm1 | pfet_01v8 | BD 2.08 V | 51.825 us | 6954.6 ns |
| d60_rl150 ff_hot | xcore.xcomp.xm6 | nfet_01v8 | GD 2.04 V, DS 2.06 V, BD 2.06 V | 51.825 us | 23357.7 ns |
| d60_rl150 ff_hot | xcore.xcomp.xn1 | nfet_01v8 | GS 2.06 V, GD 2.06 V | 51.825 us | 23357.7 ns |
| d60_rl150 ff_hot | xramp.xbln | nfet_01v8 | GS 1.99 V, GD 2.04 V, DS 2.03 V, BD 2.03 V | 51.826 us | 2344.7 ns |
| d60_rl150 ff_hot | xramp.xblan | nfet_01v8 | GS 2.03 V, GD 2.03 V, DS 1.98 V, BD 1.98 V | 51.826 us | 9357.6 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xs1 | nfet_01v8 | GS 2.03 V, BS 2.03 V | 50.395 us | 4612.8 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xs1 | nfet_01v8 | GS 2.03 V, BS 2.03 V | 15.388 us | 4236.2 ns |
| d60_rl150 ff_hot | xcore.xsync_n.xm1 | nfet_01v8 | BD 2.03 V | 50.395 us | 4612.8 ns |
| d60_rl150 ff_hot | xcore.xsync_p.xm1 | nfet_01v8 | BD 2.03 V | 15.387 us | 4236.2 ns |

## Every device

The worst voltage of each device over every run. The last column names the run and the terminal pair that come nearest to the device's rating, as a share of it.

| Device | Kind | \|VGS\| | \|VGD\| | \|VDS\| | \|VBS\| | \|VBD\| | Nearest its rating |
|---|---|---|---|---|---|---|---|
| xbias.xmn1 | nfet_01v8 | 0.92 | 0.00 | 0.92 |  | 0.92 | 46%, GS in d60_rl150 ss_cold |
| xbias.xmn2 | nfet_01v8 | 0.92 | 0.73 | 0.92 |  | 0.92 | 47%, DS in d60_rl150 ff_hot |
| xbridge.xmbs | nfet_01v8 | 0.92 | 0.57 | 1.16 |  | 1.16 | 58%, DS in d60_rl150 ff_hot |
| xbridge.xmfo | nfet_01v8 | 0.81 | 1.19 | 1.73 | 0.80 | 2.23 | 113%, BD in d60_rl150 ff_hot |
| xbridge.xmfs | nfet_01v8 | 0.70 | 0.00 | 0.70 | 0.75 | 1.45 | 73%, BD in d60_rl150 ss_cold |
| xbridge.xmsn | nfet_01v8 | 0.92 | 1.07 | 1.34 |  | 1.34 | 68%, DS in d60_rl150 ff_hot |
| xbridge.xmsp | nfet_01v8 | 0.92 | 1.08 | 1.35 |  | 1.35 | 68%, DS in d60_rl150 ff_hot |
| xbridge.xmzsn | nfet_01v8 | 0.92 | 0.94 | 1.21 |  | 1.21 | 61%, DS in d60_rl150 ff_hot |
| xbridge.xmzsp | nfet_01v8 | 0.92 | 0.95 | 1.21 |  | 1.21 | 61%, DS in d60_rl150 ff_hot |
| xcore.x42 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d40_rl50 tt |
| xcore.x68 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d40_rl50 tt |
| xcore.x69 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d40_rl50 tt |
| xcore.x77 (dummy) | nfet_01v8 | 0.00 | 0.00 | 0.00 |  |  | 0%, GS in d40_rl50 tt |
| xcore.xcomp.xm3 | nfet_01v8 | 0.95 | 0.00 | 0.95 |  | 0.95 | 48%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xm4 | nfet_01v8 | 0.95 | 0.89 | 0.87 |  | 0.87 | 48%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xm6 | nfet_01v8 | 0.87 | 2.04 | 2.06 |  | 2.06 | 104%, DS in d60_rl150 ff_hot |
| xcore.xcomp.xmb | nfet_01v8 | 0.92 | 0.68 | 0.98 |  | 0.98 | 49%, DS in d60_rl150 ff_hot |
| xcore.xcomp.xn1 | nfet_01v8 | 2.06 | 2.06 | 1.94 |  | 1.94 | 104%, GS in d60_rl150 ff_hot |
| xcore.xsync_n.xm1 | nfet_01v8 | 0.77 | 0.00 | 0.77 | 1.45 | 2.03 | 102%, BD in d60_rl150 ff_hot |
| xcore.xsync_n.xm2 | nfet_01v8 | 1.58 | 1.57 | 1.31 |  | 1.31 | 80%, GS in d60_rl150 ff_hot |
| xcore.xsync_n.xmb | nfet_01v8 | 0.92 | 0.70 | 0.96 |  | 0.96 | 49%, DS in d60_rl150 ff_hot |
| xcore.xsync_n.xn1 | nfet_01v8 | 2.08 | 2.13 | 2.15 |  | 2.15 | 109%, DS in d60_rl150 ff_hot |
| xcore.xsync_n.xn2 | nfet_01v8 | 2.15 | 2.18 | 2.20 |  | 2.20 | 111%, DS in d60_rl150 ff_hot |
| xcore.xsync_n.xn3 | nfet_01v8 | 2.20 | 2.20 | 2.21 |  | 2.21 | 111%, DS in d60_rl150 ff_hot |
| xcore.xsync_n.xs1 | nfet_01v8 | 2.03 | 1.77 | 0.53 | 2.03 | 1.58 | 103%, GS in d60_rl150 ff_hot |
| xcore.xsync_p.xm1 | nfet_01v8 | 0.77 | 0.00 | 0.77 | 1.45 | 2.03 | 102%, BD in d60_rl150 ff_hot |
| xcore.xsync_p.xm2 | nfet_01v8 | 1.58 | 1.57 | 1.32 |  | 1.32 | 80%, GS in d60_rl150 ff_hot |
| xcore.xsync_p.xmb | nfet_01v8 | 0.92 | 0.69 | 0.96 |  | 0.96 | 48%, DS in d60_rl150 ff_hot |
| xcore.xsync_p.xn1 | nfet_01v8 | 2.08 | 2.13 | 2.15 |  | 2.15 | 108%, DS in d60_rl150 ff_hot |
| xcore.xsync_p.xn2 | nfet_01v8 | 2.15 | 2.19 | 2.20 |  | 2.20 | 111%, DS in d60_rl150 ff_hot |
| xcore.xsync_p.xn3 | nfet_01v8 | 2.20 | 2.20 | 2.21 |  | 2.21 | 111%, DS in d60_rl150 ff_hot |
| xcore.xsync_p.xs1 | nfet_01v8 | 2.03 | 1.80 | 0.53 | 2.03 | 1.58 | 103%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xbfn | nfet_01v8 | 2.09 | 2.23 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xbsn | nfet_01v8 | 2.23 | 2.23 | 2.10 |  | 2.10 | 113%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdnin | nfet_01v8 | 2.19 | 2.19 | 2.09 |  | 2.09 | 111%, GD in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdnn | nfet_01v8 | 2.12 | 2.12 | 2.18 | 1.17 | 2.19 | 111%, BD in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdns | nfet_01v8 | 0.92 | 0.92 | 1.17 |  | 1.17 | 59%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdpin | nfet_01v8 | 2.04 | 2.22 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdpn | nfet_01v8 | 2.20 | 2.20 | 2.03 | 1.21 | 2.04 | 111%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdps | nfet_01v8 | 0.92 | 0.92 | 1.21 |  | 1.21 | 61%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgna | nfet_01v8 | 2.09 | 2.23 | 2.23 | 1.59 | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgnb | nfet_01v8 | 2.23 | 2.23 | 1.59 |  | 1.59 | 113%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpa | nfet_01v8 | 2.03 | 2.09 | 2.28 | 1.62 | 2.23 | 115%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpb | nfet_01v8 | 2.09 | 2.09 | 1.62 |  | 1.62 | 106%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpin | nfet_01v8 | 2.23 | 2.23 | 2.04 |  | 2.04 | 112%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xmn1n | nfet_01v8 | 2.23 | 2.23 | 2.09 |  | 2.09 | 113%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xmn2n | nfet_01v8 | 2.09 | 2.22 | 2.23 |  | 2.23 | 112%, DS in d60_rl150 ff_hot |
| xdrive.xdriver.xmn3n | nfet_01v8 | 2.23 | 2.30 | 2.01 |  | 2.01 | 116%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xsnn | nfet_01v8 | 2.01 | 2.27 | 2.13 |  | 2.13 | 115%, GD in d60_rl150 ff_hot |
| xdrive.xselect.xsdd | nfet_01v8 | 0.92 | 0.68 | 1.27 |  | 1.27 | 64%, DS in d60_rl150 ff_hot |
| xdrive.xselect.xsod | nfet_01v8 | 0.92 | 0.91 | 1.28 |  | 1.28 | 65%, DS in d60_rl150 ff_hot |
| xramp.xbka | nfet_01v8 | 2.23 | 2.23 | 2.24 |  | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xramp.xbkb | nfet_01v8 | 2.10 | 2.24 | 2.24 |  | 2.24 | 113%, DS in d60_rl150 ff_hot |
| xramp.xblan | nfet_01v8 | 2.03 | 2.03 | 1.98 |  | 1.98 | 103%, GD in d60_rl150 ff_hot |
| xramp.xblbn | nfet_01v8 | 1.98 | 2.23 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xramp.xblga | nfet_01v8 | 2.22 | 2.22 | 2.09 | 1.77 | 2.09 | 112%, GD in d60_rl150 ff_hot |
| xramp.xblgb | nfet_01v8 | 2.23 | 2.23 | 1.77 |  | 1.77 | 113%, GS in d60_rl150 ff_hot |
| xramp.xbln | nfet_01v8 | 1.99 | 2.04 | 2.03 | 1.42 | 2.03 | 103%, GD in d60_rl150 ff_hot |
| xramp.xbls | nfet_01v8 | 0.92 | 0.90 | 1.42 |  | 1.42 | 72%, DS in d60_rl150 ff_hot |
| xramp.xdb1n | nfet_01v8 | 2.22 | 2.22 | 2.10 |  | 2.10 | 112%, GD in d60_rl150 ff_hot |
| xramp.xdb2n | nfet_01v8 | 2.10 | 2.23 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xramp.xdis | nfet_01v8 | 2.23 | 2.20 | 0.57 |  | 0.57 | 113%, GS in d60_rl150 ff_hot |
| xramp.xe1c | nfet_01v8 | 0.89 | 0.00 | 0.89 |  | 0.89 | 45%, GS in d60_rl150 ss_cold |
| xramp.xe1d | nfet_01v8 | 0.89 | 0.89 | 1.11 |  | 1.11 | 56%, DS in d60_rl150 ff_hot |
| xramp.xe1in | nfet_01v8 | 1.11 | 2.15 | 2.22 |  | 2.22 | 112%, DS in d60_rl150 ff_hot |
| xramp.xe1jn | nfet_01v8 | 2.22 | 2.22 | 2.15 |  | 2.15 | 112%, GS in d60_rl150 ff_hot |
| xramp.xenn | nfet_01v8 | 2.23 | 2.23 | 1.99 |  | 1.99 | 113%, GS in d60_rl150 ff_hot |
| xramp.xlba | nfet_01v8 | 2.10 | 2.22 | 2.38 | 1.65 | 2.22 | 120%, DS in d60_rl150 ff_hot |
| xramp.xlbb | nfet_01v8 | 2.09 | 2.09 | 1.65 |  | 1.65 | 106%, GS in d60_rl150 ff_hot |
| xramp.xlqa | nfet_01v8 | 2.23 | 2.23 | 2.25 | 1.66 | 2.09 | 114%, DS in d60_rl150 ff_hot |
| xramp.xlqb | nfet_01v8 | 2.22 | 2.22 | 1.66 |  | 1.66 | 112%, GS in d60_rl150 ff_hot |
| xramp.xob1n | nfet_01v8 | 2.09 | 2.23 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xramp.xob2n | nfet_01v8 | 2.23 | 2.23 | 2.09 |  | 2.09 | 113%, GS in d60_rl150 ff_hot |
| xramp.xonan | nfet_01v8 | 2.01 | 2.22 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xramp.xonbn | nfet_01v8 | 2.23 | 2.23 | 2.23 |  | 2.23 | 113%, GS in d60_rl150 ff_hot |
| xramp.xonga | nfet_01v8 | 2.09 | 2.22 | 2.23 | 1.62 | 2.23 | 113%, BD in d60_rl150 ff_hot |
| xramp.xongb | nfet_01v8 | 2.23 | 2.23 | 1.62 |  | 1.62 | 112%, GS in d60_rl150 ff_hot |
| xramp.xonn | nfet_01v8 | 2.20 | 2.20 | 2.01 | 1.19 | 2.01 | 111%, GS in d60_rl150 ff_hot |
| xramp.xons | nfet_01v8 | 0.92 | 0.92 | 1.19 |  | 1.19 | 60%, DS in d60_rl150 ff_hot |
| xramp.xopan | nfet_01v8 | 2.01 | 2.22 | 2.23 |  | 2.23 | 112%, DS in d60_rl150 ff_hot |
| xramp.xopbn | nfet_01v8 | 2.23 | 2.23 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xramp.xopga | nfet_01v8 | 2.06 | 2.23 | 2.23 | 1.85 | 2.23 | 113%, BD in d60_rl150 ff_hot |
| xramp.xopgb | nfet_01v8 | 2.23 | 2.23 | 1.85 |  | 1.85 | 113%, GS in d60_rl150 ff_hot |
| xramp.xopn | nfet_01v8 | 2.20 | 2.20 | 2.01 | 1.15 | 2.01 | 111%, GS in d60_rl150 ff_hot |
| xramp.xops | nfet_01v8 | 0.92 | 0.92 | 1.15 |  | 1.15 | 58%, DS in d60_rl150 ff_hot |
| xramp.xrqa | nfet_01v8 | 1.94 | 2.09 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xramp.xrqb | nfet_01v8 | 2.15 | 2.23 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xramp.xrsa | nfet_01v8 | 2.24 | 2.24 | 2.23 |  | 2.23 | 113%, GS in d60_rl150 ff_hot |
| xramp.xrsb | nfet_01v8 | 1.99 | 2.23 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xramp.xsha | nfet_01v8 | 2.23 | 2.23 | 2.06 | 1.63 | 2.10 | 113%, GS in d60_rl150 ff_hot |
| xramp.xshb | nfet_01v8 | 2.23 | 2.23 | 1.63 |  | 1.63 | 113%, GS in d60_rl150 ff_hot |
| xramp.xsta | nfet_01v8 | 2.09 | 2.23 | 2.26 | 1.51 | 2.23 | 114%, DS in d60_rl150 ff_hot |
| xramp.xstb | nfet_01v8 | 2.26 | 2.26 | 1.51 | 0.15 | 1.51 | 114%, GS in d60_rl150 ff_hot |
| xramp.xste | nfet_01v8 | 2.09 | 2.09 | 0.15 |  | 0.15 | 106%, GS in d60_rl150 ff_hot |
| xbias.xmp1 | pfet_01v8 | 1.43 | 0.00 | 1.43 |  | 1.43 | 72%, GS in d60_rl150 ss_cold |
| xbridge.xmbd | pfet_01v8 | 1.22 | 0.00 | 1.22 |  | 1.22 | 62%, GS in d60_rl150 ss_cold |
| xbridge.xmbm | pfet_01v8 | 1.22 | 1.14 | 1.19 |  | 1.19 | 62%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xm1 | pfet_01v8 | 0.97 | 0.63 | 1.27 | 1.29 | 2.08 | 105%, BD in d60_rl150 ff_hot |
| xcore.xcomp.xm2 | pfet_01v8 | 1.09 | 0.92 | 0.62 | 1.29 | 1.33 | 67%, BD in d60_rl150 ff_hot |
| xcore.xcomp.xm7 | pfet_01v8 | 1.36 | 1.35 | 1.38 |  | 1.38 | 69%, DS in d60_rl150 ss_cold |
| xcore.xcomp.xmr | pfet_01v8 | 1.36 | 0.00 | 1.36 |  | 1.36 | 69%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xmt | pfet_01v8 | 1.36 | 1.13 | 1.29 |  | 1.29 | 69%, GS in d60_rl150 ss_cold |
| xcore.xcomp.xp1 | pfet_01v8 | 1.38 | 2.06 | 2.10 |  | 2.10 | 106%, DS in d60_rl150 ff_hot |
| xcore.xsync_n.xmh | pfet_01v8 | 2.08 | 2.18 | 2.15 | 1.22 | 2.20 | 111%, BD in d60_rl150 ff_hot |
| xcore.xsync_n.xp1 | pfet_01v8 | 2.20 | 2.13 | 2.19 |  | 2.19 | 111%, GS in d60_rl150 ff_hot |
| xcore.xsync_n.xp2 | pfet_01v8 | 2.19 | 2.18 | 2.22 |  | 2.22 | 112%, DS in d60_rl150 ff_hot |
| xcore.xsync_n.xp3 | pfet_01v8 | 2.22 | 2.20 | 2.22 |  | 2.22 | 112%, DS in d60_rl150 ff_hot |
| xcore.xsync_p.xmh | pfet_01v8 | 2.09 | 2.18 | 2.14 | 1.23 | 2.19 | 111%, BD in d60_rl150 ff_hot |
| xcore.xsync_p.xp1 | pfet_01v8 | 2.19 | 2.13 | 2.20 |  | 2.20 | 111%, DS in d60_rl150 ff_hot |
| xcore.xsync_p.xp2 | pfet_01v8 | 2.20 | 2.19 | 2.21 |  | 2.21 | 112%, DS in d60_rl150 ff_hot |
| xcore.xsync_p.xp3 | pfet_01v8 | 2.21 | 2.20 | 2.23 |  | 2.23 | 112%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xbfp | pfet_01v8 | 2.23 | 2.23 | 2.10 |  | 2.10 | 113%, GD in d60_rl150 ff_hot |
| xdrive.xdeadtime.xbsp | pfet_01v8 | 2.10 | 2.23 | 2.23 |  | 2.23 | 113%, GD in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdnip | pfet_01v8 | 2.09 | 2.19 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdnp | pfet_01v8 | 2.13 | 2.12 | 2.09 |  | 2.09 | 108%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdpip | pfet_01v8 | 2.22 | 2.22 | 2.09 |  | 2.09 | 112%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xdpp | pfet_01v8 | 2.12 | 2.20 | 2.22 |  | 2.22 | 112%, DS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgnc | pfet_01v8 | 2.23 | 2.23 | 2.09 |  | 2.09 | 113%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgnd | pfet_01v8 | 2.09 | 2.09 | 2.09 |  | 2.09 | 105%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpc | pfet_01v8 | 2.10 | 2.09 | 2.03 |  | 2.03 | 106%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpd | pfet_01v8 | 2.23 | 2.23 | 2.03 |  | 2.03 | 113%, GS in d60_rl150 ff_hot |
| xdrive.xdeadtime.xgpip | pfet_01v8 | 2.03 | 2.23 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xdrive.xdriver.xmn1p | pfet_01v8 | 2.09 | 2.23 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xdrive.xdriver.xmn2p | pfet_01v8 | 2.23 | 2.22 | 2.08 |  | 2.08 | 113%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xmn3p | pfet_01v8 | 2.08 | 2.30 | 2.30 |  | 2.30 | 116%, DS in d60_rl150 ff_hot |
| xdrive.xdriver.xsnp | pfet_01v8 | 2.30 | 2.27 | 2.13 |  | 2.13 | 116%, GS in d60_rl150 ff_hot |
| xramp.xbkc | pfet_01v8 | 2.19 | 2.23 | 2.23 | 0.30 | 2.23 | 113%, BD in d60_rl150 ff_hot |
| xramp.xbkd | pfet_01v8 | 2.23 | 2.23 | 0.30 |  | 0.30 | 113%, GS in d60_rl150 ff_hot |
| xramp.xblap | pfet_01v8 | 1.98 | 2.03 | 2.23 |  | 2.23 | 112%, DS in d60_rl150 ff_hot |
| xramp.xblbp | pfet_01v8 | 2.23 | 2.23 | 1.99 |  | 1.99 | 112%, GS in d60_rl150 ff_hot |
| xramp.xblgc | pfet_01v8 | 2.10 | 2.22 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xramp.xblgd | pfet_01v8 | 1.99 | 2.23 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xramp.xblp | pfet_01v8 | 2.10 | 2.04 | 1.98 |  | 1.98 | 106%, GS in d60_rl150 ff_hot |
| xramp.xdb1p | pfet_01v8 | 2.10 | 2.22 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xramp.xdb2p | pfet_01v8 | 2.23 | 2.23 | 2.10 |  | 2.10 | 113%, GS in d60_rl150 ff_hot |
| xramp.xe1a | pfet_01v8 | 1.32 | 0.86 | 0.93 | 0.94 | 1.39 | 70%, BD in d60_rl150 ff_hot |
| xramp.xe1b | pfet_01v8 | 1.06 | 0.65 | 1.57 | 0.94 | 2.15 | 109%, BD in d60_rl150 ff_hot |
| xramp.xe1ip | pfet_01v8 | 2.15 | 2.15 | 1.98 |  | 1.98 | 109%, GD in d60_rl150 ff_hot |
| xramp.xe1jp | pfet_01v8 | 1.98 | 2.22 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xramp.xe1t | pfet_01v8 | 1.43 | 1.35 | 0.94 |  | 0.94 | 72%, GS in d60_rl150 ss_cold |
| xramp.xenp | pfet_01v8 | 1.98 | 2.23 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xramp.xlbc | pfet_01v8 | 2.22 | 2.22 | 2.10 |  | 2.10 | 112%, GS in d60_rl150 ff_hot |
| xramp.xlbd | pfet_01v8 | 2.23 | 2.22 | 2.10 |  | 2.10 | 112%, GS in d60_rl150 ff_hot |
| xramp.xlqc | pfet_01v8 | 2.12 | 2.23 | 2.23 |  | 2.23 | 112%, DS in d60_rl150 ff_hot |
| xramp.xlqd | pfet_01v8 | 2.10 | 2.22 | 2.23 |  | 2.23 | 112%, DS in d60_rl150 ff_hot |
| xramp.xob1p | pfet_01v8 | 2.23 | 2.23 | 2.10 |  | 2.10 | 112%, GS in d60_rl150 ff_hot |
| xramp.xob2p | pfet_01v8 | 2.10 | 2.23 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xramp.xonap | pfet_01v8 | 2.22 | 2.22 | 2.23 |  | 2.23 | 112%, DS in d60_rl150 ff_hot |
| xramp.xonbp | pfet_01v8 | 2.23 | 2.23 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xramp.xongc | pfet_01v8 | 2.22 | 2.22 | 2.10 |  | 2.10 | 112%, GS in d60_rl150 ff_hot |
| xramp.xongd | pfet_01v8 | 2.23 | 2.23 | 2.10 |  | 2.10 | 113%, GS in d60_rl150 ff_hot |
| xramp.xonl | pfet_01v8 | 1.43 | 1.43 | 1.40 |  | 1.40 | 72%, GS in d60_rl150 ss_cold |
| xramp.xonp | pfet_01v8 | 2.03 | 2.20 | 2.16 | 1.40 | 2.22 | 112%, BD in d60_rl150 ff_hot |
| xramp.xopap | pfet_01v8 | 2.22 | 2.22 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xramp.xopbp | pfet_01v8 | 2.23 | 2.23 | 2.23 |  | 2.23 | 113%, GS in d60_rl150 ff_hot |
| xramp.xopgc | pfet_01v8 | 2.23 | 2.23 | 2.06 |  | 2.06 | 112%, GS in d60_rl150 ff_hot |
| xramp.xopgd | pfet_01v8 | 2.23 | 2.22 | 2.06 |  | 2.06 | 112%, GS in d60_rl150 ff_hot |
| xramp.xopl | pfet_01v8 | 1.43 | 1.43 | 1.41 |  | 1.41 | 72%, GS in d60_rl150 ss_cold |
| xramp.xopp | pfet_01v8 | 2.04 | 2.20 | 2.16 | 1.41 | 2.22 | 112%, BD in d60_rl150 ff_hot |
| xramp.xrqc | pfet_01v8 | 2.09 | 2.09 | 2.18 | 1.53 | 2.20 | 111%, BD in d60_rl150 ff_hot |
| xramp.xrqd | pfet_01v8 | 2.23 | 2.23 | 1.53 |  | 1.53 | 113%, GS in d60_rl150 ff_hot |
| xramp.xrsc | pfet_01v8 | 2.23 | 2.24 | 2.22 | 1.68 | 2.22 | 113%, GD in d60_rl150 ff_hot |
| xramp.xrsd | pfet_01v8 | 2.23 | 2.23 | 1.68 |  | 1.68 | 113%, GS in d60_rl150 ff_hot |
| xramp.xshc | pfet_01v8 | 2.06 | 2.23 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xramp.xshd | pfet_01v8 | 2.10 | 2.23 | 2.23 |  | 2.23 | 113%, DS in d60_rl150 ff_hot |
| xramp.xsrc1 | pfet_01v8 | 1.43 | 1.39 | 0.06 |  | 0.06 | 72%, GS in d60_rl150 ss_cold |
| xramp.xsrc2 | pfet_01v8 | 1.39 | 1.36 | 0.04 | 0.06 | 0.09 | 70%, GS in d60_rl150 ss_cold |
| xramp.xsrc3 | pfet_01v8 | 1.36 | 1.33 | 0.04 | 0.09 | 0.13 | 69%, GS in d60_rl150 ss_cold |
| xramp.xsrc4 | pfet_01v8 | 1.33 | 1.29 | 0.04 | 0.13 | 0.17 | 67%, GS in d60_rl150 ss_cold |
| xramp.xsrc5 | pfet_01v8 | 1.29 | 1.25 | 0.06 | 0.17 | 0.23 | 65%, GS in d60_rl150 ss_cold |
| xramp.xsrc6 | pfet_01v8 | 1.25 | 0.89 | 1.98 | 0.23 | 2.20 | 111%, BD in d60_rl150 ff_hot |
| xramp.xstc | pfet_01v8 | 2.23 | 2.23 | 2.12 |  | 2.12 | 113%, GS in d60_rl150 ff_hot |
| xramp.xstd | pfet_01v8 | 1.98 | 2.12 | 2.12 |  | 2.12 | 107%, DS in d60_rl150 ff_hot |
| xramp.xstf | pfet_01v8 | 2.23 | 2.23 | 2.12 |  | 2.12 | 113%, GS in d60_rl150 ff_hot |
| xbridge.xdnn | nfet_g5v0d10v5 | 1.73 | 2.43 | 3.25 | 0.80 | 4.05 | 44%, GD in d60_rl150 ss_cold |
| xbridge.xdnp | nfet_g5v0d10v5 | 1.73 | 2.22 | 3.62 | 0.80 | 4.20 | 40%, GD in d60_rl150 ff_hot |
| xbridge.xmcn | nfet_g5v0d10v5 | 2.18 | 2.18 | 2.20 | 1.34 | 3.06 | 40%, GD in d60_rl150 ff_hot |
| xbridge.xmcp | nfet_g5v0d10v5 | 2.17 | 2.17 | 2.61 | 1.35 | 3.83 | 40%, GS in d60_rl150 ff_hot |
| xbridge.xmf | nfet_g5v0d10v5 | 0.83 | 4.15 | 4.77 |  | 4.77 | 76%, GD in d60_rl150 ff_hot |
| xbridge.xmnn | nfet_g5v0d10v5 | 4.05 | 4.21 | 4.79 |  | 4.79 | 77%, GD in d60_rl150 ff_hot |
| xbridge.xmnp | nfet_g5v0d10v5 | 4.20 | 4.21 | 4.06 |  | 4.06 | 77%, GD in d60_rl150 ff_hot |
| xbridge.xmqn | nfet_g5v0d10v5 | 1.84 | 3.33 | 3.34 |  | 3.34 | 61%, GD in d60_rl150 ff_hot |
| xbridge.xmqp | nfet_g5v0d10v5 | 1.72 | 4.10 | 4.11 |  | 4.11 | 75%, GD in d60_rl150 ff_hot |
| xbridge.xmro | nfet_g5v0d10v5 | 0.80 | 0.00 | 0.80 |  | 0.80 | 15%, GS in d60_rl150 ss_cold |
| xbridge.xmrs | nfet_g5v0d10v5 | 0.75 | 0.00 | 0.75 |  | 0.75 | 14%, GS in d60_rl150 ss_cold |
| xbridge.xmyn | nfet_g5v0d10v5 | 4.05 | 4.04 | 1.84 |  | 1.84 | 74%, GS in d60_rl150 ss_cold |
| xbridge.xmyp | nfet_g5v0d10v5 | 4.77 | 4.76 | 1.72 |  | 1.72 | 87%, GS in d60_rl150 ff_hot |
| xbridge.xmzcn | nfet_g5v0d10v5 | 2.21 | 2.43 | 3.49 | 1.21 | 4.05 | 44%, GD in d60_rl150 ss_cold |
| xbridge.xmzcp | nfet_g5v0d10v5 | 2.20 | 2.79 | 3.70 | 1.21 | 4.77 | 51%, GD in d60_rl150 ff_hot |
| xbridge.xsnn | nfet_g5v0d10v5 | 3.62 | 3.62 | 3.25 | 0.80 | 4.05 | 66%, GS in d60_rl150 ff_hot |
| xbridge.xsnp | nfet_g5v0d10v5 | 3.25 | 3.62 | 3.62 | 0.80 | 4.20 | 66%, GD in d60_rl150 ff_hot |
| xcore.xsync_n.xmc | nfet_g5v0d10v5 | 2.23 | 2.20 | 1.06 | 1.31 | 2.08 | 40%, GS in d60_rl150 ff_hot |
| xcore.xsync_n.xms | nfet_g5v0d10v5 | 2.26 | 2.81 | 3.36 | 1.45 | 4.79 | 51%, GD in d60_rl150 ff_hot |
| xcore.xsync_p.xmc | nfet_g5v0d10v5 | 2.22 | 2.19 | 1.06 | 1.32 | 2.08 | 40%, GS in d60_rl150 ff_hot |
| xcore.xsync_p.xms | nfet_g5v0d10v5 | 2.27 | 2.44 | 3.09 | 1.45 | 4.06 | 44%, GD in d60_rl150 ss_cold |
| xdrive.xdriver.xdsm | nfet_g5v0d10v5 | 2.02 | 2.21 | 2.21 |  | 2.21 | 40%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xdsn | nfet_g5v0d10v5 | 4.82 | 4.81 | 2.21 |  | 2.21 | 88%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xgln | nfet_g5v0d10v5 | 5.36 | 5.34 | 2.02 |  | 2.02 | 97%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xmp1n | nfet_g5v0d10v5 | 4.89 | 5.01 | 4.75 |  | 4.75 | 91%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp2n | nfet_g5v0d10v5 | 4.75 | 4.90 | 4.90 |  | 4.90 | 89%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp3n | nfet_g5v0d10v5 | 4.90 | 4.91 | 4.74 |  | 4.74 | 89%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp4n | nfet_g5v0d10v5 | 4.74 | 5.35 | 5.36 |  | 5.36 | 97%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpdc | nfet_g5v0d10v5 | 2.80 | 4.74 | 2.24 | 4.00 | 5.12 | 86%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpdd | nfet_g5v0d10v5 | 2.00 | 3.99 | 4.00 |  | 4.00 | 73%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpoc | nfet_g5v0d10v5 | 4.92 | 4.96 | 4.74 | 1.71 | 4.74 | 90%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpod | nfet_g5v0d10v5 | 4.90 | 4.91 | 1.71 |  | 1.71 | 89%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xspk | nfet_g5v0d10v5 | 2.23 | 2.79 | 4.82 |  | 4.82 | 51%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xspn | nfet_g5v0d10v5 | 5.36 | 5.34 | 4.82 |  | 4.82 | 97%, GS in d60_rl150 ff_hot |
| xdrive.xselect.xian | nfet_g5v0d10v5 | 5.14 | 5.06 | 2.00 |  | 2.00 | 93%, GS in d60_rl150 ff_hot |
| xdrive.xselect.xibn | nfet_g5v0d10v5 | 2.00 | 4.92 | 4.90 |  | 4.90 | 89%, GD in d60_rl150 ff_hot |
| xdrive.xselect.xsoc | nfet_g5v0d10v5 | 2.01 | 2.94 | 3.87 | 1.28 | 5.14 | 53%, GD in d60_rl150 ff_hot |
| xdrive.xshifter.xmna | nfet_g5v0d10v5 | 2.23 | 4.77 | 4.97 |  | 4.97 | 87%, GD in d60_rl150 ff_hot |
| xdrive.xshifter.xmnb | nfet_g5v0d10v5 | 2.04 | 4.89 | 4.89 |  | 4.89 | 89%, GD in d60_rl150 ff_hot |
| xswitches.xmn | nfet_g5v0d10v5 | 2.01 | 6.11 | 6.50 |  | 6.50 | 111%, GD in d60_rl150 ff_hot |
| xbridge.xmdn | pfet_g5v0d10v5 | 1.21 | 1.69 | 2.31 |  | 2.31 | 31%, GD in d60_rl150 ff_hot |
| xbridge.xmdp | pfet_g5v0d10v5 | 1.19 | 1.47 | 2.11 |  | 2.11 | 27%, GD in d60_rl150 tt |
| xbridge.xmpn | pfet_g5v0d10v5 | 3.65 | 3.63 | 4.06 | 4.06 |  | 66%, GS in d60_rl150 ff_hot |
| xbridge.xmpp | pfet_g5v0d10v5 | 4.12 | 3.67 | 4.79 | 4.79 |  | 75%, GS in d60_rl150 ff_hot |
| xbridge.xmrn | pfet_g5v0d10v5 | 1.09 | 0.00 | 1.09 |  | 1.09 | 20%, GS in d60_rl150 ss_cold |
| xbridge.xmrp | pfet_g5v0d10v5 | 1.11 | 0.00 | 1.11 |  | 1.11 | 20%, GS in d40_rl50 ss_cold |
| xbridge.xmun | pfet_g5v0d10v5 | 4.06 | 1.84 | 4.06 |  | 4.06 | 74%, GS in d60_rl150 ss_cold |
| xbridge.xmup | pfet_g5v0d10v5 | 4.79 | 1.72 | 4.78 |  | 4.78 | 87%, GS in d60_rl150 ff_hot |
| xbridge.xspn | pfet_g5v0d10v5 | 3.62 | 2.97 | 0.86 | 4.28 | 3.63 | 66%, GS in d60_rl150 ff_hot |
| xbridge.xspp | pfet_g5v0d10v5 | 2.97 | 2.97 | 0.87 | 3.68 | 3.67 | 54%, GS in d60_rl150 ff_hot |
| xcore.xsync_n.xm3a | pfet_g5v0d10v5 | 1.42 | 1.39 | 2.20 |  | 2.20 | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xm3b | pfet_g5v0d10v5 | 1.42 | 1.40 | 1.22 |  | 1.22 | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xmi | pfet_g5v0d10v5 | 1.42 | 1.41 | 1.77 |  | 1.77 | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_n.xmr | pfet_g5v0d10v5 | 1.42 | 0.00 | 1.42 |  | 1.42 | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xm3a | pfet_g5v0d10v5 | 1.42 | 1.39 | 2.19 |  | 2.19 | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xm3b | pfet_g5v0d10v5 | 1.42 | 1.40 | 1.23 |  | 1.23 | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xmi | pfet_g5v0d10v5 | 1.42 | 1.41 | 1.80 |  | 1.80 | 26%, GS in d60_rl150 ss_cold |
| xcore.xsync_p.xmr | pfet_g5v0d10v5 | 1.42 | 0.00 | 1.42 |  | 1.42 | 26%, GS in d60_rl150 ss_cold |
| xdrive.xdriver.xdsp | pfet_g5v0d10v5 | 3.19 | 4.81 | 2.29 | 1.88 | 2.12 | 88%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xdsq | pfet_g5v0d10v5 | 2.23 | 2.22 | 1.88 |  | 1.88 | 41%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xglp | pfet_g5v0d10v5 | 3.25 | 5.34 | 2.23 |  | 2.23 | 97%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp1p | pfet_g5v0d10v5 | 5.02 | 5.01 | 4.90 |  | 4.90 | 91%, GS in d60_rl150 ff_hot |
| xdrive.xdriver.xmp2p | pfet_g5v0d10v5 | 4.90 | 4.90 | 4.74 |  | 4.74 | 89%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp3p | pfet_g5v0d10v5 | 4.74 | 4.91 | 4.91 |  | 4.91 | 89%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp4d | pfet_g5v0d10v5 | 3.18 | 4.80 | 3.25 | 2.86 | 4.75 | 87%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp4e | pfet_g5v0d10v5 | 3.18 | 4.80 | 3.25 | 2.86 | 4.75 | 87%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp4p | pfet_g5v0d10v5 | 5.19 | 5.32 | 4.75 | 1.98 | 4.75 | 97%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xmp4q | pfet_g5v0d10v5 | 5.19 | 5.32 | 4.75 | 1.98 | 4.75 | 97%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpda | pfet_g5v0d10v5 | 4.74 | 4.74 | 2.03 |  | 2.03 | 86%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpdb | pfet_g5v0d10v5 | 4.92 | 5.09 | 2.03 |  | 2.03 | 92%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpoa | pfet_g5v0d10v5 | 4.74 | 4.96 | 4.96 |  | 4.96 | 90%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xpob | pfet_g5v0d10v5 | 2.00 | 4.95 | 4.96 |  | 4.96 | 90%, GD in d60_rl150 ff_hot |
| xdrive.xdriver.xspp | pfet_g5v0d10v5 | 4.75 | 5.34 | 5.12 |  | 5.12 | 97%, GD in d60_rl150 ff_hot |
| xdrive.xselect.xiap | pfet_g5v0d10v5 | 1.99 | 5.06 | 4.92 |  | 4.92 | 92%, GD in d60_rl150 ff_hot |
| xdrive.xselect.xibp | pfet_g5v0d10v5 | 4.92 | 4.92 | 2.00 |  | 2.00 | 89%, GD in d60_rl150 ff_hot |
| xdrive.xselect.xmcd | pfet_g5v0d10v5 | 1.31 | 0.00 | 1.31 |  | 1.31 | 24%, GS in d60_rl150 ss_cold |
| xdrive.xselect.xmch | pfet_g5v0d10v5 | 3.94 | 3.92 | 1.29 |  | 1.29 | 72%, GS in d60_rl150 ff_hot |
| xdrive.xselect.xmco | pfet_g5v0d10v5 | 3.94 | 3.92 | 1.88 |  | 1.88 | 72%, GS in d60_rl150 ff_hot |
| xdrive.xselect.xmcs | pfet_g5v0d10v5 | 5.05 | 5.06 | 1.85 | 1.29 | 1.88 | 92%, GD in d60_rl150 ff_hot |
| xdrive.xselect.xmdd | pfet_g5v0d10v5 | 2.87 | 2.00 | 2.86 | 2.86 |  | 52%, GS in d60_rl150 ff_hot |
| xdrive.xselect.xmout | pfet_g5v0d10v5 | 5.10 | 4.92 | 1.98 | 1.98 |  | 93%, GS in d60_rl150 ff_hot |
| xdrive.xshifter.xmpa | pfet_g5v0d10v5 | 5.02 | 4.96 | 5.28 |  | 5.28 | 91%, GS in d60_rl150 ff_hot |
| xdrive.xshifter.xmpb | pfet_g5v0d10v5 | 5.28 | 4.96 | 5.02 |  | 5.02 | 96%, GS in d60_rl150 ff_hot |
| xswitches.xmp | pfet_g5v0d10v5 | 4.75 | 5.70 | 5.68 | 1.79 | 5.40 | 104%, GD in d60_rl150 ff_hot |
| xswitches.xmwg | pfet_g5v0d10v5 | 5.70 | 4.78 | 5.40 | 5.40 |  | 104%, GS in d60_rl150 ff_hot |
| xswitches.xmwl | pfet_g5v0d10v5 | 5.68 | 1.79 | 5.40 | 5.40 |  | 103%, GS in d60_rl150 ff_hot |
| xswitches.xmwo | pfet_g5v0d10v5 | 5.68 | 5.40 | 1.79 | 1.79 |  | 103%, GS in d60_rl150 ff_hot |
