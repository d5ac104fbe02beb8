"""Measurements on the cell and hold benches' DC sweeps.

The decks write their sweeps with ngspice's wrdata (`set wr_singlescale`, `set wr_vecnames`):
a header line of names, then one row per sweep point, the sweep variable first. This module
reads them and prints figures as `name = value` lines for signoff.

Static noise margin (Seevinck, List and Lohstroh, 1987): plot the two transfer curves of the
cell in one plane, x = v(Q) and y = v(QB),

    curve A: y = fa(x)   (Q forced, QB read)
    curve B: x = fb(y)   (QB forced, Q read)

Both fall monotonically. On a line of slope +1, y = x + c, curve A sits at x = xa(c), the root of
fa(x) - x = c, and curve B at x = xb(c), the root of y - fb(y) = c. A square whose diagonal lies
on that line with one corner on each curve has side xa(c) - xb(c), and it lies inside the lobe
because both curves fall. Hence the largest square of one lobe is max over c of (xa - xb), that
of the other max over c of (xb - xa), each taken on its side of the metastable crossing, and
the SNM is the smaller of the two. A lobe that has closed gives a negative side: the cell is
then not bistable, and the figure says by how much.

Write margin: the bit-line voltage at which the cell flips while one bit line is swept down
from the precharged level and the other is held there; the smaller of the two sides.
"""
from __future__ import annotations

import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    """An input that cannot give a figure: missing, garbled or without the expected shape."""


# ---- reading ---------------------------------------------------------------------------------

def read_wrdata(path: str, min_rows: int = 10) -> tuple[list[str], np.ndarray]:
    """Read one wrdata file (single scale, vector names). Returns (names, rows x columns)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0]
    try:
        [float(n) for n in names]
        raise MeasureError(f"{path}: no header line of vector names")
    except ValueError:
        pass
    rows = lines[1:]
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, fewer than {min_rows}")
    if any(len(r) != len(names) for r in rows):
        raise MeasureError(f"{path}: rows of unequal length")
    try:
        data = np.array([[float(v) for v in r] for r in rows])
    except ValueError as e:
        raise MeasureError(f"{path}: not a number ({e})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return names, data


def read_curve(path: str, forced: int = 1, read: int = 2) -> tuple[np.ndarray, np.ndarray]:
    """One transfer curve from a wrdata file: (forced node, read node) as columns."""
    names, data = read_wrdata(path)
    if data.shape[1] <= max(forced, read):
        raise MeasureError(f"{path}: {data.shape[1]} columns, needs {max(forced, read) + 1}")
    return data[:, forced], data[:, read]


# ---- static noise margin -----------------------------------------------------------------

def _rooted(u: np.ndarray, v: np.ndarray, what: str) -> tuple[np.ndarray, np.ndarray]:
    """Sort (u, v) by u and check that u rises strictly, so that v(u) can be interpolated."""
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        raise MeasureError(f"{what}: not a monotonic transfer curve")
    return u, v


def _crossings(c: np.ndarray, side: np.ndarray, tiny: float) -> np.ndarray:
    """Where side(c) changes sign. |side| <= tiny counts as zero: a run of such points between
    opposite signs is one crossing (at its middle), and a run at either end of c is one too, as
    where curves meet at a rail corner (ideal ones, or a hold butterfly)."""
    s = np.where(np.abs(side) <= tiny, 0, np.sign(side))
    nz = np.nonzero(s)[0]
    out = []
    if nz.size == 0:
        return np.array([float(np.mean(c))])
    if nz[0] > 0:
        out.append(c[0])
    for i, j in zip(nz[:-1], nz[1:]):
        if s[i] != s[j]:
            if j == i + 1:
                out.append(c[i] - side[i] * (c[j] - c[i]) / (side[j] - side[i]))
            else:
                out.append(0.5 * (c[i + 1] + c[j - 1]))
    if nz[-1] < s.size - 1:
        out.append(c[-1])
    return np.array(out)


def snm_lobes(xa: np.ndarray, ya: np.ndarray, yb: np.ndarray, xb: np.ndarray) -> tuple[float, float]:
    """Largest embedded square of each butterfly lobe.

    Curve A: points (xa, ya) with ya = fa(xa), Q forced and QB read.
    Curve B: points (xb, yb) with xb = fb(yb), QB forced and Q read.
    Returns (lobe where curve A lies right of curve B on lines of slope +1, the other lobe);
    both are square sides in the inputs' unit, negative when that lobe has closed.
    """
    xa, ya, yb, xb = (np.asarray(a, dtype=float) for a in (xa, ya, yb, xb))
    if not (xa.size == ya.size and yb.size == xb.size) or xa.size < 3 or xb.size < 3:
        raise MeasureError("transfer curves of unequal or too few points")
    # Along curve A, c = fa(x) - x falls with x; along curve B, c = y - fb(y) rises with y.
    ca, xa_of_c = _rooted(ya - xa, xa, "curve A")
    cb, yb_of_c = _rooted(yb - xb, yb, "curve B")
    lo, hi = max(ca[0], cb[0]), min(ca[-1], cb[-1])
    if not lo < hi:
        raise MeasureError("transfer curves share no diagonal")
    # Both sides are piecewise linear in c; their extremes lie on the breakpoints.
    c = np.concatenate([ca, cb, np.linspace(lo, hi, 2001)])
    c = np.unique(c[(c >= lo) & (c <= hi)])
    x_on_a = np.interp(c, ca, xa_of_c)
    x_on_b = np.interp(c, cb, yb_of_c) - c
    side = x_on_a - x_on_b
    # The lobes meet at the metastable crossing, the one of three crossings nearest c = 0 (the
    # diagonal x = y). A cell that has lost one state crosses once only: the lobes are then split
    # on the diagonal itself, and the lost lobe's best (least negative) square is its figure.
    zeros = _crossings(c, side, 1e-6 * max(float(np.ptp(xa)), float(np.ptp(xb)), 1e-3))
    c0 = float(zeros[np.argmin(np.abs(zeros))]) if zeros.size >= 3 else 0.0
    up, down = c >= c0, c <= c0
    if not (np.any(up) and np.any(down)):
        raise MeasureError("transfer curves do not reach both lobes")
    return float(np.max(side[up])), float(np.max(-side[down]))


def snm(xa, ya, yb, xb) -> float:
    """Static noise margin: the smaller lobe's largest square (negative if a lobe closed)."""
    return min(snm_lobes(xa, ya, yb, xb))


