#!/usr/bin/env python3
"""Waveform plot around a V2 crossing"""
import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_columns(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: no data, or rows that do not match the header")
    data = np.array(rows, dtype=float)
    return {name: data[:, index] for index, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data")
    parser.add_argument("png")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    # Read the run's last two V2 periods
    print(f"plot_waves: reading {args.data}", flush=True)
    waves = read_columns(args.data)
    time = waves["time"]
    keep = time >= time[-1] - 4e-6
    t_us = (time[keep] - time[keep][0]) * 1e6
    v2 = waves["v(v2)"][keep]

    # Centre the window on a rising V2 crossing
    rising = np.where((v2[:-1] < 0) & (v2[1:] >= 0))[0]
    if len(rising) == 0:
        sys.exit("plot_waves: no rising V2 crossing in the window")
    centre = t_us[rising[0]]
    t_rel = t_us - centre

    # Draw V2 with the link current, IL with lx, and the logic
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    axes[0].plot(t_rel, v2, label="V2 (V)")
    axes[0].plot(t_rel, waves["i(vsense_i2)"][keep] * 10, label="i2 x 10 (A)")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].plot(t_rel, waves["il"][keep] * 1e3, label="IL (mA)", color="tab:red")
    axes[1].set_ylabel("IL (mA)")
    lx_axis = axes[1].twinx()
    lx_axis.plot(t_rel, waves["v(lx)"][keep], color="tab:gray", linewidth=0.6)
    lx_axis.set_ylabel("lx (V)")
    axes[2].plot(t_rel, waves["v(ps_p)"][keep], label="ps_p")
    axes[2].plot(t_rel, waves["v(ps_n)"][keep] + 2.2, label="ps_n + 2.2 V")
    axes[2].plot(t_rel, waves["v(xdut.gn)"][keep] + 4.4, label="MN gate + 4.4 V")
    axes[2].legend(loc="upper right", fontsize=8)
    axes[2].set_xlabel("time from the rising V2 crossing (us)")
    axes[0].set_title(args.title, fontsize=9)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"plot_waves: wrote {args.png}", flush=True)


if __name__ == "__main__":
    main()
