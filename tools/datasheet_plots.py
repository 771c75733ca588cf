#!/usr/bin/env python3
"""Datasheet curves: start-up of RES, trip against code, phase margin against load.

Reads the last sign-off run (SIGNOFF/mitre_strap/spec: the startup runs' startup_res.txt,
values.csv) and the locked limits (trip bounds); writes three small PNGs into OUT.
Fails with a message when a run, a row or a bound is missing.
"""

import argparse
import os
import sys

from datasheet import (DatasheetError, CORNERS, STRAP_OHMS, parse_values, pm_points, read,
                       startup_wave, trip_bounds, trip_values)

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def plot_startup(spec, out):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, strap in zip(axes, [30100, 1210000]):
        for corner in CORNERS:
            folder = os.path.join(spec, "startup", f"{corner}_cload_100p_rstrap_{strap}")
            t, res, _ = startup_wave(os.path.join(folder, "startup_res.txt"))
            axis.plot(t, res, color=COLOURS[corner], lw=1, label=corner)
        axis.axvline(2.0, color="grey", lw=0.6, ls=":")
        axis.axvline(102.0, color="grey", lw=0.6, ls=":")
        axis.set_title(f"{strap / 1000:g} kOhm, 100 pF", fontsize=9)
        axis.set_xlabel("time (us); ENA rises at 2 us, falls at 102 us", fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V(RES) (V)")
    axes[0].legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "datasheet_startup.png"), dpi=90)
    plt.close(fig)


def plot_trips(values, limits, out):
    bounds = trip_bounds(limits)
    trips, sigma = trip_values(values)

    fig, axis = plt.subplots(figsize=(6, 3.6))
    index = list(range(1, 8))
    for i in index:
        low, high = bounds[i]
        axis.plot([i, i], [low, high], color="black", lw=6, alpha=0.15)
        centre = trips["tt"][i]
        axis.plot([i - 0.18, i + 0.18], [centre - 5 * sigma[i]] * 2, color="tab:purple", lw=1)
        axis.plot([i - 0.18, i + 0.18], [centre + 5 * sigma[i]] * 2, color="tab:purple", lw=1)
    for corner, shift in zip(CORNERS, [-0.08, 0, 0.08]):
        axis.plot([i + shift for i in index], [trips[corner][i] for i in index], "o",
                  ms=3.5, color=COLOURS[corner], label=corner)
    axis.plot([], [], color="black", lw=6, alpha=0.15, label="strap bounds")
    axis.plot([], [], color="tab:purple", lw=1, label="tt +- 5 sigma")
    axis.set_yscale("log")
    axis.set_xticks(index)
    axis.set_xlabel("threshold (between codes i - 1 and i)")
    axis.set_ylabel("pin-referred trip (uA)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "datasheet_trips.png"), dpi=90)
    plt.close(fig)


def plot_pm(values, out):
    points = pm_points(values)

    fig, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        for number, strap in enumerate(STRAP_OHMS):
            pairs = sorted(points[corner][strap])
            axis.plot([p[0] for p in pairs], [p[1] for p in pairs], color=COLOURS[corner],
                      lw=0.8, alpha=0.7, marker=".", ms=3, label=corner if number == 0 else None)
    axis.axhline(40, color="black", lw=0.8, ls="--", label="specification: 40 deg")
    axis.set_xscale("log")
    axis.set_xlabel("RES load (pF), each line one nominal strap")
    axis.set_ylabel("phase margin (deg)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "datasheet_pm.png"), dpi=90)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--signoff", default="build/signoff")
    parser.add_argument("--limits", default="signoff/mitre_strap.limits.toml")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    spec = os.path.join(args.signoff, "mitre_strap", "spec")
    try:
        limits = read(args.limits)
        path = os.path.join(spec, "values.csv")
        rows = parse_values(read(path), path)
        plot_startup(spec, args.out)
        plot_trips(rows, limits, args.out)
        plot_pm(rows, args.out)
    except DatasheetError as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1
    print(f"datasheet plots: wrote three curves into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
