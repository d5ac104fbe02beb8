#!/usr/bin/env python3
"""Aging plot: docs/img/aging_rsnm.png from the plot data of `make aging`.

Not part of CI. Reads the plot.json that suksleep/aging_table.py's report writes beside the
tables: the model's read SNM mean - 5 sigma against years, static and toggled data, at the
corner where it ends lowest. Needs matplotlib (not needed by the benches or the tests).

    python3 scripts/plot_aging.py PLOT_JSON OUT_PNG
"""
import json
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print("usage: plot_aging.py PLOT_JSON OUT_PNG", file=sys.stderr)
        return 2
    with open(argv[0]) as f:
        s = json.load(f)
    for key in ("where", "years", "static", "toggled"):
        if key not in s:
            print(f"plot_aging: {argv[0]} has no {key}", file=sys.stderr)
            return 1
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=110)
    ax.plot(s["years"], s["static"], "o-", label="static data (calibration words)")
    ax.plot(s["years"], s["toggled"], "s--", label="toggled data")
    ax.axhline(50, color="k", lw=0.8, ls=":", label="specification, 50 mV")
    ax.set_xlabel("years of the mission profile")
    ax.set_ylabel("read SNM, mean - 5 sigma (mV)")
    ax.set_ylim(0, None)
    ax.set_title(f"Read margin through life, {s['where']} (model)", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(argv[1])
    print(f"plot_aging: {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
