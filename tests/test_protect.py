#!/usr/bin/env python3
"""Tests of the event-run measures"""

import os
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import protect  # noqa: E402
from expectations import expect, expect_true, failures  # noqa: E402


def pulses(time, starts, widths, high=1.8):
    signal = np.zeros_like(time)
    for start, width in zip(starts, widths):
        signal[(time >= start) & (time < start + width)] = high
    return signal


def board(time, widths, il_low, lx_low, mp_stop, vrect_low=None, ac_n_low=None, vss_level=0.0):
    """Return the waves of a run with MN pulses of the given widths after 1 us.

    vrect dips to vrect_low at 8.1 us and ac_n to ac_n_low at 8.5 us where they are given,
    against a vss held at vss_level.
    """
    period = 2e-6
    v2 = 2.5 * np.sin(2 * np.pi * time / period)
    starts = [1e-6 + k * 1e-6 for k in range(len(widths))]
    vout = np.full_like(time, 2.5)
    inductor = 0.2 * np.abs(np.sin(2 * np.pi * time / period))
    inductor[np.argmin(np.abs(time - 7.3e-6))] = il_low
    lx = np.full_like(time, 1.0)
    lx[np.argmin(np.abs(time - 7.5e-6))] = lx_low
    gate_mp = np.where(time < mp_stop, 0.0, 2.5)
    edges = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * time / period)) * (time < 5e-6)
    ac_p = 1.3 + v2 / 2
    ac_n = 1.3 - v2 / 2
    if ac_n_low is not None:
        ac_n[np.argmin(np.abs(time - 8.5e-6))] = ac_n_low
    vrect = np.abs(v2) + 0.1
    if vrect_low is not None:
        vrect[np.argmin(np.abs(time - 8.1e-6))] = vrect_low
    waves = {
        "time": time, "v(ac_p)": ac_p, "v(ac_n)": ac_n, "v(lx)": lx,
        "v(vrect)": vrect, "v(vss)": np.full_like(time, vss_level),
        "v(xdut.vout_int)": vout, "v(vdd)": np.full_like(time, 1.8),
        "v(xdut.xswitches.well)": np.full_like(time, 2.5),
        "v(xdut.gn)": pulses(time, starts, widths), "v(xdut.gp)": gate_mp,
        "v(threshold)": np.full_like(time, 0.7), protect.IL.lower(): inductor,
        "v(ps_p)": edges, "v(ps_n)": 1.8 - edges, "v(pwm_en)": np.where(time < 9e-6, 1.8, 0.0),
    }
    for name in protect.PNPS:
        waves[name] = np.full_like(time, -1e-6)
    for name in protect.CLAMP_SHUNTS:
        waves[name] = np.zeros_like(time)
    return waves


def shunt_pulse(time, centre, peak):
    """A triangular shunt current of 0.2 us at its base."""
    return peak * np.clip(1 - np.abs(time - centre) / 0.1e-6, 0, None)


