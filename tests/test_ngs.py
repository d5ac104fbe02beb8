"""Tests of the benches' ngspice measurement scripts (benches/lib/at.ngs, cross.ngs, mean.ngs,
window.ngs, guard.ngs, settle.ngs and tile_qqb.ngs): a known-answer signal on an uneven time
step, both edge directions, and garbled inputs that must end the run with an error."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ngs"


def run_deck(name, tmp_path):
    return run_text((CASES / name).read_text(), tmp_path, name)


def run_text(text, tmp_path, name="deck.sp"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    # the scripts are sourced by paths relative to the project's root, as signoff's sourcepath holds
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\nsetcs sourcepath = ( $sourcepath '%s' )\n" % ROOT)
    deck = tmp_path / name
    deck.write_text(text)
    env = dict(os.environ, HOME=str(tmp_path))
    p = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, env=env,
                       capture_output=True, text=True, timeout=60)
    figures = {}
    for line in (p.stdout + p.stderr).splitlines():
        m = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    return p.returncode, figures, p.stdout + p.stderr


def test_known_answers(tmp_path):
    rc, f, log = run_deck("known.sp", tmp_path)
    assert rc == 0, log
    assert f["at_0p4"] == pytest.approx(0.4, abs=1e-3)
    assert f["at_3p2"] == pytest.approx(0.6, abs=1e-3)
    # rising 0.55 V at 0.55 ns; falling 0.25 V at 3.375 ns: a swapped edge gives the other
    assert f["rise_0p55"] == pytest.approx(0.55e-9, abs=1e-12)
    assert f["fall_0p25"] == pytest.approx(3.375e-9, abs=1e-12)
    # no rising crossing of 0.25 V after 1.5 ns
    assert f["rise_after"] == -1
    # mean over 0-4 ns: (0.5 + 2 + 0.25) / 4
    assert f["mean"] == pytest.approx(0.6875, abs=1e-3)
    assert f["peak"] == pytest.approx(1.0, abs=1e-6)
    # a window that starts inside the run: (0.375 + 2 + 0.1875) / 2.75
    assert f["mean_inner"] == pytest.approx(0.93182, abs=1e-3)
    assert f["points_inner"] > 10
    # a script line that ngspice could not evaluate prints an error and goes on: none may appear
    assert "Error" not in log, log


# decks that must end the run with an error, and the figure that must then be missing: a time
# after the run (at.ngs), a vector of the wrong length (cross.ngs), a transient that ends inside
# a read's window and a plot without SAE (window.ngs), a schedule with nothing to guard
# (guard.ngs), a window past the vector and a vector of the wrong length (settle.ngs)
@pytest.mark.parametrize("deck, figure", [
    ("outside.sp", "at_2n"),
    ("short.sp", "tx"),
    ("window_short.sp", "points_short"),
    ("window_nosae.sp", "points_ab"),
    ("guard_none.sp", "pairs"),
    ("settle_outside.sp", "ilast"),
    ("settle_short.sp", "ilast"),
])
def test_garbled_deck_fails(tmp_path, deck, figure):
    rc, f, log = run_deck(deck, tmp_path)
    assert rc != 0
    assert figure not in f


def test_window_fewest_points_and_longest_step(tmp_path):
    rc, f, log = run_deck("window.sp", tmp_path)
    assert rc == 0, log
    # read A: 6 points; read B: its window runs to Q's crossing at 42.3 ns, 4 points (3 if Q were
    # ignored), longest step 400 ps; read C: a 600 ps step through SAE's crossing counts 300 ps
    # (clipped to the window); the cycle that is no read (1 point in its SAE window) must not
    # count; in both orders of A and B
    for order in ("ab", "ba"):
        assert f[f"points_{order}"] == 4
        assert f[f"step_{order}"] == pytest.approx(0.4e-9, rel=1e-6)
        assert f[f"reads_{order}"] == 3
        assert f[f"nosae_{order}"] == 0
    # a read whose SAE never rises has no window: 0 points, counted apart; C's clipped step is
    # then the longest
    assert f["points_nosae"] == 0
    assert f["step_nosae"] == pytest.approx(0.3e-9, rel=1e-6)
    assert f["reads_nosae"] == 3
    assert f["nosae_nosae"] == 1
    assert "Error" not in log, log


def test_guard_corners(tmp_path):
    rc, f, log = run_deck("guard.sp", tmp_path)
    assert rc == 0, log
    # seven cycles guarded (accesses 1 and 3; SLEEP's change in 6 and the four after it) of ten
    # corners, a time and a value each, and the pair at 0
    assert f["pairs"] == 2 * 7 * 10 + 2
    assert f["t_first"] == pytest.approx(40.8e-9, abs=1e-15)
    assert f["t_second"] == pytest.approx(41.05e-9, abs=1e-15)
    assert f["t_last"] == pytest.approx(223.05e-9, abs=1e-15)
    # none in the slots of cycles 2, 4, 5 (asleep, no access) and 11 (five after the change)
    assert f["stray"] == 0
    # each corner is a breakpoint: with a 5 ns step cap the resistive circuit takes 53 points
    # without them
    assert f["points"] > 200
    assert "Error" not in log, log


def tile_deck(pairs):
    """A stand-in for the hold tile: cell r's Q and QB as fixed sources inside subcircuit xt
    (pairs[r] = (Q, QB), or None for a cell whose QB is missing), a 20 ps transient, then
    benches/lib/tile_qqb.ngs."""
    lines = ["* stand-in tile for benches/lib/tile_qqb.ngs (tests/test_ngs.py)", ".subckt tile"]
    for r, pair in enumerate(pairs):
        q, qb = pair if pair else (1.2, None)
        lines.append(f"vq{r} xc[{r}]_q 0 {q}")
        if qb is not None:
            lines.append(f"vqb{r} xc[{r}]_qb 0 {qb}")
    lines += [".ends", "xt tile", ".control", "tran 10p 20p",
              "source benches/lib/tile_qqb.ngs", 'echo "qqb = $&qqb"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("least, other", [(0, 15), (15, 0)])
def test_tile_qqb_least_pair_both_orders(tmp_path, least, other):
    # every cell 1.2 V apart, odd rows holding the other state (QB high), except the least
    # (0.3 V) and the next (0.5 V), in both orders
    pairs = [(1.2, 0.0) if r % 2 == 0 else (0.0, 1.2) for r in range(16)]
    pairs[least] = (0.4, 0.7)
    pairs[other] = (0.9, 0.4)
    rc, f, log = run_text(tile_deck(pairs), tmp_path)
    assert rc == 0, log
    assert f["qqb"] == pytest.approx(0.3, abs=1e-9)
    assert "Error" not in log, log


def test_tile_qqb_missing_pair_fails(tmp_path):
    # cell 9's QB missing: its `let` fails, and the least of the rest (1.2 V) must not stand
    pairs = [(1.2, 0.0)] * 16
    pairs[9] = None
    rc, f, log = run_text(tile_deck(pairs), tmp_path)
    assert rc != 0
    assert "qqb" not in f


def test_settle_known_answers(tmp_path):
    rc, f, log = run_deck("settle.sp", tmp_path)
    assert rc == 0, log
    # 4 ns on a 50 ps grid: 81 points, the last (4 ns) above the limit
    assert f["last_all"] == 80
    # within 0 to 3.2 ns the later excursion ends at 2.85 ns (index 57); the first one, which a
    # forward search that stopped early would give, ends before 1.5 ns
    assert f["last_to_3p2"] == 57
    assert f["last_quiet"] == -1
    assert f["last_one"] == 10
    assert "Error" not in log, log