# ---- write margin ----------------------------------------------------------------------------

def flip_point(sweep: np.ndarray, a: np.ndarray, b: np.ndarray) -> float:
    """Sweep value at which a - b first changes sign from its sign at the sweep's start.

    The cell starts holding a > b (or a < b); the first point where the difference has the other
    sign marks the flip, and the crossing is interpolated linearly between the two points.
    """
    sweep, a, b = (np.asarray(v, dtype=float) for v in (sweep, a, b))
    d = a - b
    if d.size < 3 or d[0] == 0:
        raise MeasureError("write sweep: too few points, or no state at its start")
    s0 = np.sign(d[0])
    after = np.nonzero(np.sign(d) != s0)[0]
    if after.size == 0:
        raise MeasureError("write sweep: the cell never flipped")
    i = int(after[0])
    d0, d1 = d[i - 1], d[i]
    return float(sweep[i - 1] + (sweep[i] - sweep[i - 1]) * d0 / (d0 - d1))


# ---- the benches ----------------------------------------------------------------------------

def _dir() -> str:
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("SIGNOFF_DIR is not set")
    return d


TRANSIENT_OP = re.compile(r"transient op\b", re.IGNORECASE)

# What ngspice prints when a measurement did not measure (DR-21): a `meas` that found no
# crossing or whose time lies outside the run ("meas tran t1 when ... failed!", "Error: measure
# t2 find(AT) : out of interval"), a `linearize` that made nothing ("Can't get transient
# parameters from circuit"), and a figure echoed from a variable that was never set ("Error:
# &t1: no such variable"). ngspice goes on after each of them, printing an old or empty value.
FAILED_MEASURE = [
    (re.compile(r"^\s*meas(ure)?\b.*\bfailed!?\s*$", re.IGNORECASE), "a meas failed"),
    (re.compile(r"^\s*Error: measure\b", re.IGNORECASE), "a meas failed"),
    (re.compile(r"can't get transient parameters", re.IGNORECASE), "linearize made nothing"),
    (re.compile(r"\blinearize\b.*\b(error|warning|can't|cannot)\b", re.IGNORECASE),
     "linearize warned"),
    (re.compile(r"^\s*Error: &?\S+: no such variable", re.IGNORECASE),
     "a figure's variable was never set"),
]