def main():
    time = np.linspace(0, 12e-6, 120001)

    # Crossing of a known sine
    sine = np.sin(2 * np.pi * 500e3 * time)
    rises = protect.crossings(time, sine, 0.5, True)
    expect("sine crosses 0.5 rising at T/12", rises[0], 2e-6 / 12, 1e-10)
    falls = protect.crossings(time, sine, 0.5, False)
    expect("sine crosses 0.5 falling at 5T/12", falls[0], 5 * 2e-6 / 12, 1e-10)

    # On-times, worst error in both orders
    for order in ([380e-9, 440e-9] + [400e-9] * 8, [440e-9, 380e-9] + [400e-9] * 8):
        waves = board(time, order, -0.05, 0.5, 0.0)
        figures, checks = protect.measure("startup", waves, 0.5e-6)
        expect("first on-time %.0f ns" % (order[0] * 1e9), figures["on_times_ns"][0], order[0] * 1e9, 0.2)
        expect("worst on-time error, %.0f ns first" % (order[0] * 1e9), figures["on_time_error_pct"], 10.0, 0.1)
    waves = board(time, [400e-9] * 10, -0.05, 0.5, 0.0)
    waves["v(xdut.gn)"] = pulses(time, [1e-6 + k * 1e-6 for k in range(10)], [800e-9] * 10)
    figures, checks = protect.measure("startup", waves, 0.5e-6)
    expect_true("on-times at twice D TL fail", not dict((c[0], c[3]) for c in checks)["first ten MN on-times against D TL"])

    # Most negative IL, lowest lx and substrate sign
    waves = board(time, [400e-9] * 10, -0.035, -0.42, 5.8e-6)
    figures, checks = protect.measure("link_loss", waves, 4e-6)
    expect("most negative IL", figures["il_min_ma"][0], -35.0, 0.01)
    expect("time of the most negative IL", figures["il_min_ma"][1], 7.3e-6, 1e-9)
    expect("lowest lx after the loss", figures["lx_min_v"][0], -0.42, 1e-6)
    expect("substrate current out of the collectors", figures["substrate_mean_ua"], 3.0, 0.01)
    expect("largest abs(V2)", figures["v2_max_v"][0], 2.5, 0.001)
    expect("largest ac_p", figures["ac_p_max_v"][0], 2.55, 0.001)
    result = dict((c[0], c[3]) for c in checks)
    expect_true("lx at -0.42 V fails", not result["min V(lx) after the loss"])
    expect("last edge", figures["last_edge_us"], 4.0, 0.01)
    expect_true("MP on until 5.8 us, 1.8 us after the last edge, passes",
                result["MP off within two half periods of the last edge"])
    waves = board(time, [400e-9] * 10, -0.035, 0.5, 6.5e-6)
    figures, checks = protect.measure("link_loss", waves, 4e-6)
    expect_true("MP on until 6.5 us fails", not dict((c[0], c[3]) for c in checks)[
        "MP off within two half periods of the last edge"])

    # Lowest junction against vss, vrect and ac_n lowest in turn
    name = "min of V(vrect), V(ac_p), V(ac_n) against V(vss)"
    waves = board(time, [400e-9] * 10, -0.035, 0.5, 5.8e-6, vrect_low=-0.25, ac_n_low=-0.1, vss_level=0.1)
    figures, checks = protect.measure("link_loss", waves, 4e-6)
    expect("vrect lowest against vss", figures["vrect_min_v"][0], -0.35, 1e-9)
    expect("time of the lowest vrect", figures["vrect_min_v"][1], 8.1e-6, 1e-9)
    expect_true("vrect at -0.35 V against vss fails", not dict((c[0], c[3]) for c in checks)[name])
    waves = board(time, [400e-9] * 10, -0.035, 0.5, 5.8e-6, vrect_low=-0.1, ac_n_low=-0.25, vss_level=-0.1)
    figures, checks = protect.measure("link_loss", waves, 4e-6)
    expect("ac_n lowest against vss", figures["vrect_min_v"][0], -0.15, 1e-9)
    expect("time of the lowest ac_n", figures["vrect_min_v"][1], 8.5e-6, 1e-9)
    expect_true("ac_n at -0.15 V against vss passes", dict((c[0], c[3]) for c in checks)[name])
    waves = board(time, [400e-9] * 10, -0.035, 0.5, 5.8e-6)
    del waves["v(vss)"]
    try:
        protect.measure("link_loss", waves, 4e-6)
        expect_true("a run without vss is refused", False)
    except KeyError:
        expect_true("a run without vss is refused", True)

    # Clamp current, each shunt largest in turn, and both at once
    p_shunt, n_shunt = protect.CLAMP_SHUNTS
    for first, second in ((p_shunt, n_shunt), (n_shunt, p_shunt)):
        waves = board(time, [400e-9] * 10, -0.035, 0.5, 5.8e-6)
        waves[first] = shunt_pulse(time, 7e-6, 0.12)
        waves[second] = shunt_pulse(time, 9e-6, 0.08)
        figures, checks = protect.measure("link_loss", waves, 4e-6)
        expect("largest clamp current, %s first" % first.split(".")[3], figures["clamp_max_ma"][0], 120.0, 0.01)
        expect("time of the largest clamp current", figures["clamp_max_ma"][1], 7e-6, 1e-9)
    waves = board(time, [400e-9] * 10, -0.035, 0.5, 5.8e-6)
    waves[p_shunt] = shunt_pulse(time, 8e-6, 0.06)
    waves[n_shunt] = shunt_pulse(time, 8e-6, 0.06)
    figures, checks = protect.measure("link_loss", waves, 4e-6)
    expect("both shunts at once add", figures["clamp_max_ma"][0], 120.0, 0.01)
    waves = board(time, [400e-9] * 10, -0.035, 0.5, 5.8e-6)
    del waves[n_shunt]
    try:
        protect.measure("link_loss", waves, 4e-6)
        expect_true("a run without the clamp currents is refused", False)
    except KeyError:
        expect_true("a run without the clamp currents is refused", True)

    # Edges that go on to the end of the run
    waves = board(time, [400e-9] * 10, -0.035, 0.5, 5.8e-6)
    waves["v(ps_p)"] = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * time / 2e-6))
    waves["v(ps_n)"] = 1.8 - waves["v(ps_p)"]
    figures, checks = protect.measure("link_loss", waves, 4e-6)
    expect_true("edges to the end of the run fail", not dict((c[0], c[3]) for c in checks)[
        "synchronizer edges stop before the run ends"])

    # A reset whose V2 grows in the final 10 us
    waves = board(time, [400e-9] * 10, -0.01, 0.5, 0.0)
    growth = 1 + 0.05 * np.clip((time - 2e-6) / 10e-6, 0, 1)
    waves["v(ac_p)"] = waves["v(ac_p)"] * growth
    waves["v(ac_n)"] = waves["v(ac_n)"] * growth
    figures, checks = protect.measure("reset_d40", waves, 2e-6)
    expect_true("a growing V2 fails", not dict((c[0], c[3]) for c in checks)[
        "V2 envelope in the last 5 us against the 5 us before"])
    waves = board(time, [400e-9] * 10, -0.01, 0.5, 0.0)
    figures, checks = protect.measure("reset_d40", waves, 2e-6)
    expect_true("a steady V2 passes", dict((c[0], c[3]) for c in checks)[
        "V2 envelope in the last 5 us against the 5 us before"])

    # Missing and garbled inputs
    waves = board(time, [400e-9] * 10, -0.01, 0.5, 0.0)
    del waves[protect.IL.lower()]
    try:
        protect.measure("startup", waves, 0.5e-6)
        expect_true("a run without IL is refused", False)
    except KeyError:
        expect_true("a run without IL is refused", True)
    with tempfile.TemporaryDirectory() as build:
        folder = os.path.join(build, "startup_tt", "spec", "startup", "tt")
        os.makedirs(folder)
        with open(os.path.join(folder, "events.raw"), "w") as stream:
            stream.write("Title: garbled\nNo. Points: 3\n")
        results = protect.analyse(build)
        expect_true("a garbled raw file fails", not protect.passed(results[0]))
        expect_true("a missing run fails", not protect.passed(results[1]))

    print("%d failed" % len(failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
