#!/usr/bin/env python3
"""Write the cell bench's datasheet plots: docs/img/read_butterfly_tt.png,
docs/img/write_margin_tt.png and docs/img/rsnm_mc_tt.png.

Not part of CI: plots are made by hand (`make datasheet-plots`) after `make datasheet-mc`,
which leaves in DS_OUT two runs of the cell bench at tt (schematic bit cell, 1.8 V, 27 C):

    run.cell.tt.mc0    signoff sim signoff/suksleep.toml cell --corner tt --samples 0
                       (the nominal cell: rsnm_q.dat, rsnm_qb.dat, wm_l.dat, wm_r.dat)
    run.cell.tt.mc200  signoff sim signoff/suksleep.toml cell --corner tt --samples 200
                       (one folder a mismatch sample, each with its post.log: rsnm_mv)

The files are read with suksleep.measure's own readers, so the plotted read SNM is the bench's.
The histogram takes an optional normal curve, whose mean and sigma (mV) are given on the
command line (the margin-and-yield model's figures at tt); without them none is drawn, and the
title says so. Needs matplotlib (not needed by the benches or the tests).

    python3 scripts/plot_cell.py DS_OUT OUT_DIR [--normal MEAN_MV SIGMA_MV]
"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from suksleep.measure import read_curve, read_wrdata, snm  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RSNM = re.compile(r"^rsnm_mv = ([-+0-9.eE]+)$", re.M)


class PlotError(Exception):
    """A run folder that does not hold what the plot needs."""


def one_run_dir(run: Path) -> Path:
    """The folder of a single run of the cell bench under a `signoff sim --out` folder."""
    dirs = sorted({p.parent for p in run.glob("spec/cell/*/rsnm_q.dat")})
    if len(dirs) != 1:
        raise PlotError(f"{run}: {len(dirs)} runs of the cell bench, needs exactly 1")
    return dirs[0]


def mc_samples(run: Path) -> np.ndarray:
    """rsnm_mv of every sample's post.log under a Monte Carlo run's folder (one folder a sample,
    CORNER_sample_N; the run's nominal folder beside them, for the rows without samples, is left
    out)."""
    vals = []
    for post in sorted(run.glob("spec/cell/*_sample_*/post.log")):
        m = RSNM.findall(post.read_text(errors="replace"))
        if len(m) != 1:
            raise PlotError(f"{post}: {len(m)} rsnm_mv lines, needs 1")
        vals.append(float(m[0]))
    if not vals:
        raise PlotError(f"{run}: no sample's post.log")
    return np.array(vals)


def butterfly(d: Path, out: Path) -> float:
    qa, qba = read_curve(str(d / "rsnm_q.dat"))    # Q forced, QB read
    qbb, qb_ = read_curve(str(d / "rsnm_qb.dat"))  # QB forced, Q read
    s = snm(qa, qba, qbb, qb_)
    fig, ax = plt.subplots(figsize=(4, 4), dpi=100)
    ax.plot(qa, qba, lw=1, label="QB against Q forced")
    ax.plot(qb_, qbb, lw=1, label="Q against QB forced")
    ax.set_xlabel("Q (V)")
    ax.set_ylabel("QB (V)")
    ax.set_title(f"Read butterfly, tt, 1.8 V, 27 C, word line on\n"
                 f"(schematic, nominal cell; SNM {s * 1e3:.1f} mV)", fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_aspect("equal")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "read_butterfly_tt.png")
    return s


def write_margin(d: Path, out: Path) -> None:
    fig, axs = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharey=True)
    for ax, name, side in ((axs[0], "wm_l.dat", "BL swept, BLB at VDD"),
                           (axs[1], "wm_r.dat", "BLB swept, BL at VDD")):
        _, data = read_wrdata(str(d / name))
        ax.plot(data[:, 1], data[:, 2], lw=1, label="node that starts high")
        ax.plot(data[:, 1], data[:, 3], lw=1, label="node that starts low")
        ax.set_xlabel("swept bit line (V)")
        ax.set_title(side, fontsize=9)
        ax.invert_xaxis()
        ax.grid(alpha=0.3)
    axs[0].set_ylabel("storage node (V)")
    axs[0].legend(fontsize=7)
    fig.suptitle("Write margin sweep, tt, 1.8 V, 27 C (schematic, nominal cell)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "write_margin_tt.png")


def histogram(vals: np.ndarray, out: Path, normal: tuple[float, float] | None) -> None:
    mean, sigma = vals.mean(), vals.std(ddof=1)
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    ax.hist(vals, bins=20, color="C0", alpha=0.7,
            label=f"{vals.size} samples: mean {mean:.1f}, sigma {sigma:.2f} mV")
    note = "no model curve drawn (none given)"
    if normal is not None:
        mu, sd = normal
        x = np.linspace(vals.min() - 3 * sd, vals.max() + 3 * sd, 300)
        width = (vals.max() - vals.min()) / 20
        ax.plot(x, vals.size * width * np.exp(-0.5 * ((x - mu) / sd) ** 2) / (sd * np.sqrt(2 * np.pi)),
                "C3", lw=1.2, label=f"model: mean {mu:.1f}, sigma {sd:.2f} mV")
        note = "curve: the margin-and-yield model's normal"
    ax.set_xlabel("read SNM (mV)")
    ax.set_ylabel("samples")
    ax.set_title(f"Read SNM, 200 mismatch samples, tt, 1.8 V, 27 C\n(schematic; {note})", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "rsnm_mc_tt.png")


def main(argv: list[str]) -> int:
    normal = None
    if "--normal" in argv:
        i = argv.index("--normal")
        try:
            normal = (float(argv[i + 1]), float(argv[i + 2]))
        except (IndexError, ValueError):
            print(__doc__, file=sys.stderr)
            return 2
        if normal[1] <= 0:
            print("plot_cell: sigma must be positive", file=sys.stderr)
            return 2
        argv = argv[:i] + argv[i + 3:]
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    ds, out = Path(argv[0]), Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    try:
        d = one_run_dir(ds / "run.cell.tt.mc0")
        s = butterfly(d, out)
        write_margin(d, out)
        vals = mc_samples(ds / "run.cell.tt.mc200")
        histogram(vals, out, normal)
    except PlotError as e:
        print(f"plot_cell: {e}", file=sys.stderr)
        return 1
    print(f"nominal read SNM {s * 1e3:.2f} mV; {vals.size} samples, mean {vals.mean():.2f} mV, "
          f"sigma {vals.std(ddof=1):.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
