#!/usr/bin/env python3
"""Model agreement at one corner"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402

ROOT = blocks.ROOT
WHOLE_CIRCUIT = ROOT / "benches" / "model" / "d40_rl50.sp"


def main():
    given = blocks.environment()
    folder = Path(given["dir"])
    corner = given["corner"]
    vpeak_target = blocks.number(given["vpeak"], "SIGNOFF_VPEAK")
    print(f"model: corner {corner}, VPEAK {vpeak_target} V, runs in {folder}", flush=True)

    # Run the block benches that give the parameters
    found, deadtime_text = {}, ""
    for bench, names in blocks.BLOCK_FIGURES.items():
        print(f"model: {bench} bench at {corner}", flush=True)
        source = (ROOT / "benches" / f"{bench}.sp").read_text()
        text = blocks.simulate(bench, blocks.deck(source, given["header"], given["netlist"]), folder)
        found[bench] = blocks.figures(text, names, f"the {bench} bench")
        if bench == "deadtime":
            deadtime_text = text

    # Run the transistors at D = 0.40, RL = 50 ohm
    print(f"model: whole circuit at D = 0.40, RL = 50 ohm, {corner}", flush=True)
    source = WHOLE_CIRCUIT.read_text()
    text = blocks.simulate("d40_rl50", blocks.deck(source, given["header"], given["netlist"]), folder, minutes=60)
    point = blocks.transistor_point(text)
    print(f"model: transistors at duty {point['duty']:.5f}, VPEAK {point['vpeak']:.4f} V, RL {point['rl_ohm']:.2f} ohm, "
          f"VOUT {point['vout_v']:.4f} V, drift {point['drift_pct']:.4f}%", flush=True)

    # Run the model at the measured operating point
    vdd = blocks.number(given["vdd"], "SIGNOFF_VDD")
    parameters = blocks.parameters(found, deadtime_text, point["vpeak"], point["duty"], vdd)
    operating = {"duty": point["duty"], "vpeak": point["vpeak"], "rl": point["rl_ohm"]}
    model = blocks.run_model(parameters, operating, folder)
    error = blocks.vout_error_pct(model["model_vout_v"], point["vout_v"])

    # Print the figures
    dead = blocks.deadtime_point(deadtime_text, blocks.lossless_vout(point["vpeak"], point["duty"]))
    for name, value in parameters.items():
        print(f"param_{name} = {value:.6g}")
    print(f"deadtime_vout_held_v = {dead['vout_held_v']:.6g}")
    print(f"deadtime_mn_off_to_mp_on_ns = {dead['dead_ns']:.6g}")
    print(f"transistor_duty = {point['duty']:.6g}")
    print(f"transistor_vpeak_v = {point['vpeak']:.6g}")
    print(f"transistor_rl_ohm = {point['rl_ohm']:.6g}")
    print(f"transistor_vout_v = {point['vout_v']:.6g}")
    for name in ("model_vout_v", "model_m", "model_pf", "model_pce_pct", "model_path_ohm", "model_charge_split"):
        print(f"{name} = {model[name]:.6g}")
    print(f"vout_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except blocks.ModelError as failure:
        print(f"model: no figure, {failure}", file=sys.stderr, flush=True)
        sys.exit(1)
