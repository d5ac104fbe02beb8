#!/usr/bin/env python3
"""Write docs/img/standby_temp.png and docs/img/active_temp.png from the datasheet's runs.

Not part of CI: plots are made by hand (`make datasheet-plots`) after `make datasheet-runs`,
which leaves one log a run in DS_OUT (scripts/ds_runs.sh): power at tt and standby at tt and
ff, each at -40, 27, 85 and 125 C, on the extracted column tiles. The figures are read from
those logs by scripts/ds_report.py's reader; a run that failed is left out of the plot and
named in its title. Needs matplotlib (not needed by the benches or the tests).

    python3 scripts/plot_currents.py DS_OUT OUT_DIR
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ds_report import read_dir  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TEMPS = (-40, 27, 85, 125)


def series(recs, bench, corner, figure):
    """(temperatures, values, missing temperatures) of one figure over temperature."""
    ts, vs, miss = [], [], []
    for t in TEMPS:
        r = recs.get(f"{bench}.{corner}.{t}")
        if r is None or not r["ok"] or figure not in r["figures"]:
            miss.append(t)
            continue
        ts.append(t)
        vs.append(r["figures"][figure])
    return ts, vs, miss


def standby(recs, out: Path) -> None:
    """Linear in nA: below about 5 nA the bench's mean (20 to 60 ns of a transient) is within
    its numerical error, and some of those means are negative; they are drawn as printed."""
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    notes = []
    for corner, label in (("tt", "tt, 1.8 V"), ("ff", "ff, 1.98 V")):
        ts, vs, miss = series(recs, "standby", corner, "i_standby_ua")
        ax.plot(ts, [v * 1e3 for v in vs], "o-", label=label)
        if miss:
            notes.append(f"{corner} failed or not run at {', '.join(str(t) for t in miss)} C")
    ax.axhspan(-5, 5, color="0.85", zorder=0, label="within about 5 nA of 0: numerical")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("standby current (nA)")
    ax.set_title("Standby current, headers open, clock stopped (extracted tiles)\n"
                 "limit 2000 nA at ff, 1.98 V, 125 C" + ("; " + "; ".join(notes) if notes else ""),
                 fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(out / "standby_temp.png")


def active(recs, out: Path) -> None:
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    ts, vs, miss = series(recs, "power", "tt", "i_supply_ua")
    ax.plot(ts, vs, "o-", label="tt, 1.8 V")
    ax.axhline(150, color="k", ls="--", lw=0.8)
    ax.text(-40, 146, "limit 150 uA (tt, 1.8 V, 27 C)", fontsize=7, va="top")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("supply current (uA)")
    ax.set_ylim(0, 170)
    ax.set_title("Active current, reads and writes alternating at 50 MHz\n(extracted tiles)" +
                 (f"; not run at {miss} C" if miss else ""), fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "active_temp.png")


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    recs = read_dir(Path(argv[0]))
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    standby(recs, out)
    active(recs, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
