#!/usr/bin/env python3
"""Model bench tests"""
import math
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402

failed = 0


def report(name, problem):
    global failed
    if problem:
        failed += 1
        print(f"FAIL {name}: {problem}", flush=True)
    else:
        print(f"pass {name}", flush=True)


def close(value, want, tolerance):
    return None if abs(value - want) <= tolerance else f"{value} against {want} +- {tolerance}"


def refused(call):
    try:
        call()
    except blocks.ModelError:
        return None
    return "accepted"


def case(name):
    return (CASES / name).read_text()


# Error of the model's VOUT, both signs and both orders
report("error_known", close(blocks.vout_error_pct(2.45, 2.50), 2.0, 1e-9))
report("error_model_high", close(blocks.vout_error_pct(2.55, 2.50), 2.0, 1e-9))
report("error_not_symmetric", close(blocks.vout_error_pct(2.50, 2.45), 2.0408, 1e-3))
report("error_zero_vout", refused(lambda: blocks.vout_error_pct(2.5, 0.0)))

# Settled whole-circuit run
point = blocks.transistor_point(case("model_d40_settled.log"))
report("transistor_duty", close(point["duty"], 0.399964, 1e-9))
report("transistor_vpeak", close(point["vpeak"], 2.48982, 1e-9))
report("transistor_vout", close(point["vout_v"], 2.51482, 1e-9))
report("transistor_rl", close(point["rl_ohm"], 49.998, 0.01))
report("transistor_unsettled", refused(lambda: blocks.transistor_point(case("model_d40_unsettled.log"))))
report("transistor_garbled", refused(lambda: blocks.transistor_point(case("model_d40_garbled.log"))))
report("transistor_m_doubled", refused(lambda: blocks.transistor_point(case("model_d40_m_doubled.log"))))
report("transistor_error_line", refused(lambda: blocks.transistor_point(case("model_d40_stopped.log"))))
report("transistor_empty", refused(lambda: blocks.transistor_point("")))
report("transistor_no_power", refused(lambda: blocks.transistor_point(case("model_d40_no_power.log"))))

# Check runs, which may miss their VPEAK but must be settled
point = blocks.check_point(case("model_check_vpeak_off.log"), 0.60)
report("check_vpeak_off", close(point["vpeak"], 2.19, 1e-9) or close(point["vout_v"], 4.161, 1e-9)
       or (None if point["vpeak_on_target"] is False else "marked on target"))
point = blocks.check_point(case("model_d40_settled.log"), 0.40)
report("check_settled", close(point["pf"], 0.955354, 1e-9) or (None if point["vpeak_on_target"] else "marked off target"))
report("check_duty_off", refused(lambda: blocks.check_point(case("model_d40_settled.log"), 0.41)))
report("check_stopped", refused(lambda: blocks.check_point(case("model_check_stopped.log"), 0.50)))
report("check_drifting", refused(lambda: blocks.check_point(case("model_check_drifting.log"), 0.60)))

# Block figures
report("bridge_garbled", refused(lambda: blocks.figures(case("model_bridge_garbled.log"), blocks.BLOCK_FIGURES["bridge"], "bridge")))
report("bridge_missing", refused(lambda: blocks.figures(case("model_bridge_missing.log"), blocks.BLOCK_FIGURES["bridge"], "bridge")))

# Deadtime point nearest the expected vout, in either order of the held values
dead = blocks.deadtime_point(case("model_deadtime.log"), 2.65)
report("deadtime_near_2v55", close(dead["vout_held_v"], 2.55, 0) or close(dead["dead_ns"], 7.5, 1e-9)
       or close(dead["overshoot_v_ns"], 8.9, 1e-9))
dead = blocks.deadtime_point(case("model_deadtime.log"), 2.12)
report("deadtime_near_2v0", close(dead["vout_held_v"], 2.0, 0) or close(dead["dead_ns"], 8.1, 1e-9)
       or close(dead["overshoot_v_ns"], 9.3, 1e-9))
reversed_text = "\n".join(reversed(case("model_deadtime.log").splitlines()))
dead = blocks.deadtime_point(reversed_text, 3.3)
report("deadtime_near_3v6", close(dead["vout_held_v"], 3.6, 0) or close(dead["overshoot_v_ns"], 8.6, 1e-9))
report("deadtime_no_area", refused(lambda: blocks.deadtime_point(case("model_deadtime_no_area.log"), 2.65)))

