#!/usr/bin/env python3
"""Worst terminal voltages of every MOSFET in the stress runs."""

import argparse
import os
import re
import sys

import numpy as np

KINDS = ["nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5"]
PAIRS = ["gs", "gd", "ds", "bs", "bd"]

# Ratings in volts for each terminal pair
# A 1.8 V device is held to 1.98 V on every pair. A g5v0d10v5 device is held to the ranges in
# which the kit's models are valid (SKY130 PDK documentation, Device Details, sections
# "5.0V/10.5V NMOS FET" and "5.0V/10.5V PMOS FET", operating voltages where SPICE models are
# valid): a VGS of 0 to 5.5 V, a VDS of 0 to 11.0 V and a VBS of 0 to 5.5 V, each in the sense
# of the device's kind. The gate-drain voltage of an off device can reach its VDS, and so can the
# body-drain voltage with the body at the source.
LOW_VOLTAGE = 1.98
HIGH_VOLTAGE = {"gs": 5.5, "gd": 11.0, "ds": 11.0, "bs": 5.5, "bd": 11.0}
RATINGS = {
    "nfet_01v8": dict.fromkeys(PAIRS, LOW_VOLTAGE),
    "pfet_01v8": dict.fromkeys(PAIRS, LOW_VOLTAGE),
    "nfet_g5v0d10v5": dict(HIGH_VOLTAGE),
    "pfet_g5v0d10v5": dict(HIGH_VOLTAGE),
}

# Rating of the output with lx's overshoot counted
# MP's gate is pulled to vss while lx can still be above vout, so the higher of vout and lx
# against vss is compared with the 5.5 V gate-source limit of MP and the vout-domain devices.
# ovp holds only vout, so lx's rise at MN's turn-off can still take this figure past it.
OUTPUT_RATING = 5.5

# Supplies across the 1.8 V devices on the die, each held to LOW_VOLTAGE
# MN's driver sits between vdrv and pgnd, and a device that straddles the grounds sees vdd - pgnd.
SUPPLY_PAIRS = [("vdd", "vss"), ("vdd", "pgnd"), ("vdrv", "pgnd")]

# Rectifier instance of the testbench
DUT = "xdut."

# Nets of the power stage, in the flattened deck
LX = "lx"
VOUT = "vout"
VSS = "vss"
WELL = "xdut.xswitches.well"
GATE_MP = "xdut.gp"
GATE_MN = "xdut.gn"
VOUT_INT = "xdut.vout_int"
VDD = "vdd"
VDRV = "vdrv"
PGND = "pgnd"

# vout runs free of the bench's hold from settle_start in benches/board/whole.spice
FREE_RUN = 30e-6

RUNS = [
    ("stress_d40_rl50", "D = 0.40, RL = 50 ohm, VPEAK of the corner"),
    ("stress_d60_rl150", "D = 0.60, RL = 150 ohm, VPEAK = 3.0 V, pwm_en at 3 us"),
]
CORNERS = ["tt", "ss_cold", "ff_hot"]


def log(message):
    print(message, file=sys.stderr, flush=True)


# Netlist


def read_lines(path, seen):
    """Return the lines of a SPICE file and of its local includes, joined and lower case."""
    if path in seen or not os.path.exists(path):
        return []
    seen.add(path)
    folder = os.path.dirname(path)
    lines = []
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    result = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"\s[;$]", stripped)[0]
        if stripped.lower().startswith(".include"):
            target = stripped.split(None, 1)[1].strip().strip("'\"")
            if not os.path.isabs(target):
                result += read_lines(os.path.join(folder, target), seen)
            continue
        result.append(stripped.lower())
    return result


def tokens(line):
    """Split a line at white space outside braces."""
    return re.findall(r"(?:\{[^}]*\}|[^\s{])+", line)


