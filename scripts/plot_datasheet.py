#!/usr/bin/env python3
"""Write the datasheet's wake and hold plots (docs/img/wake_tt.png, hold_butterfly_tt_cold.png).

Not part of CI: run by hand after the runs named in docs/datasheet.md, which says where each
plot's data came from.

    python3 scripts/plot_datasheet.py WAKE_DIR [HOLD_DIR]

WAKE_DIR holds wake_fast.txt and wake_soft.txt, ngspice wrdata files (time, i(lpkg)) written by
scripts/wake_wave.sh (`make datasheet-wake`): the wake bench's own run.sp at tt, on the extracted
tiles, rerun with a `wrdata` line before each of its two `linearize` lines. HOLD_DIR, if given,
holds hsnm_q.dat and hsnm_qb.dat, the hold bench's own butterfly files (the committed hold plot
came from `make datasheet-hold-mc`, i.e. `signoff sim signoff/suksleep.toml hold --corner tt
--samples 200 -j 1`: its folder spec/hold/tt_temp_-40_vdd_1.62_sample_1).
Needs matplotlib (not needed by the benches or the tests).
"""
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "docs" / "img"


def wrdata_pairs(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """First (scale, value) pair of a wrdata file, with or without a header line."""
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        try:
            rows.append([float(p) for p in parts[:2]])
        except ValueError:
            continue                      # the header of vector names
    if len(rows) < 10:
        sys.exit(f"{path}: {len(rows)} rows, too few")
    a = np.array(rows)
    return a[:, 0], a[:, 1]


def wake(wdir: Path) -> None:
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, label in (("wake_fast.txt", "fast wake"), ("wake_soft.txt", "soft wake")):
        t, i = wrdata_pairs(wdir / name)
        ax.plot(t * 1e9, np.abs(i) * 1e3, label=label, lw=1)
    ax.set_xlabel("time (ns); the wake's first rising edge at 20 ns")
    ax.set_ylabel("|I| through the package (mA)")
    ax.set_title("Wake current, tt, 1.8 V, 27 C (extracted tiles)", fontsize=10)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "wake_tt.png")


def butterfly(hdir: Path) -> None:
    qa = np.loadtxt(hdir / "hsnm_q.dat", skiprows=1)     # time, v(q) forced, v(qb)
    qb = np.loadtxt(hdir / "hsnm_qb.dat", skiprows=1)    # time, v(qb) forced, v(q)
    fig, ax = plt.subplots(figsize=(4, 4), dpi=100)
    ax.plot(qa[:, 1], qa[:, 2], lw=1, label="QB against Q forced")
    ax.plot(qb[:, 2], qb[:, 1], lw=1, label="Q against QB forced")
    ax.set_xlabel("Q (V)")
    ax.set_ylabel("QB (V)")
    ax.set_title("Hold butterfly, tt, 1.62 V, -40 C, sample 1: schematic\ncell at the extracted tile's clamped VVDD", fontsize=9)
    ax.legend(fontsize=8)
    ax.set_aspect("equal")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "hold_butterfly_tt_cold.png")


def main(argv: list[str]) -> int:
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    wake(Path(argv[0]))
    if len(argv) == 2:
        butterfly(Path(argv[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
