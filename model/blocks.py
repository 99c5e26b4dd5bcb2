"""Model parameters from the block benches"""
import math
import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Leaf blocks that come from $SIGNOFF_NETLIST, in the order of spice/cells.toml
CELLS = ["bias", "bridge", "switches", "core", "ramp", "deadtime", "level_shifter",
         "supply_select", "gate_driver", "reverse_comparator", "ovp",
         "clamp"]

# Block benches that give the parameters, and the figures that each must print
BLOCK_FIGURES = {
    "bridge": ["r_mean_ohm", "r_boost_loss_ohm", "r_weighted_ohm"],
    "switches": ["ron_mn_ohm", "ron_mp_ohm"],
    "deadtime": ["nonoverlap_min_ns", "nonoverlap_max_ns", "vth_mn_v", "vth_mp_v"],
    "ramp": ["slope_v_per_us", "ontime_d40_ns", "vd_d40_v"],
    "syncblock": ["delay_ns"],
}

# Board values, as benches/board/ sets them
BOARD = {"l_h": 4.7e-6, "cl_f": 1e-6, "r_dcr_ohm": 0.1, "r_bond_ohm": 0.03}

# Whole-circuit figures of the compared run
TRANSISTOR_FIGURES = ["duty", "vpeak", "vout_v", "m", "drift_pct", "pout_mw"]

# Model figures that the operating-point bench prints
MODEL_FIGURES = ["model_vout_v", "model_m", "model_pf", "model_pce_pct", "model_duty",
                 "model_vd_v", "model_path_ohm", "model_charge_split", "model_crossing_ma",
                 "model_dead_mv"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
EDGES = re.compile(r"^vout (\S+) V, period (\d+): MP off to MN on (\S+) ns, MN off to MP on (\S+) ns")
OVERSHOOT = re.compile(r"^vout (\S+) V, period (\d+): lx above vout by (\S+) V ns from MN off to MP on")
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                     r"no such command|unable to open|undefined parameter|could not find", re.I)


class ModelError(Exception):
    pass


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite: {text!r}")
    return value


def figures(text, names, source):
    """The last value of each name in a log; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source} printed no {', '.join(missing)}")
    return {name: number(found[name], f"{source} {name}") for name in names}


def failures(text):
    """Lines of a simulator log that void its results."""
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def lossless_vout(vpeak, duty):
    """VOUT of the lossless stage, which picks the deadtime bench's held vout."""
    return 2 * vpeak / (math.pi * (1 - duty))


def deadtime_point(text, vout_expected):
    """MN-off to MP-on interval and lx's overshoot area at the held vout nearest the expected one."""
    intervals, areas = {}, {}
    for line in text.splitlines():
        if match := EDGES.match(line):
            intervals.setdefault(match.group(1), []).append(number(match.group(4), "MN off to MP on"))
        elif match := OVERSHOOT.match(line):
            areas.setdefault(match.group(1), []).append(number(match.group(3), "lx overshoot area"))
    held = [vout for vout in intervals if vout in areas]
    if not held:
        raise ModelError("the deadtime bench printed no MN-off to MP-on interval with its overshoot")
    vout = min(held, key=lambda name: abs(float(name) - vout_expected))
    for value in intervals[vout] + areas[vout]:
        if value <= 0:
            raise ModelError(f"the deadtime bench printed a non-positive interval or area at vout {vout} V")
    return {
        "vout_held_v": float(vout),
        "dead_ns": sum(intervals[vout]) / len(intervals[vout]),
        "overshoot_v_ns": sum(areas[vout]) / len(areas[vout]),
    }


def switch_gate_drive():
    """The gate-source voltage at which the switches bench gives MN's and MP's resistance."""
    match = re.search(r"(?m)^\.param vgs=(\S+)", (ROOT / "benches" / "switches.sp").read_text())
    if not match:
        raise ModelError("benches/switches.sp sets no vgs")
    return number(match.group(1), "the switches bench's vgs")


def parameters(blocks, deadtime_text, vpeak, duty, vdd):
    """The model's parameters from the block figures at one corner."""
    bridge, switches, ramp, sync = blocks["bridge"], blocks["switches"], blocks["ramp"], blocks["syncblock"]
    deadtime = blocks["deadtime"]
    for name, value in [("bridge r_mean_ohm", bridge["r_mean_ohm"]), ("ramp slope_v_per_us", ramp["slope_v_per_us"]),
                        ("switches ron_mn_ohm", switches["ron_mn_ohm"]), ("switches ron_mp_ohm", switches["ron_mp_ohm"])]:
        if value <= 0:
            raise ModelError(f"{name} is not positive: {value}")
    dead = deadtime_point(deadtime_text, lossless_vout(vpeak, duty))
    delay_ns = ramp["ontime_d40_ns"] - ramp["vd_d40_v"] / ramp["slope_v_per_us"] * 1e3
    return BOARD | {
        "r_bridge_ohm": bridge["r_mean_ohm"],
        "r_bridge_loss_ohm": bridge["r_boost_loss_ohm"],
        "r_mn_ohm": switches["ron_mn_ohm"],
        "r_mp_ohm": switches["ron_mp_ohm"],
        "switch_vgs_v": switch_gate_drive(),
        "vth_mn_v": deadtime["vth_mn_v"],
        "vth_mp_v": deadtime["vth_mp_v"],
        "vdd_v": vdd,
        "overshoot_v_ns": dead["overshoot_v_ns"],
        "delay_ns": delay_ns,
        "ramp_v_per_us": ramp["slope_v_per_us"],
        "lag_ns": sync["delay_ns"],
    }