def parse(lines):
    """Return the subcircuits and the top-level instances of a netlist."""
    subckts = {}
    top = []
    current = None
    for line in lines:
        words = tokens(line)
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
            subckts[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            (current[2] if current else top).append(words)
    return subckts, top


def instance(words):
    """Return the name, nets and model of an X line."""
    plain = [word for word in words if "=" not in word]
    return plain[0], plain[1:-1], plain[-1]


def kit_kind(model):
    match = re.fullmatch(r"sky130_fd_pr__((?:n|p)fet_(?:01v8|g5v0d10v5))", model)
    return match.group(1) if match else None


def flatten(subckts, elements, prefix, nets, devices):
    """Collect the MOSFETs below elements as (path, kind, d, g, s, b, local nets)."""
    for words in elements:
        name, pins, model = instance(words)
        path = prefix + name
        kind = kit_kind(model)
        if kind:
            devices.append((path, kind) + tuple(nets(pin) for pin in pins) + (tuple(pins),))
        elif model in subckts:
            _, ports, body = subckts[model]
            mapping = dict(zip(ports, (nets(pin) for pin in pins)))

            def inner(net, mapping=mapping, path=path):
                if net == "0":
                    return "0"
                return mapping.get(net, path + "." + net)

            flatten(subckts, body, path + ".", inner, devices)


def run_devices(run_folder):
    """Return every MOSFET of a run's deck with its flattened nets."""
    lines = read_lines(os.path.join(run_folder, "run.sp"), set())
    subckts, top = parse(lines)
    devices = []
    flatten(subckts, top, "", lambda net: net, devices)
    return [device for device in devices if device[0].startswith(DUT)]


def schematic_names(cell, prefix):
    """Map an extracted cell's devices to the schematic's names by model and nets.

    Extracted nets carry the schematic's hierarchical name with underscores, and fingers and
    copies of one device share its nets, so (kind, gate, body, drain and source) names it.
    """
    path = os.path.join("spice", cell + ".spice")
    subckts, _ = parse(read_lines(path, set()))
    if cell not in subckts:
        return {}
    _, ports, body = subckts[cell]
    devices = []
    flatten(subckts, body, "", lambda net: net, devices)
    names = {}
    for path_name, kind, drain, gate, source, bulk, _ in devices:
        nets = [net.replace(".", "_") for net in (drain, gate, source, bulk)]
        names[(kind, nets[1], nets[3], frozenset((nets[0], nets[2])))] = (
            prefix + path_name, nets[0], nets[2])
    return names


def named_devices(devices):
    """Give each extracted finger its schematic name and orientation."""
    cores = {}
    result = []
    for path, kind, drain, gate, source, bulk, local in devices:
        parts = path.split(".")
        if re.fullmatch(r"x\d+", parts[-1]) and len(parts) > 1:
            prefix = ".".join(parts[:-1]) + "."
            cell = parts[-2][1:]
            if prefix not in cores:
                cores[prefix] = schematic_names(cell, prefix)
            key = (kind, local[1], local[3], frozenset((local[0], local[2])))
            match = cores[prefix].get(key)
            if match:
                name, schematic_drain, _ = match
                if local[0] != schematic_drain:
                    drain, source = source, drain
                result.append((name[len(DUT):], kind, drain, gate, source, bulk, path))
                continue
        name = path + " (dummy)" if len({drain, gate, source, bulk}) == 1 else path
        result.append((name[len(DUT):], kind, drain, gate, source, bulk, path))
    return result


def saved_nets(run_folder):
    devices = run_devices(run_folder)
    nets = set()
    for device in devices:
        nets.update(device[2:6])
    nets.update([LX, VOUT, VSS, WELL, GATE_MP, GATE_MN, VOUT_INT, VDD, VDRV, PGND])
    nets.discard("0")
    return sorted(nets)


# Waveforms


def read_raw(path):
    """Read a binary ngspice raw file into a dict of arrays."""
    with open(path, "rb") as stream:
        header = b""
        while not header.endswith(b"Binary:\n"):
            line = stream.readline()
            if not line:
                raise ValueError(path + " holds no binary data")
            header += line
        text = header.decode()
        points = int(re.search(r"No\. Points:\s*(\d+)", text).group(1))
        count = int(re.search(r"No\. Variables:\s*(\d+)", text).group(1))
        names = re.findall(r"^\t\d+\t(\S+)\t", text, re.M)[:count]
        data = np.fromfile(stream, dtype="<f8", count=points * count)
    points = len(data) // count
    data = data[: points * count].reshape(points, count)
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def voltage(waves, net):
    if net == "0":
        return np.zeros_like(waves["time"])
    key = "v(%s)" % net
    if key not in waves:
        key = net
    return waves[key]


def run_figures(run_folder):
    """Read the operating point and the end of the run from its log."""
    figures = {}
    notes = []
    path = os.path.join(run_folder, "run.log")
    if not os.path.exists(path):
        return figures, ["no log"]
    for line in open(path, errors="replace"):
        match = re.match(r"\s*(duty|vd|vpeak|vout_v|drift_pct|v2_max_v|vrect_min_v|il_min_ma|m|pf)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
        match = re.match(r"run: (\d+) time points to (\S+) s", line)
        if match:
            figures["points"] = int(match.group(1))
            figures["end_us"] = float(match.group(2)) * 1e6
        if line.startswith("note:"):
            notes.append(line[5:].strip())
    return figures, notes


def edges(time, signal, level, rising):
    """Return the times at which signal crosses level in one direction."""
    above = signal > level
    change = (above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1])
    return time[1:][change]


def worst_in_windows(time, value, starts, before, after):
    """Return the largest value inside the windows around starts, and its time."""
    best = (-np.inf, None)
    for start in starts:
        low = np.searchsorted(time, start - before)
        high = np.searchsorted(time, start + after)
        if high > low:
            index = low + int(np.argmax(value[low:high]))
            if value[index] > best[0]:
                best = (float(value[index]), float(time[index]))
    return best


def pair_voltages(kind, drain, gate, source, bulk, body_tied):
    """Return the absolute voltage of each terminal pair of a MOSFET over time.

    The source is taken at each instant as the channel terminal at the lower voltage for an
    NMOS and at the higher for a PMOS, as the kit states its ranges, so a device whose drain
    and source swap roles is rated on its real gate-source voltage. A body tied to a channel
    terminal gives no body pair, because its pairs are then VDS or a forward junction.
    """
    if kind.startswith("n"):
        source_side = np.minimum(drain, source)
    else:
        source_side = np.maximum(drain, source)
    drain_side = drain + source - source_side
    pairs = {"gs": np.abs(gate - source_side), "gd": np.abs(gate - drain_side),
             "ds": np.abs(drain - source)}
    if not body_tied:
        pairs["bs"] = np.abs(bulk - source_side)
        pairs["bd"] = np.abs(bulk - drain_side)
    return pairs


def peak(time, value):
    """Return the largest value and its time."""
    index = int(np.argmax(value))
    return (float(value[index]), float(time[index]))


def stage_figures(waves, missing):
    """Return the figures of the power stage, the output and the supplies on the die.

    A figure whose nets were not saved is left out and its nets are added to missing.
    """
    time = waves["time"]
    figures = {}

    def nets(*names):
        found = []
        for name in names:
            try:
                found.append(voltage(waves, name))
            except KeyError as error:
                missing.add(str(error))
                return None
        return found

    # Output, with lx's overshoot counted
    found = nets(VOUT, LX, VOUT_INT, VSS)
    if found:
        vout, lx, vout_int, vss = found
        figures["vout_max"] = peak(time, vout)
        figures["output_peak"] = peak(time, np.maximum(vout_int, lx) - vss)
        figures["lx_above_vout"] = peak(time, lx - vout)
        figures["lx_below_vss"] = peak(time, vss - lx)

    # Supplies and grounds on the die
    for high, low in SUPPLY_PAIRS:
        found = nets(high, low)
        if found:
            figures["%s_over_%s" % (high, low)] = peak(time, found[0] - found[1])
    for ground in (VSS, PGND):
        found = nets(ground)
        if found:
            lowest = int(np.argmin(found[0]))
            figures["%s_low" % ground] = (float(found[0][lowest]), float(time[lowest]))
            figures["%s_high" % ground] = peak(time, found[0])

    # lx above the well, over the run and at each switch turn-off
    # MP turns off as gp rises through half its swing, MN as gn falls through half of vdd.
    found = nets(LX, WELL, GATE_MP, GATE_MN, VOUT_INT, VDD)
    if found:
        lx, well, gate_mp, gate_mn, vout_int, vdd = found
        over_well = lx - well
        figures["lx_above_well"] = peak(time, over_well)
        supply = np.maximum(vout_int, vdd)
        mp_off = edges(time, gate_mp - 0.5 * supply, 0.0, True)
        mn_off = edges(time, gate_mn - 0.5 * vdd, 0.0, False)
        figures["lx_above_well_mp_off"] = worst_in_windows(time, over_well, mp_off, 5e-9, 60e-9)
        figures["lx_above_well_mn_off"] = worst_in_windows(time, over_well, mn_off, 5e-9, 60e-9)
        figures["lx_above_well_mp_off_free"] = worst_in_windows(
            time, over_well, mp_off[mp_off >= FREE_RUN], 5e-9, 60e-9)
    return figures


def stress(run_folder):
    """Return the worst terminal voltages of every device and the power-stage figures."""
    waves = read_raw(os.path.join(run_folder, "stress.raw"))
    time = waves["time"]
    step = np.diff(time)
    devices = named_devices(run_devices(run_folder))
    missing = set()
    worst = {}
    for name, kind, drain, gate, source, bulk, finger in devices:
        try:
            levels = [voltage(waves, net) for net in (drain, gate, source, bulk)]
        except KeyError as error:
            missing.add(str(error))
            continue
        entry = worst.setdefault(name, {"kind": kind, "fingers": 0, "nets": (drain, gate, source, bulk)})
        entry["fingers"] += 1
        pairs = pair_voltages(kind, *levels, body_tied=bulk in (drain, source))
        for pair, difference in pairs.items():
            index = int(np.argmax(difference))
            value = float(difference[index])
            over = float(np.sum(step[difference[1:] > RATINGS[kind][pair]]))
            if pair not in entry or value > entry[pair][0]:
                entry[pair] = (value, float(time[index]))
            entry["over_" + pair] = max(entry.get("over_" + pair, 0.0), over)

    figures = stage_figures(waves, missing)
    figures["end_us"] = float(time[-1]) * 1e6
    v2 = np.abs(voltage(waves, "ac_p") - voltage(waves, "ac_n"))
    figures["v2_peak"] = peak(time, v2)
    figures["points"] = len(time)

    # Means of a run that left no figures, over the same window as measure.spice
    end = time[-1]
    start = end - 20e-6 if end >= 40e-6 else end / 2
    window = time >= start
    span = np.diff(time[window])
    figures["vpeak_mean"] = float(np.sum(v2[window][1:] * span) / np.sum(span) * np.pi / 2)
    try:
        vout = voltage(waves, VOUT)
        figures["vout_mean"] = float(np.sum(vout[window][1:] * span) / np.sum(span))
    except KeyError:
        pass
    return worst, figures, sorted(missing)


# Report


def fmt(value):
    return "%.2f V at %.3f us" % (value[0], value[1] * 1e6) if value and value[1] is not None else "none"


def corner_of(run_folder):
    return os.path.basename(os.path.normpath(run_folder))


def analyse(build):
    results = []
    for bench, condition in RUNS:
        for corner in CORNERS:
            folder = os.path.join(build, "spec", bench, corner)
            if not os.path.exists(os.path.join(folder, "stress.raw")):
                log("%s %s: no waveforms in %s" % (bench, corner, folder))
                continue
            log("%s %s: reading %s" % (bench, corner, folder))
            worst, figures, missing = stress(folder)
            operating, notes = run_figures(folder)
            if "points" not in operating:
                notes.append("the log has no end of run, so the run was stopped by its time-out "
                             "and the waveforms end at the last section that it finished")
            operating["end_us"] = figures["end_us"]
            operating.setdefault("points", figures["points"])
            operating.setdefault("vpeak", figures["vpeak_mean"])
            if "vout_mean" in figures:
                operating.setdefault("vout_v", figures["vout_mean"])
            results.append({"bench": bench, "condition": condition, "corner": corner,
                            "folder": folder, "worst": worst, "figures": figures,
                            "missing": missing, "operating": operating, "notes": notes})
    return results


def breaks(results):
    rows = []
    for result in results:
        for name, entry in sorted(result["worst"].items()):
            for pair in PAIRS:
                if pair in entry and entry[pair][0] > RATINGS[entry["kind"]][pair]:
                    rows.append((result, name, entry, pair))
    return rows


def limit_rows(result):
    """Return the output and supply figures of a run as (name, value, rating)."""
    figures = result["figures"]
    rows = [("max(V(vout), V(lx)) - V(vss)", figures.get("output_peak"), OUTPUT_RATING)]
    for high, low in SUPPLY_PAIRS:
        rows.append(("V(%s) - V(%s)" % (high, low), figures.get("%s_over_%s" % (high, low)), LOW_VOLTAGE))
    return rows


def limit_breaks(results):
    """Return the output and supply figures above their ratings, and those that are missing."""
    rows = []
    for result in results:
        for name, value, rating in limit_rows(result):
            if value is None or value[0] > rating:
                rows.append((result, name, value, rating))
    return rows


def rated(value, rating):
    mark = " **over**" if value and value[0] > rating else ""
    return fmt(value) + mark


def label(result):
    return "%s %s" % (result["bench"].replace("stress_", ""), result["corner"])


def print_text(results):
    for result in results:
        print("== %s at %s (%s)" % (result["bench"], result["corner"], result["condition"]))
        operating = result["operating"]
        print("run: %s time points to %s us; duty %s, vpeak %s, vout %s" % (
            operating.get("points", "?"), operating.get("end_us", "?"), operating.get("duty", "?"),
            operating.get("vpeak", "?"), operating.get("vout_v", "?")))
        for note in result["notes"]:
            print("note: " + note)
        for net in result["missing"]:
            print("missing net: " + net)
        for name, entry in sorted(result["worst"].items(), key=lambda item: (item[1]["kind"], item[0])):
            ratings = RATINGS[entry["kind"]]
            cells = []
            for pair in PAIRS:
                if pair in entry:
                    flag = " OVER" if entry[pair][0] > ratings[pair] else ""
                    cells.append("%s %.2f/%.2f%s" % (pair, entry[pair][0], ratings[pair], flag))
            print("%-16s %-36s %s" % (entry["kind"], name, "  ".join(cells)))
        for key, value in result["figures"].items():
            if isinstance(value, tuple):
                print("%s = %s" % (key, fmt(value)))
        print()


def markdown(results, command):
    out = []
    out.append("# Voltage stress")
    out.append("")
    out.append("The stress runs simulate the whole rectifier as the row benches do, with the drawn core "
               "from its extraction, and keep the voltage of every MOSFET terminal. The worst absolute "
               "voltage of each terminal pair over a run is compared with its rating. A 1.8 V device "
               "is held to %.2f V on every pair. A g5v0d10v5 device is held to the ranges in which the "
               "kit's models are valid (SKY130 PDK documentation, Device Details, sections 5.0V/10.5V "
               "NMOS FET and 5.0V/10.5V PMOS FET): %.1f V from gate to source, %.1f V from gate to "
               "drain and from drain to source, %.1f V from body to source and %.1f V from body to "
               "drain. The source is taken at each instant as the channel terminal at the lower "
               "voltage for an NMOS and at the higher for a PMOS, so the gate-drain voltage of an off "
               "device may reach its VDS. The body pairs are given only where the body is not tied to "
               "a channel terminal. Device names are those of the schematic below the rectifier "
               "instance, and the fingers of an extracted device count as one." % (
                   LOW_VOLTAGE, HIGH_VOLTAGE["gs"], HIGH_VOLTAGE["gd"], HIGH_VOLTAGE["bs"],
                   HIGH_VOLTAGE["bd"]))
    out.append("")
    out.append("The higher of vout and lx against vss is compared with %.1f V, the gate-source limit "
               "of MP and the vout-domain devices, whose gates can be pulled to vss. ovp acts on vout "
               "alone, with its trip at 5.15 V, and lx rises above vout at each MN turn-off, so "
               "max(lx, vout) exceeds %.1f V at D = 0.60, RL = 150 ohm. The gate-source voltages of "
               "those devices are in the tables below. %s must each stay at or below %.2f V, because "
               "1.8 V devices sit across them." % (
                   OUTPUT_RATING, OUTPUT_RATING,
                   ", ".join("V(%s) - V(%s)" % pair for pair in SUPPLY_PAIRS), LOW_VOLTAGE))
    out.append("")
    out.append("You regenerate this file with `make stress`, which runs the benches of "
               "benches/stress/stress.toml at every corner into build/stress and then `%s`. "
               "Do not edit it by hand." % command)
    out.append("")
    out.append("## Runs")
    out.append("")
    out.append("Duty, VPEAK (pi/2 times the mean of |V2|) and VOUT are the means over the final 20 us "
               "of a run, or over its second half where it stopped early. A stress run needs no trim to "
               "hold, only a run that got through, and a run that stops gives its worst voltages up "
               "to the time that it reached. vrect_min_v (the lowest of vrect, ac_p and ac_n against "
               "vss) and il_min_ma (the most negative current in L) are printed by the deck over the "
               "whole run.")
    out.append("")
    out.append("| Run | Corner | Condition | Time points | Reached | Duty | VPEAK | VOUT | Largest \\|V2\\| "
               "| vrect_min_v | il_min_ma | Notes |")
    out.append("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for result in results:
        operating = result["operating"]
        notes = [note for note in result["notes"] if "no figure printed" not in note]
        notes = "; ".join(notes + ["missing net " + net for net in result["missing"]])

        def value(key, form="%.3f", unit=""):
            return form % operating[key] + unit if key in operating else "n/a"

        out.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
            result["bench"], result["corner"], result["condition"], value("points", "%d"),
            value("end_us", "%.1f", " us"), value("duty"), value("vpeak", unit=" V"),
            value("vout_v", unit=" V"), fmt(result["figures"]["v2_peak"]),
            value("vrect_min_v", unit=" V"), value("il_min_ma", "%.1f", " mA"), notes))
    out.append("")
    out.append("## Worst voltage of each device kind")
    out.append("")
    out.append("Each cell gives the worst voltage over the kind's devices and the device that has it.")
    out.append("")
    for kind in KINDS:
        ratings = RATINGS[kind]
        out.append("### %s" % kind)
        out.append("")
        header = "| Run | " + " | ".join("\\|V%s\\| (max %.2f V)" % (pair.upper(), ratings[pair])
                                         for pair in PAIRS) + " |"
        out.append(header)
        out.append("|---" * (len(PAIRS) + 1) + "|")
        for result in results:
            cells = []
            for pair in PAIRS:
                best = None
                for name, entry in result["worst"].items():
                    if entry["kind"] == kind and pair in entry:
                        if best is None or entry[pair][0] > best[1][0]:
                            best = (name, entry[pair])
                if best is None:
                    cells.append("")
                else:
                    mark = " **over**" if best[1][0] > ratings[pair] else ""
                    cells.append("%.2f V%s, %s" % (best[1][0], mark, best[0]))
            out.append("| %s | %s |" % (label(result), " | ".join(cells)))
        out.append("")
    out.append("## Switch node and output")
    out.append("")
    out.append("MP turns off where gp rises through half of max(vout, vdd), and MN where gn falls through "
               "half of vdd. The turn-off figures take the largest V(lx) - V(well) from 5 ns before "
               "to 60 ns after each such edge, over the whole run or from 30 us, where vout runs free "
               "of the testbench's hold.")
    out.append("")
    out.append("| Run | Largest vout | max(V(vout), V(lx)) - V(vss) (max %.1f V) | lx above vout "
               "| lx below vss | lx above well | at MP turn-off | at MP turn-off from 30 us "
               "| at MN turn-off |" % OUTPUT_RATING)
    out.append("|---|---|---|---|---|---|---|---|---|")
    for result in results:
        figures = result["figures"]
        cells = [fmt(figures.get("vout_max")), rated(figures.get("output_peak"), OUTPUT_RATING)]
        cells += [fmt(figures.get(key)) for key in (
            "lx_above_vout", "lx_below_vss", "lx_above_well", "lx_above_well_mp_off",
            "lx_above_well_mp_off_free", "lx_above_well_mn_off")]
        out.append("| %s | %s |" % (label(result), " | ".join(cells)))
    out.append("")
    out.append("## Supply on the die")
    out.append("")
    out.append("vdd, vdrv, vss and pgnd each reach the board through their own bond wire, so the switch "
               "currents move both grounds against the supplies and against each other.")
    out.append("")
    out.append("| Run | " + " | ".join("V(%s) - V(%s) (max %.2f V)" % (high, low, LOW_VOLTAGE)
                                       for high, low in SUPPLY_PAIRS)
               + " | vss lowest | vss highest | pgnd lowest | pgnd highest |")
    out.append("|---" * (len(SUPPLY_PAIRS) + 5) + "|")
    for result in results:
        figures = result["figures"]
        cells = [rated(figures.get("%s_over_%s" % pair), LOW_VOLTAGE) for pair in SUPPLY_PAIRS]
        for ground in (VSS, PGND):
            cells.append(fmt(figures.get(ground + "_low")))
            cells.append(fmt(figures.get(ground + "_high")))
        out.append("| %s | %s |" % (label(result), " | ".join(cells)))
    out.append("")
    out.append("## Synchronizer hold switch S1")
    out.append("")
    out.append("| Run | xsync_p.xs1 \\|VGS\\| | xsync_n.xs1 \\|VGS\\| | xsync_p.xs1 \\|VGD\\| | xsync_n.xs1 \\|VGD\\| |")
    out.append("|---|---|---|---|---|")
    for result in results:
        cells = []
        for pair in ("gs", "gd"):
            for side in ("p", "n"):
                name = "xcore.xsync_%s.xs1" % side
                entry = result["worst"].get(name)
                cells.append(fmt(entry[pair]) if entry and pair in entry else "not found")
        out.append("| %s | %s |" % (label(result), " | ".join(cells)))
    out.append("")
    out.append("## Ratings broken")
    out.append("")
    rows = breaks(results)
    limits = limit_breaks(results)
    if not rows and not limits:
        out.append("No device, output or supply exceeds its rating in these runs.")
    if rows:
        out.append("Each row is one device in one run. It lists every terminal pair above its rating with "
                   "its worst voltage, the time of the worst of them, and the longest time that any of "
                   "them spends above the rating over the run.")
        out.append("")
        out.append("| Run | Device | Kind | Pairs above the rating | Worst at | Time above |")
        out.append("|---|---|---|---|---|---|")
        grouped = {}
        for result, name, entry, pair in rows:
            grouped.setdefault((label(result), name), (result, entry, []))[2].append(pair)
        order = sorted(grouped.items(), key=lambda item: (
            results.index(item[1][0]), -max(item[1][1][pair][0] for pair in item[1][2])))
        for (run, name), (result, entry, pairs) in order:
            worst = max(pairs, key=lambda pair: entry[pair][0])
            above = max(entry["over_" + pair] for pair in pairs)
            listed = ", ".join("%s %.2f V" % (pair.upper(), entry[pair][0]) for pair in pairs)
            out.append("| %s | %s | %s | %s | %.3f us | %.1f ns |" % (
                run, name, entry["kind"], listed, entry[worst][1] * 1e6, above * 1e9))
    if limits:
        out.append("")
        out.append("Each row is an output or supply figure above its rating, or one that a run could not "
                   "give because its nets were not saved.")
        out.append("")
        out.append("| Run | Figure | Worst | Rating |")
        out.append("|---|---|---|---|")
        for result, name, value, rating in limits:
            out.append("| %s | %s | %s | %.2f V |" % (
                label(result), name, fmt(value) if value else "not saved", rating))
    out.append("")
    out += device_table(results)
    return "\n".join(out)


