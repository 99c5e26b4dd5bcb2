#!/usr/bin/env python3
"""Start-up, reset and link-loss runs of the whole rectifier"""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from stress import read_raw  # noqa: E402

HALF_PERIOD = 1e-6
LX_ABOVE_WELL_LIMIT = 0.3
ON_TIME_TOLERANCE = 0.10
LX_LOW_LIMIT = -0.3
JUNCTION_LOW_LIMIT = -0.3
PIN_LIMIT = 5.0

# Raw names of the event runs
IL = "i(l.xinductor.lboost)"
PNPS = [
    "i(@q.xdut.xswitches.xqlx.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic])",
    "i(@q.xdut.xbridge.xqp.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic])",
    "i(@q.xdut.xbridge.xqn.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic])",
]
CLAMP_SHUNTS = [
    "i(@m.xdut.xclamp.xsp.msky130_fd_pr__nfet_g5v0d10v5[id])",
    "i(@m.xdut.xclamp.xsn.msky130_fd_pr__nfet_g5v0d10v5[id])",
]

# Bench, corner, condition and the time of its event
RUNS = [
    ("startup", "tt", "from VOUT = 0, passive mode, then PWM at D = 0.40, RL = 50 ohm", 64e-6),
    ("startup", "ss_cold", "from VOUT = 0, passive mode, then PWM at D = 0.40, RL = 50 ohm", 64e-6),
    ("startup", "ff_hot", "from VOUT = 0, passive mode, then PWM at D = 0.40, RL = 50 ohm", 64e-6),
    ("reset_d40", "tt", "pwm_en cleared in PWM at D = 0.40, RL = 50 ohm", 50e-6),
    ("reset_full", "tt", "pwm_en cleared at D = 0.60, RL = 150 ohm, VPEAK = 3.0 V, vout 4.35 V", 24e-6),
    ("link_loss", "ff_hot", "transmitter stopped in PWM at D = 0.40, RL = 50 ohm", 36.2e-6),
]

DUTY = {"startup": 0.40, "reset_d40": 0.40, "reset_full": 0.60, "link_loss": 0.40}


def log(message):
    print(message, file=sys.stderr, flush=True)


# Waveform measures


def crossings(time, signal, level, rising):
    """Return the interpolated times at which signal crosses level in one direction."""
    above = signal > level
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    before = signal[index] - level
    after = signal[index + 1] - level
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def extreme(time, value, lowest=False, start=None):
    """Return the largest (or lowest) value and its time, from start on."""
    keep = np.ones(len(time), bool) if start is None else time >= start
    if not np.any(keep):
        raise ValueError("no points after %.3g s" % start)
    picked = np.nonzero(keep)[0]
    index = picked[np.argmin(value[keep])] if lowest else picked[np.argmax(value[keep])]
    return float(value[index]), float(time[index])