def transistor_point(text):
    """D, VPEAK, RL and VOUT of a settled whole-circuit run; a run that printed no m is refused."""
    if failures(text):
        raise ModelError(f"the whole-circuit run failed: {failures(text)[0]}")
    if not re.search(r"(?m)^\s*m\s*=", text):
        notes = re.findall(r"(?m)^note: (.*)$", text)
        raise ModelError("the whole-circuit run printed no m" + (f" ({notes[-1]})" if notes else ""))
    point = figures(text, TRANSISTOR_FIGURES, "the whole-circuit run")
    if point["vout_v"] <= 0 or point["vpeak"] <= 0 or point["pout_mw"] <= 0 or not 0 < point["duty"] < 1:
        raise ModelError(f"the whole-circuit run's operating point is out of range: {point}")
    if abs(point["m"] - point["vout_v"] / point["vpeak"]) > 1e-3 * point["m"]:
        raise ModelError("the whole-circuit run's m is not its vout over its vpeak")
    point["rl_ohm"] = point["vout_v"] ** 2 / (point["pout_mw"] * 1e-3)
    return point


def check_point(text, duty_target):
    """D, VPEAK and VOUT of a whole-circuit run that reached its end with its duty on target
    and vout settled. Its VPEAK may miss the corner's value, because the model takes the
    measured VPEAK as an input, so a run refused only for its VPEAK is still compared."""
    if found := failures(text):
        raise ModelError(f"the whole-circuit run failed: {found[0]}")
    if re.search(r"(?m)^note: the (run stopped short|section before|simulation made no progress)", text):
        stop = re.search(r"(?m)^note: the section before .* the run stops at (\S+) s", text)
        raise ModelError("the whole-circuit run stopped short of its end"
                         + (f", at {number(stop.group(1), 'the stop time') * 1e6:.1f} us" if stop else ""))
    point = figures(text, ["duty", "vpeak", "vout_v", "drift_pct", "drift_limit_pct"], "the whole-circuit run")
    if abs(point["duty"] - duty_target) > 0.005:
        raise ModelError(f"the duty {point['duty']:.4f} is off its target {duty_target}")
    if abs(point["drift_pct"]) > point["drift_limit_pct"]:
        raise ModelError(f"vout drifted by {point['drift_pct']:.3f}% against {point['drift_limit_pct']:.3f}%")
    if point["vout_v"] <= 0 or point["vpeak"] <= 0:
        raise ModelError(f"the whole-circuit run's operating point is out of range: {point}")
    point["vpeak_on_target"] = bool(re.search(r"(?m)^\s*m\s*=", text))
    for name in ("pf", "pce_pct"):
        if re.search(rf"(?m)^\s*{name}\s*=", text):
            point[name] = figures(text, [name], "the whole-circuit run")[name]
    return point


def vout_error_pct(model_vout, transistor_vout):
    """Absolute error of the model's VOUT against the transistors', in percent."""
    if not transistor_vout > 0:
        raise ModelError(f"the transistors' vout is not positive: {transistor_vout}")
    return abs(model_vout - transistor_vout) / transistor_vout * 100


def deck(bench_text, header, netlist, cells=CELLS):
    """A bench deck that takes its cells from the netlist and its corner from the header."""
    lines = bench_text.splitlines()
    own = re.compile(r"(?i)^\.include\s+\"?spice/(" + "|".join(map(re.escape, cells)) + r")\.spice\"?\s*$")
    body = [line for line in lines[1:] if not own.match(line.strip())]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body]) + "\n"


def simulate(name, deck_text, folder, minutes=30):
    """Run one deck in the folder and return its log; any simulator failure raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck_text)
    start = time.monotonic()
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise ModelError(f"{name} ran past {minutes} minutes") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise ModelError(f"{name} ended with exit code {done.returncode}; see {log}")
    if found := failures(text):
        raise ModelError(f"{name} failed: {found[0]}; see {log}")
    print(f"model: {name} finished in {time.monotonic() - start:.0f} s", flush=True)
    return text


def run_model(parameters, operating, folder, pwm_en=1):
    """Compile the model with its operating-point bench, run it and return its figures."""
    folder = Path(folder)
    binary = folder / "operating_point.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "rectifier.sv"),
                               str(ROOT / "model" / "operating_point.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {compiled.stderr.strip()}")
    arguments = [f"+{name}={value:.9g}" for name, value in {**parameters, **operating}.items()]
    done = subprocess.run(["vvp", "-n", str(binary), *arguments, f"+pwm_en={pwm_en}"],
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise ModelError(f"the model run failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return figures(done.stdout, MODEL_FIGURES, "the model")


def environment():
    """The folders and corner that signoff gives a command bench."""
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "corner", "vdd", "vpeak")}
    except KeyError as missing:
        raise ModelError(f"{missing.args[0]} is not set: run this through signoff") from None
