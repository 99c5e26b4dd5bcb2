#!/usr/bin/env python3
"""Tests of the stress-run ratings"""

import os
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import stress  # noqa: E402
from expectations import expect, expect_true, failures  # noqa: E402


NETLIST = """* Stress ratings test netlist
.subckt switches lx vout gn gp pgnd vss
XMN lx gn pgnd vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1
XMP lx gp vout well sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
XMW well vout lx well sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
.ends switches
.subckt driver gn vdrv pgnd vss
XDN gn vdrv pgnd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
.ends driver
.subckt rectifier lx vout pgnd vss vdd vdrv
Xswitches lx vout_int gn gp pgnd vss switches
Xdriver gn vdrv pgnd vss driver
Rwire vout_int vout 0.02
.ends rectifier
Xdut lx vout pgnd vss vdd vdrv rectifier
"""


def worst(pairs):
    return {pair: float(np.max(value)) for pair, value in pairs.items()}


def stage(time, lx_spike=5.2, vss_at_spike=0.0, pgnd_low=0.0, first=None):
    """Return the waves of a quiet power stage with vout at 5.0 V and one lx spike at 3 us."""
    flat = np.ones_like(time)
    spike = np.argmin(np.abs(time - 3e-6))
    lx = 2.5 * flat
    lx[spike] = lx_spike
    vss = 0.0 * flat
    vss[spike] = vss_at_spike
    pgnd = 0.0 * flat
    pgnd[np.argmin(np.abs(time - 6e-6))] = pgnd_low
    if first is not None:
        pgnd[np.argmin(np.abs(time - 2e-6))] = first
    waves = {"time": time, "v(lx)": lx, "v(vout)": 5.0 * flat, "v(xdut.vout_int)": 5.0 * flat,
             "v(vss)": vss, "v(pgnd)": pgnd, "v(vdd)": 1.8 * flat, "v(vdrv)": 1.8 * flat,
             "v(xdut.xswitches.well)": 5.0 * flat, "v(xdut.gp)": 5.0 * flat,
             "v(xdut.gn)": 0.0 * flat}
    return waves


def limits(figures):
    return {name: (value, rating) for _, name, value, rating in
            stress.limit_breaks([{"figures": figures}])}


def write_raw(path, waves):
    names = ["time"] + [name for name in waves if name != "time"]
    points = len(waves["time"])
    header = ["Title: stress test", "Plotname: Transient Analysis", "Flags: real",
              "No. Variables: %d" % len(names), "No. Points: %d" % points, "Variables:"]
    header += ["\t%d\t%s\t%s" % (index, name, "time" if name == "time" else "voltage")
               for index, name in enumerate(names)]
    data = np.column_stack([waves[name] for name in names]).astype("<f8")
    with open(path, "wb") as stream:
        stream.write(("\n".join(header) + "\nBinary:\n").encode())
        stream.write(data.tobytes())