# Parameters from the blocks
found = {
    "bridge": {"r_mean_ohm": 1.0, "r_boost_loss_ohm": 0.45, "r_weighted_ohm": 0.52},
    "deadtime": {"nonoverlap_min_ns": 6.6, "nonoverlap_max_ns": 8.2, "vth_mn_v": 0.74, "vth_mp_v": 0.94},
    "switches": {"ron_mn_ohm": 0.37, "ron_mp_ohm": 0.34},
    "ramp": {"slope_v_per_us": 0.8, "ontime_d40_ns": 383.0, "vd_d40_v": 0.292},
    "syncblock": {"delay_ns": 16.6},
}
made = blocks.parameters(found, case("model_deadtime.log"), 2.5, 0.40, 1.8)
report("parameters_delay", close(made["delay_ns"], 18.0, 1e-9))
report("parameters_bridge", close(made["r_bridge_ohm"], 1.0, 0) or close(made["r_bridge_loss_ohm"], 0.45, 0))
report("parameters_overshoot", close(made["overshoot_v_ns"], 8.9, 1e-9))
found["bridge"]["r_mean_ohm"] = -1.0
report("parameters_negative_bridge", refused(lambda: blocks.parameters(found, case("model_deadtime.log"), 2.5, 0.40, 1.8)))

# Bench deck from a block deck
text = blocks.deck("Title\n.include spice/bias.spice\n.include spice/drive.spice\nR1 a 0 1\n", "h.spice", "n.spice")
lines = text.splitlines()
report("deck_title_first", None if lines[0] == "Title" else lines[0])
report("deck_header_netlist", None if lines[1:3] == ['.include "h.spice"', '.include "n.spice"'] else lines[1:3])
report("deck_cells_dropped", None if ".include spice/bias.spice" not in text and ".include spice/drive.spice" in text else text)

# Model against its own equation
if shutil.which("iverilog") and shutil.which("vvp"):
    lossless = dict(blocks.BOARD, r_dcr_ohm=0.0, r_bond_ohm=0.0, r_bridge_ohm=0.0, r_bridge_loss_ohm=0.0,
                    r_mn_ohm=0.0, r_mp_ohm=0.0, overshoot_v_ns=0.0)
    with tempfile.TemporaryDirectory() as folder:
        for duty in (0.40, 0.60):
            model = blocks.run_model(lossless, {"duty": duty, "vpeak": 2.5, "rl": 50.0}, folder)
            report(f"model_lossless_d{duty:.2f}", close(model["model_m"], 2 / (math.pi * (1 - duty)), 2e-3)
                   or close(model["model_vout_v"], 2.5 * 2 / (math.pi * (1 - duty)), 5e-3))
        model = blocks.run_model(lossless, {"duty": 0.40, "vpeak": 2.5, "rl": 50.0}, folder, pwm_en=0)
        report("model_passive", close(model["model_m"], 2 / math.pi, 2e-3) or close(model["model_duty"], 0.0, 0))
        lossy = dict(lossless, r_bridge_ohm=1.0, overshoot_v_ns=10.0)
        model = blocks.run_model(lossy, {"duty": 0.40, "vpeak": 2.5, "rl": 50.0}, folder)
        want = (2 / math.pi - 0.010 / 2.5) * 0.6 / (0.36 + model["model_path_ohm"] / 50)
        report("model_equation", close(model["model_m"], want, 2e-4)
               or close(model["model_path_ohm"], 0.6 / model["model_charge_split"], 1e-4))
        lower = blocks.run_model(dict(lossy, r_bridge_ohm=2.0), {"duty": 0.40, "vpeak": 2.5, "rl": 50.0}, folder)
        report("model_loss_lowers_m", None if lower["model_m"] < model["model_m"] - 0.01 else (lower, model))
        report("model_bad_input", refused(lambda: blocks.run_model(lossless, {"duty": 0.40, "vpeak": 2.5}, folder)))
else:
    report("model_runs", "iverilog or vvp is missing")

print(f"test_model: {'failed ' + str(failed) if failed else 'all passed'}", flush=True)
sys.exit(1 if failed else 0)
