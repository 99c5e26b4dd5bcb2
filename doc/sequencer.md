# Start-up sequencer

The sequencer (rtl/sequencer.sv) decides when the rectifier leaves passive-diode mode. After
reset it holds pwm_en low while it counts 32 rising edges of ps_p, then raises pwm_en, and the
ramp starts the first MN pulse at the next synchronizer edge. When no ps_p edge arrives for 80
clocks (four V2 periods at 500 kHz), it clears pwm_en and counts again, so a link that returns
goes through passive mode first. It runs on a 10 MHz clock from the board.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 10 MHz clock |
| rst_n | input | reset, active low, asserted asynchronously and released on the clock |
| ps_p | input | synchronizer output of ac_p, asynchronous to clk |
| pwm_en | output | 0 holds passive-diode mode, 1 enables the PWM |

## Registers

| Register | Bits | Reset | Function |
|---|---|---|---|
| reset_sync | 2 | 0 | releases the internal reset two clocks after rst_n rises |
| ps_sync | 3 | all ones | two synchronizer stages for ps_p and the previous level for the edge detector |
| idle | 7 | 0 | clocks since the last ps_p edge, held at 80 |
| edges | 6 | 0 | ps_p edges counted in passive mode |
| pwm_en | 1 | 0 | the output |

The ps_p stages reset high. A ps_p that is already high when reset is released is then not
taken for an edge, and the first counted period starts at a real rising edge. pwm_en rises two to
three clocks after the 32nd edge and falls 82 to 83 clocks after the last edge of a lost link.
Note that an edge that arrives within the two clocks of the reset release is not counted.

## Verification

You run the Icarus testbenches with `make logic` and the flow with `make flow`. The
co-simulation image for the start-up bench is built by `make cosim`, and `make test` builds it
before signoff runs.

The testbench benches/logic/sequencer_tb.sv drives the sequencer from the rectifier's
real-number model (model/rectifier.sv) and checks the count of exactly 32 edges after a release
with ps_p high and with ps_p low, a reset during PWM, a reset in the middle of the count, a 2 us
dropout of the link that must not clear pwm_en, a lost link and its return. The reset test
benches/logic/reset_tb.sv samples pwm_en every 5 ns from the first assertion of rst_n, with the
clock stopped, during PWM and through a 30 ns reset pulse, and counts every x or z sample.
scripts/logic_bench.py compiles and runs both and prints no figure if either cannot run.

The flow (flow/run.sh) takes the RTL through the stock OpenROAD flow on sky130hd with the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, the 10 MHz clock of
flow/constraint.sdc and a 5% derate on every delay. OpenSTA then times the routed layout with
the flow's extracted parasitics at one corner at a time, and the figures are the worse of setup
and hold at each corner. Violations are the detailed router's last count plus the antenna
check's net violations on the final layout.

## Results

| Figure | Limit | Value | Run |
|---|---|---|---|
| Failed checks of the testbench (26 checks) | 0 | 0 | `signoff sim signoff/retimedrectifier.toml logic --corner tt`, RTL |
| Unknown pwm_en samples after reset | 0 | 0 | the same run |
| Worst slack, slow corner | >= 0 ns | 0.863 ns (hold) | `signoff sim signoff/retimedrectifier.toml flow --corner tt`, routed and extracted |
| Worst slack, fast corner | >= 0 ns | 0.107 ns (hold) | the same run |
| Routing and antenna violations | 0 | 0 | the same run |
| Cells after synthesis | | 78 (19 flip-flops), 892 um2 | the same run |

The planted fault tests/faults/sequencer_count.patch, which raises pwm_en at the 33rd edge, gives
4 failed checks in the same testbench.

## Start-up bench

The start-up bench (benches/startup.sp, measures in benches/board/startup.spice) runs the whole
rectifier with the sequencer in the loop. ngspice loads build/cosim/sequencer.vvp through d_cosim
and Icarus, with {clk, rst_n, ps_p} as one input vector and pwm_en as the output. The bench gives
a 10 MHz clock with 1 ns edges, releases rst_n at 0.5 us, runs at D = 0.40 and RL = 50 ohm with
the corner's vpeak, and holds vout at its trimmed passive-mode value until 62 us. The duty loop
starts at 70 us, after the first MN pulse. The run is 130 us long, with at most 10000 time points
in each 2 us section.

passive_periods counts the rising edges of ps_p from the reset release to the first MN pulse,
and m is mean vout over mean VPEAK in the final 4 us. Neither is printed unless every passive
half period, taken between V2 crossings moved 8 deg earlier, holds exactly one edge of each
synchronizer, and unless duty is within 0.005 of 0.40 and VPEAK within 1% of the corner's value
at the end. tests/run_tests.py checks these measures on synthetic waveforms (the startup_* cases in tests/cases/).

| Corner | passive_periods | m | Run |
|---|---|---|---|
| tt | none | none | stopped in passive mode at 43.90 us at its section bound |
| ss_cold | none | none | stopped in passive mode at 31.89 us, with three irregular half periods |
| ff_hot | 32 | 1.009 | 130 us, duty 0.3999, VPEAK 2.997 V, first MN pulse at 63.91 us |

Every run is `signoff sim signoff/retimedrectifier.toml startup --corner CORNER` on the
schematic blocks with the core extracted. The stalls are described in doc/design-notes.md.