def main():
    time = np.linspace(0, 10e-6, 10001)
    zero = np.zeros(4)

    # Off g5v0d10v5 NMOS with 8 V on its drain
    drain = np.array([0.0, 8.0, 8.0, 0.0])
    pairs = worst(stress.pair_voltages("nfet_g5v0d10v5", drain, zero, zero, zero, False))
    expect("off NMOS gate-drain", pairs["gd"], 8.0, 1e-9)
    expect("off NMOS gate-source", pairs["gs"], 0.0, 1e-9)
    expect("off NMOS body-drain", pairs["bd"], 8.0, 1e-9)
    rating = stress.RATINGS["nfet_g5v0d10v5"]
    expect_true("8 V gate-drain within 11.0 V", pairs["gd"] <= rating["gd"])
    expect_true("8 V gate-drain over 5.5 V would break gate-source", pairs["gd"] > rating["gs"])

    # Gate-source taken at the lower channel terminal, with the labels in both orders
    high = np.array([0.0, 6.0, 6.0, 0.0])
    gate = np.array([0.0, 6.0, 6.0, 0.0])
    low = np.array([0.0, 0.0, 0.0, 0.0])
    for order, (labelled_drain, labelled_source) in (("drain high", (high, low)), ("source high", (low, high))):
        pairs = worst(stress.pair_voltages("nfet_g5v0d10v5", labelled_drain, gate, labelled_source, low, False))
        expect("NMOS gate-source with the %s" % order, pairs["gs"], 6.0, 1e-9)
        expect("NMOS gate-drain with the %s" % order, pairs["gd"], 0.0, 1e-9)
        expect_true("NMOS 6 V gate-source over 5.5 V with the %s" % order, pairs["gs"] > rating["gs"])

    # PMOS source at the higher channel terminal, labels in both orders
    top = np.array([5.8, 5.8, 5.8, 5.8])
    bottom = np.array([0.0, 5.8, 0.0, 5.8])
    for order, (labelled_drain, labelled_source) in (("source on top", (bottom, top)), ("drain on top", (top, bottom))):
        pairs = worst(stress.pair_voltages("pfet_g5v0d10v5", labelled_drain, zero, labelled_source, top, False))
        expect("PMOS gate-source with the %s" % order, pairs["gs"], 5.8, 1e-9)
        expect("PMOS body-source with the %s" % order, pairs["bs"], 0.0, 1e-9)
        expect("PMOS body-drain with the %s" % order, pairs["bd"], 5.8, 1e-9)

    # Body tied to a channel terminal gives no body pair
    pairs = stress.pair_voltages("nfet_01v8", drain, zero, zero, zero, True)
    expect_true("tied body gives no body pairs", "bs" not in pairs and "bd" not in pairs)

    # 1.8 V ratings on every pair
    expect_true("1.8 V ratings at 1.98 V", all(value == 1.98 for kind in ("nfet_01v8", "pfet_01v8")
                                               for value in stress.RATINGS[kind].values()))
    expect_true("g5v0d10v5 ratings", stress.RATINGS["pfet_g5v0d10v5"] == {
        "gs": 5.5, "gd": 11.0, "ds": 11.0, "bs": 5.5, "bd": 11.0})

    # Output with lx's overshoot counted against vss at each instant
    missing = set()
    figures = stress.stage_figures(stage(time, lx_spike=5.6), missing)
    expect("output peak from lx", figures["output_peak"][0], 5.6, 1e-9)
    expect("time of the output peak", figures["output_peak"][1], 3e-6, 1e-12)
    expect_true("lx at 5.6 V breaks 5.5 V", "max(V(vout), V(lx)) - V(vss)" in limits(figures))
    figures = stress.stage_figures(stage(time, lx_spike=5.6, vss_at_spike=0.2), missing)
    expect("output peak on a vss bounce", figures["output_peak"][0], 5.4, 1e-9)
    expect_true("lx at 5.6 V over vss at 0.2 V passes", "max(V(vout), V(lx)) - V(vss)" not in limits(figures))
    figures = stress.stage_figures(stage(time, lx_spike=4.0), missing)
    expect("output peak from vout", figures["output_peak"][0], 5.0, 1e-9)

    # Supplies against pgnd, the deeper bounce picked in both orders
    for first, second in ((-0.1, -0.25), (-0.25, -0.1)):
        figures = stress.stage_figures(stage(time, pgnd_low=second, first=first), missing)
        expect("vdd - pgnd, bounce %.2f V first" % first, figures["vdd_over_pgnd"][0], 2.05, 1e-9)
        expect("vdrv - pgnd, bounce %.2f V first" % first, figures["vdrv_over_pgnd"][0], 2.05, 1e-9)
        expect("pgnd lowest, bounce %.2f V first" % first, figures["pgnd_low"][0], -0.25, 1e-9)
        broken = limits(figures)
        expect_true("vdd - pgnd at 2.05 V breaks 1.98 V", "V(vdd) - V(pgnd)" in broken)
        expect_true("vdrv - pgnd at 2.05 V breaks 1.98 V", "V(vdrv) - V(pgnd)" in broken)
        expect_true("vdd - vss at 1.8 V passes", "V(vdd) - V(vss)" not in broken)
    figures = stress.stage_figures(stage(time, pgnd_low=0.25), missing)
    expect("vdd - pgnd with pgnd bouncing up", figures["vdd_over_pgnd"][0], 1.8, 1e-9)
    expect_true("no missing net in a full run", not missing)

    # A run that did not save pgnd fails its pgnd checks
    waves = stage(time)
    del waves["v(pgnd)"]
    missing = set()
    figures = stress.stage_figures(waves, missing)
    broken = limits(figures)
    expect_true("missing pgnd is reported", missing == {"'pgnd'"})
    expect_true("missing pgnd fails vdd - pgnd", broken.get("V(vdd) - V(pgnd)", (0, 0))[0] is None)
    expect_true("missing pgnd fails vdrv - pgnd", broken.get("V(vdrv) - V(pgnd)", (0, 0))[0] is None)

    # Whole report on a run folder
    with tempfile.TemporaryDirectory() as build:
        folder = os.path.join(build, "spec", "stress_d40_rl50", "tt")
        os.makedirs(folder)
        with open(os.path.join(folder, "run.sp"), "w") as stream:
            stream.write(NETLIST)
        with open(os.path.join(folder, "run.log"), "w") as stream:
            stream.write("run: 10001 time points to 1E-05 s\nduty = 0.4\n")
        saved = stress.saved_nets(folder)
        expect_true("saves name pgnd and vdrv", "pgnd" in saved and "vdrv" in saved)
        waves = stage(time, lx_spike=8.0)
        waves["v(ac_p)"] = 1.25 * np.sin(2 * np.pi * 500e3 * time)
        waves["v(ac_n)"] = -waves["v(ac_p)"]
        waves["v(xdut.xswitches.well)"] = np.maximum(waves["v(lx)"], waves["v(xdut.vout_int)"])
        write_raw(os.path.join(folder, "stress.raw"), waves)
        results = stress.analyse(build)
        expect_true("one run read", len(results) == 1)
        entry = results[0]["worst"].get("xswitches.xmn")
        expect("MN gate-drain with lx at 8 V", entry["gd"][0] if entry else None, 8.0, 1e-9)
        rows = stress.breaks(results)
        expect_true("MN at 8 V gate-drain is within its ratings",
                    not any(name == "xswitches.xmn" for _, name, _, _ in rows))
        expect_true("the 8 V lx spike breaks the output rating", any(
            name.startswith("max(V(vout)") for _, name, _, _ in stress.limit_breaks(results)))
        text = stress.markdown(results, "test")
        expect_true("report cites the device details", "5.0V/10.5V NMOS FET" in text)
        expect_true("report lists vdrv - pgnd", "V(vdrv) - V(pgnd)" in text)

        # A garbled raw file is refused
        with open(os.path.join(folder, "stress.raw"), "w") as stream:
            stream.write("Title: garbled\nNo. Points: 3\n")
        try:
            stress.analyse(build)
            expect_true("a garbled raw file is refused", False)
        except (ValueError, AttributeError):
            expect_true("a garbled raw file is refused", True)

    print("%d failed" % len(failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