def check_log(path: str) -> int:
    """Fail if the simulator's log is missing or empty, shows that an operating point fell back
    to a transient one (ngspice then reports success, but bistable nodes may have settled
    anywhere), or shows a measurement that did not measure (FAILED_MEASURE). Returns the count of
    lines read."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    n = 0
    with open(path, errors="replace") as f:
        for n, line in enumerate(f, 1):
            if TRANSIENT_OP.search(line):
                raise MeasureError(f"{path}:{n}: the operating point fell back to a transient one")
            for pattern, what in FAILED_MEASURE:
                if pattern.search(line):
                    raise MeasureError(f"{path}:{n}: {what}: {line.strip()}")
    if n == 0:
        raise MeasureError(f"{path}: empty")
    return n


def butterfly_files(path_a: str, path_b: str) -> tuple[float, int]:
    """SNM (V) and the count of points compared, from the two sweeps of one cell.

    path_a: Q forced (scale, v(q), v(qb)); path_b: QB forced (scale, v(qb), v(q)).
    """
    qa, qba = read_curve(path_a)          # x = Q forced, y = QB read
    qbb, qb_ = read_curve(path_b)         # y = QB forced, x = Q read
    return snm(qa, qba, qbb, qb_), qa.size + qbb.size


def write_margin_files(path_l: str, path_r: str) -> tuple[float, int]:
    """Write margin (V), the smaller of both sides, and the count of points compared.

    Each file: scale (the swept bit line), v(swept BL), v(node that starts high), v(other node).
    """
    bl, blb, points = write_margin_sides(path_l, path_r)
    return min(bl, blb), points


def write_margin_sides(path_l: str, path_r: str) -> tuple[float, float, int]:
    """Write margin of each side (V): BL swept (path_l), BLB swept (path_r); and the points.

    Each file: scale, v(swept BL), v(node that starts high), v(other node). The cell must start
    in the state that the sweep writes over (the node on the swept side high).
    """
    margins, points = [], 0
    for p in (path_l, path_r):
        names, data = read_wrdata(p)
        if data.shape[1] != 4:
            raise MeasureError(f"{p}: {data.shape[1]} columns, needs 4")
        if not data[0, 2] > data[0, 3]:
            raise MeasureError(f"{p}: the cell does not start with the swept side's node high")
        margins.append(flip_point(data[:, 1], data[:, 2], data[:, 3]))
        points += data.shape[0]
    return margins[0], margins[1], points


def main(argv: list[str]) -> int:
    if len(argv) != 1 or argv[0] not in ("cell", "hold", "log"):
        print("usage: python3 -m suksleep.measure cell|hold|log", file=sys.stderr)
        return 2
    try:
        d = _dir()
        lines = check_log(os.path.join(d, "run.log"))
        if argv[0] == "log":
            # the benches whose figures ngspice prints itself: only their log is judged here
            print(f"log_lines_checked = {lines}")
        elif argv[0] == "cell":
            rsnm, n_r = butterfly_files(os.path.join(d, "rsnm_q.dat"), os.path.join(d, "rsnm_qb.dat"))
            wm_bl, wm_blb, n_w = write_margin_sides(os.path.join(d, "wm_l.dat"),
                                                    os.path.join(d, "wm_r.dat"))
            print(f"rsnm_mv = {rsnm * 1e3:.2f}")
            print(f"rsnm_points = {n_r}")
            print(f"wm_bl_mv = {wm_bl * 1e3:.2f}")
            print(f"wm_blb_mv = {wm_blb * 1e3:.2f}")
            print(f"wm_mv = {min(wm_bl, wm_blb) * 1e3:.2f}")
            print(f"wm_points = {n_w}")
        else:
            hsnm, n_h = butterfly_files(os.path.join(d, "hsnm_q.dat"), os.path.join(d, "hsnm_qb.dat"))
            print(f"hsnm_mv = {hsnm * 1e3:.2f}")
            print(f"hsnm_points = {n_h}")
    except MeasureError as e:
        print(f"suksleep.measure: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