def device_table(results):
    """Return the worst of each device over every run, with the run nearest its rating."""
    devices = {}
    for result in results:
        for name, entry in result["worst"].items():
            merged = devices.setdefault(name, {"kind": entry["kind"]})
            ratings = RATINGS[entry["kind"]]
            for pair in PAIRS:
                if pair in entry and (pair not in merged or entry[pair][0] > merged[pair][0]):
                    merged[pair] = entry[pair]
                    share = entry[pair][0] / ratings[pair]
                    if share > merged.get("share", (-1,))[0]:
                        merged["share"] = (share, label(result), pair)
    out = ["## Every device", "",
           "The worst voltage of each device over every run. The last column names the run and the "
           "terminal pair that come nearest to the device's rating, as a share of it.", "",
           "| Device | Kind | \\|VGS\\| | \\|VGD\\| | \\|VDS\\| | \\|VBS\\| | \\|VBD\\| | Nearest its rating |",
           "|---|---|---|---|---|---|---|---|"]
    for name, merged in sorted(devices.items(), key=lambda item: (KINDS.index(item[1]["kind"]), item[0])):
        cells = ["%.2f" % merged[pair][0] if pair in merged else "" for pair in PAIRS]
        share = merged.get("share")
        nearest = "%.0f%%, %s in %s" % (share[0] * 100, share[2].upper(), share[1]) if share else ""
        out.append("| %s | %s | %s | %s |" % (name, merged["kind"], " | ".join(cells), nearest))
    out.append("")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    saves = commands.add_parser("saves", help="print the .save lines for a run folder's netlist")
    saves.add_argument("run_folder")
    report = commands.add_parser("report", help="print the worst voltages of every stress run")
    report.add_argument("--build", default="build/stress", help="output folder of the stress runs")
    report.add_argument("--markdown", help="also write the summary to this file")
    arguments = parser.parse_args()

    if arguments.command == "saves":
        nets = saved_nets(arguments.run_folder)
        log("%d nets" % len(nets))
        print("* Terminal nets of every MOSFET, written by scripts/stress.py saves")
        for start in range(0, len(nets), 6):
            print(".save " + " ".join("v(%s)" % net for net in nets[start:start + 6]))
        return 0

    results = analyse(arguments.build)
    if not results:
        log("no stress run found under " + arguments.build)
        return 1
    print_text(results)
    if arguments.markdown:
        command = "python3 scripts/stress.py report --markdown " + arguments.markdown
        with open(arguments.markdown, "w") as stream:
            stream.write(markdown(results, command))
        log("wrote " + arguments.markdown)
    missing = [result for result in results if result["missing"]]
    for result in missing:
        log("%s: %d nets were not saved" % (label(result), len(result["missing"])))
    return 1 if breaks(results) or limit_breaks(results) or missing else 0


if __name__ == "__main__":
    sys.exit(main())