def time_mean(time, value, start=None, stop=None):
    """Return the mean of value over time by the trapezoidal rule, between start and stop."""
    keep = np.ones(len(time), bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if np.count_nonzero(keep) < 2:
        raise ValueError("fewer than two points in the window")
    span = time[keep][-1] - time[keep][0]
    return float(np.trapezoid(value[keep], time[keep]) / span)


def on_times(time, gate, threshold, start, count):
    """Return the first count on-times of a switch whose gate rises past threshold after start."""
    rises = crossings(time, gate - threshold, 0.0, True)
    falls = crossings(time, gate - threshold, 0.0, False)
    widths = []
    for rise in rises[rises > start]:
        after = falls[falls > rise]
        if len(after) == 0:
            break
        widths.append(float(after[0] - rise))
        if len(widths) == count:
            break
    return widths


def last_turn_off(time, gate_drive, start):
    """Return the last time after start at which a switch's gate drive falls through zero."""
    falls = crossings(time, gate_drive, 0.0, False)
    falls = falls[falls > start]
    return float(falls[-1]) if len(falls) else None


def conducts_after(time, gate_drive, start):
    """Tell whether a switch's gate drive is above zero at any point after start."""
    keep = time > start
    return bool(np.any(gate_drive[keep] > 0.0))


def last_edge(time, signals, level, start):
    """Return the last rising edge of any of the signals after start."""
    last = None
    for signal in signals:
        rises = crossings(time, signal, level, True)
        rises = rises[rises > start]
        if len(rises) and (last is None or rises[-1] > last):
            last = float(rises[-1])
    return last


# Runs


def wave(waves, name):
    key = name.lower()
    if key not in waves:
        raise KeyError("the run saved no " + name)
    return waves[key]


def run_notes(folder):
    path = os.path.join(folder, "run.log")
    notes = []
    if not os.path.exists(path):
        return ["the run left no log"]
    ended = False
    for line in open(path, errors="replace"):
        if line.startswith("note:"):
            notes.append(line[5:].strip())
        if re.match(r"run: \d+ time points to \S+ s", line):
            ended = True
    if not ended:
        notes.append("the log has no end of run, so the run was stopped by its time-out")
    return notes


def measure(bench, waves, event, run_stop=None):
    """Return the figures and checks of one run from its waveforms."""
    time = wave(waves, "time")
    ac_p = wave(waves, "v(ac_p)")
    ac_n = wave(waves, "v(ac_n)")
    lx = wave(waves, "v(lx)")
    vout = wave(waves, "v(xdut.vout_int)")
    vdd = wave(waves, "v(vdd)")
    well = wave(waves, "v(xdut.xswitches.well)")
    gate_mn = wave(waves, "v(xdut.gn)")
    gate_mp = wave(waves, "v(xdut.gp)")
    threshold = wave(waves, "v(threshold)")
    inductor = wave(waves, IL)
    vrect = wave(waves, "v(vrect)")
    vss = wave(waves, "v(vss)")
    v2 = ac_p - ac_n
    substrate = -sum(wave(waves, name) for name in PNPS)

    # MP conducts while gp is below half of its supply, as scripts/stress.py takes it
    mp_drive = 0.5 * np.maximum(vout, vdd) - gate_mp
    mn_drive = gate_mn - threshold

    figures = {}
    checks = []
    figures["end_us"] = float(time[-1]) * 1e6
    figures["il_min_ma"] = tuple(np.multiply(extreme(time, inductor, lowest=True), (1e3, 1)))
    figures["vrect_min_v"] = extreme(time, np.minimum(np.minimum(vrect, ac_p), ac_n) - vss, lowest=True)
    figures["v2_max_v"] = extreme(time, np.abs(v2))
    figures["ac_p_max_v"] = extreme(time, ac_p)
    figures["ac_n_max_v"] = extreme(time, ac_n)
    figures["vout_max_v"] = extreme(time, vout)
    figures["vout_end_v"] = float(vout[-1])

    # The bench start of the reset and link-loss runs raises pwm_en with vout still on its hold
    # ramp, so their power-stage figures are taken from the event on.
    start = None if bench == "startup" else event
    figures["lx_above_well_v"] = extreme(time, lx - well, start=start)
    figures["substrate_peak_ma"] = tuple(np.multiply(extreme(time, substrate, start=start), (1e3, 1)))
    figures["substrate_mean_ua"] = time_mean(time, substrate, start=start) * 1e6
    clamp = sum(wave(waves, name) for name in CLAMP_SHUNTS)
    figures["clamp_max_ma"] = tuple(np.multiply(extreme(time, clamp), (1e3, 1)))
    if run_stop is not None and time[-1] < run_stop - 0.1e-6:
        checks.append(("run reaches its end", "%.1f us" % (time[-1] * 1e6), "%.1f us" % (run_stop * 1e6), False))
    checks.append(("max(V(lx) - V(well))", "%.3f V" % figures["lx_above_well_v"][0],
                   "< %.1f V" % LX_ABOVE_WELL_LIMIT, figures["lx_above_well_v"][0] < LX_ABOVE_WELL_LIMIT))
    checks.append(("min of V(vrect), V(ac_p), V(ac_n) against V(vss)", "%.3f V" % figures["vrect_min_v"][0],
                   ">= %.1f V" % JUNCTION_LOW_LIMIT, figures["vrect_min_v"][0] >= JUNCTION_LOW_LIMIT))
    pins = max(figures["ac_p_max_v"][0], figures["ac_n_max_v"][0])
    checks.append(("max V(ac_p), V(ac_n)", "%.2f V" % pins, "<= %.1f V" % PIN_LIMIT, pins <= PIN_LIMIT))

    if bench == "startup":
        target = DUTY[bench] * HALF_PERIOD
        widths = on_times(time, gate_mn, threshold, event, 10)
        figures["on_times_ns"] = [width * 1e9 for width in widths]
        errors = [abs(width / target - 1) for width in widths]
        worst = max(errors) if errors else None
        figures["on_time_error_pct"] = worst * 100 if worst is not None else None
        checks.append(("first ten MN on-times against D TL", "%d pulses, worst %s" % (
            len(widths), "%.1f%%" % (worst * 100) if worst is not None else "none"),
            "10 pulses within 10%", len(widths) == 10 and worst <= ON_TIME_TOLERANCE))
        late = on_times(time, gate_mn, threshold, time[-1] - 10.5 * HALF_PERIOD, 10)
        figures["late_on_time_ns"] = float(np.mean(late)) * 1e9 if late else None
        figures["passive_vout_v"] = float(np.interp(event, time, vout))
        figures["substrate_passive_ua"] = time_mean(time, substrate, stop=event) * 1e6

    if bench.startswith("reset"):
        figures["vout_at_event_v"] = float(np.interp(event, time, vout))
        figures["v2_before_v"] = extreme(time[time < event], np.abs(v2[time < event]))
        after = time >= event
        figures["il_min_after_ma"] = tuple(np.multiply(
            extreme(time, inductor, lowest=True, start=event), (1e3, 1)))
        figures["v2_after_v"] = extreme(time, np.abs(v2), start=event)
        end = time[-1]
        early = extreme(time[after & (time < end - 5e-6)], np.abs(v2[after & (time < end - 5e-6)]),
                        start=end - 10e-6)
        late = extreme(time, np.abs(v2), start=end - 5e-6)
        figures["v2_last_5us_v"] = late
        figures["v2_5us_before_v"] = early
        growing = late[0] > early[0] * 1.01
        checks.append(("V2 envelope in the last 5 us against the 5 us before",
                       "%.2f V against %.2f V" % (late[0], early[0]), "not rising by more than 1%",
                       not growing))

    if bench == "link_loss":
        edge = last_edge(time, [wave(waves, "v(ps_p)"), wave(waves, "v(ps_n)")], 0.5 * vdd[0], event)
        if edge is None:
            edge = event
        figures["last_edge_us"] = edge * 1e6
        mp_off = last_turn_off(time, mp_drive, event)
        mn_off = last_turn_off(time, mn_drive, event)
        figures["mp_off_after_edge_us"] = (mp_off - edge) * 1e6 if mp_off is not None else None
        figures["mn_off_after_edge_us"] = (mn_off - edge) * 1e6 if mn_off is not None else None
        enable = wave(waves, "v(pwm_en)")
        falls = crossings(time, enable, 0.5 * vdd[0], False)
        figures["pwm_en_fall_us"] = float(falls[0]) * 1e6 if len(falls) else None
        figures["lx_min_v"] = extreme(time, lx, lowest=True, start=event)
        figures["il_min_after_ma"] = tuple(np.multiply(
            extreme(time, inductor, lowest=True, start=event), (1e3, 1)))
        figures["v2_last_edge_v"] = extreme(time, np.abs(v2), start=edge - 2 * HALF_PERIOD)
        ongoing = time[-1] < edge + 2 * HALF_PERIOD
        checks.append(("synchronizer edges stop before the run ends",
                       "last edge %.2f us after the loss, run ends %.2f us after it" % (
                           (edge - event) * 1e6, (time[-1] - edge) * 1e6),
                       "edges stop at least 2 us before the end", not ongoing))
        mp_late = conducts_after(time, mp_drive, edge + 2 * HALF_PERIOD)
        mn_late = conducts_after(time, mn_drive, edge + 2 * HALF_PERIOD)
        checks.append(("MP off within two half periods of the last edge",
                       "on again later" if mp_late else "%.2f us" % (figures["mp_off_after_edge_us"] or 0.0),
                       "<= 2 us", not mp_late))
        checks.append(("MN off within two half periods of the last edge",
                       "on again later" if mn_late else "%.2f us" % (figures["mn_off_after_edge_us"] or 0.0),
                       "<= 2 us", not mn_late))
        checks.append(("min V(lx) after the loss", "%.3f V" % figures["lx_min_v"][0],
                       ">= %.1f V" % LX_LOW_LIMIT, figures["lx_min_v"][0] >= LX_LOW_LIMIT))
    return figures, checks


def run_stop_of(folder):
    deck = os.path.join(folder, "run.sp")
    if not os.path.exists(deck):
        return None
    match = re.search(r"let run_stop = (\S+)", open(deck, errors="replace").read())
    if not match:
        return None
    text = match.group(1).lower()
    return float(text[:-1]) * 1e-6 if text.endswith("u") else float(text)


def analyse(build):
    results = []
    for bench, corner, condition, event in RUNS:
        folder = os.path.join(build, "%s_%s" % (bench, corner), "spec", bench, corner)
        result = {"bench": bench, "corner": corner, "condition": condition, "folder": folder,
                  "figures": {}, "checks": [], "notes": []}
        raw = os.path.join(folder, "events.raw")
        if not os.path.exists(raw):
            log("%s %s: no waveforms in %s" % (bench, corner, folder))
            result["notes"] = ["not run: no waveforms in " + folder]
            result["checks"] = [("run", "no waveforms", "a finished run", False)]
            results.append(result)
            continue
        log("%s %s: reading %s" % (bench, corner, raw))
        result["notes"] = run_notes(folder)
        try:
            result["figures"], result["checks"] = measure(bench, read_raw(raw), event, run_stop_of(folder))
        except (KeyError, ValueError, AttributeError, IndexError) as error:
            result["notes"].append("unreadable: %s" % error)
            result["checks"] = [("run", "unreadable waveforms", "a readable run", False)]
        results.append(result)
    return results


# Report


def value_at(value, unit):
    if value is None:
        return "none"
    if isinstance(value, tuple):
        return "%.3g %s at %.2f us" % (value[0], unit, value[1] * 1e6)
    return "%.3g %s" % (value, unit)


LABELS = [
    ("il_min_ma", "Most negative IL", "mA"),
    ("vrect_min_v", "Lowest of vrect, ac_p and ac_n against vss", "V"),
    ("v2_max_v", "Largest abs(V2)", "V"),
    ("ac_p_max_v", "Largest V(ac_p)", "V"),
    ("ac_n_max_v", "Largest V(ac_n)", "V"),
    ("clamp_max_ma", "Largest clamp current", "mA"),
    ("vout_max_v", "Largest vout", "V"),
    ("vout_end_v", "vout at the end", "V"),
    ("lx_above_well_v", "max(V(lx) - V(well))", "V"),
    ("substrate_peak_ma", "Substrate current, peak", "mA"),
    ("substrate_mean_ua", "Substrate current, mean", "uA"),
    ("substrate_passive_ua", "Substrate current, mean in passive mode", "uA"),
    ("passive_vout_v", "vout when pwm_en rises", "V"),
    ("on_time_error_pct", "First ten MN on-times, worst error against D TL", "%"),
    ("late_on_time_ns", "Mean MN on-time over the last ten pulses", "ns"),
    ("vout_at_event_v", "vout at the reset", "V"),
    ("v2_before_v", "Largest abs(V2) before the event", "V"),
    ("v2_after_v", "Largest abs(V2) after the event", "V"),
    ("v2_5us_before_v", "Largest abs(V2), 10 to 5 us before the end", "V"),
    ("v2_last_5us_v", "Largest abs(V2), last 5 us", "V"),
    ("il_min_after_ma", "Most negative IL after the event", "mA"),
    ("last_edge_us", "Last synchronizer edge", "us"),
    ("v2_last_edge_v", "Largest abs(V2) from 2 us before the last edge", "V"),
    ("mp_off_after_edge_us", "MP's last turn-off after the last edge", "us"),
    ("mn_off_after_edge_us", "MN's last turn-off after the last edge", "us"),
    ("pwm_en_fall_us", "pwm_en cleared by the sequencer model", "us"),
    ("lx_min_v", "Lowest V(lx) after the loss", "V"),
    ("end_us", "End of the run", "us"),
]


def passed(result):
    return all(check[3] for check in result["checks"])


def print_text(results):
    for result in results:
        print("== %s at %s (%s): %s" % (result["bench"], result["corner"], result["condition"],
                                        "pass" if passed(result) else "FAIL"))
        for note in result["notes"]:
            print("note: " + note)
        for key, label, unit in LABELS:
            if key in result["figures"]:
                print("%s = %s" % (key, value_at(result["figures"][key], unit)))
        if "on_times_ns" in result["figures"]:
            print("on_times_ns = " + " ".join("%.0f" % width for width in result["figures"]["on_times_ns"]))
        for name, value, limit, ok in result["checks"]:
            print("%s %s: %s (%s)" % ("pass" if ok else "FAIL", name, value, limit))
        print()


def markdown(results, command):
    out = ["# Start-up, reset and link loss", "",
           "Generated by `make events` (%s) from the event runs in build/events." % command, "",
           "These runs simulate the whole rectifier outside CI, as the row benches do, with the drawn "
           "core from its capacitance extraction and every other block from its schematic. Each run is "
           "one `signoff sim benches/stress/events.toml BENCH --corner CORNER`, and `make events` "
           "repeats them all, two at a time, and rewrites this file. A run that needs more than 10000 "
           "time points for one 2 us section stops there, and its figures cover the time before the "
           "stop.", "",
           "IL is the current in the boost inductor from vrect to lx, so a negative IL flows back from "
           "vout into the link. vrect, the high side's n-well, and the n+ terminals ac_p and ac_n must "
           "stay above %.1f V against vss, so that their junctions to the substrate stay off. The "
           "substrate current is the collector current of the parasitic PNPs of MP and of the bridge, "
           "positive into the substrate. In the reset and link-loss runs it and lx against the well "
           "are taken from the event on, because the bench start raises pwm_en while vout is still "
           "on its hold ramp. MP counts as on while its gate is below half of max(vout, vdd), and MN "
           "while its gate is above the bench's replica threshold." % JUNCTION_LOW_LIMIT, ""]
    out += ["The clamp current is the sum of the drain currents of the two shunts, from the "
            "terminals into pgnd.", ""]
    out += ["## Results", "", "| Run | Corner | Condition | Verdict |", "|---|---|---|---|"]
    for result in results:
        out.append("| %s | %s | %s | %s |" % (result["bench"], result["corner"], result["condition"],
                                              "pass" if passed(result) else "**fail**"))
    out.append("")
    for result in results:
        out += ["## %s at %s" % (result["bench"], result["corner"]), ""]
        for note in result["notes"]:
            out.append("Note: %s." % note.rstrip("."))
        if result["notes"]:
            out.append("")
        if result["figures"]:
            out += ["| Figure | Value |", "|---|---|"]
            for key, label, unit in LABELS:
                if key in result["figures"]:
                    out.append("| %s | %s |" % (label, value_at(result["figures"][key], unit)))
            if "on_times_ns" in result["figures"]:
                out.append("| First ten MN on-times | %s ns |" % ", ".join(
                    "%.0f" % width for width in result["figures"]["on_times_ns"]))
            out.append("")
        out += ["| Check | Value | Limit | Result |", "|---|---|---|---|"]
        for name, value, limit, ok in result["checks"]:
            out.append("| %s | %s | %s | %s |" % (name, value, limit, "pass" if ok else "**fail**"))
        out.append("")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/events", help="output folder of the event runs")
    parser.add_argument("--markdown", help="also write the results to this file")
    arguments = parser.parse_args()
    results = analyse(arguments.build)
    print_text(results)
    if arguments.markdown:
        command = "scripts/protect.py"
        with open(arguments.markdown, "w") as stream:
            stream.write(markdown(results, command))
        log("wrote " + arguments.markdown)
    return 0 if all(passed(result) for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
