"""Tests of suksleep.measure: known answers, unequal lobes in both orders, bad inputs."""
import os
import subprocess
import sys

import numpy as np
import pytest

from suksleep import measure as m

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "measure")
V = 1.0


def pwl_inverter(x, gain, vdd=V):
    """Ideal inverter: flat at vdd, then a straight fall of slope -gain centred on vdd/2."""
    return np.clip(vdd / 2 - gain * (x - vdd / 2), 0.0, vdd)


def step_inverter(x, trip, vdd=V):
    return np.where(x < trip, vdd, 0.0)


def curves(fa, fb, n=2001):
    """Curve A: y = fa(x), curve B: x = fb(y), sampled on [0, V]."""
    s = np.linspace(0.0, V, n)
    return s, fa(s), s, fb(s)


def step_curves(t1, t2, eps=1e-9):
    """Step inverters with their vertical edge sampled at t and t + eps."""
    s = np.unique(np.concatenate([np.linspace(0, V, 201), [t1, t1 + eps, t2, t2 + eps]]))
    return s, step_inverter(s, t1 + eps / 2), s, step_inverter(s, t2 + eps / 2)


# ---- known answers ---------------------------------------------------------------------------

@pytest.mark.parametrize("gain", [2.0, 5.0, 20.0])
def test_symmetric_pwl_inverters(gain):
    # Two equal piecewise-linear inverters of gain g: each lobe's square runs from knee to knee,
    # side vdd/2 * (1 - 1/g) (0.25 V at g = 2, 0.4 V at g = 5, 0.475 V at g = 20).
    want = V / 2 * (1 - 1 / gain)
    lobes = m.snm_lobes(*curves(lambda x: pwl_inverter(x, gain), lambda y: pwl_inverter(y, gain)))
    assert lobes[0] == pytest.approx(want, abs=1e-6)
    assert lobes[1] == pytest.approx(want, abs=1e-6)


def test_ideal_steps_give_half_supply():
    assert m.snm(*step_curves(0.5, 0.5)) == pytest.approx(0.5, abs=1e-6)


def tanh_inverter(x, trip, k=8.0, vdd=V):
    return vdd / 2 * (1 - np.tanh(k * (x - trip)))


def test_closing_lobe_goes_negative_smoothly():
    # Curve A's trip point moved down from vdd/2 shrinks the lobe with Q low and QB high (the
    # first). It falls steadily, through zero once the cell has lost that state (near a trip of
    # 0.09 V), with no jump; the other lobe grows.
    trips = np.linspace(0.5, 0.06, 23)
    lobes = np.array([m.snm_lobes(*curves(lambda x: tanh_inverter(x, t),
                                          lambda y: tanh_inverter(y, 0.5))) for t in trips])
    assert lobes[0, 0] == pytest.approx(lobes[0, 1], abs=1e-6)
    assert np.all(np.diff(lobes[:, 0]) < 0) and np.all(np.diff(lobes[:, 1]) > 0)
    assert np.max(np.abs(np.diff(lobes[:, 0]))) < 0.02
    assert lobes[-1, 0] < -0.01 and lobes[-3, 0] > 0
    assert m.snm(*curves(lambda x: tanh_inverter(x, 0.06), lambda y: tanh_inverter(y, 0.5))) < 0


# ---- unequal lobes, both orders ----------------------------------------------------------------

def test_unequal_lobes_in_order():
    # Curve A trips at 0.3, curve B at 0.4: the lobe with Q low and QB high is
    # min(0.3, 1 - 0.4) = 0.3 wide, the other min(1 - 0.3, 0.4) = 0.4.
    a, b = m.snm_lobes(*step_curves(0.3, 0.4))
    assert a == pytest.approx(0.3, abs=1e-6)
    assert b == pytest.approx(0.4, abs=1e-6)
    assert m.snm(*step_curves(0.3, 0.4)) == pytest.approx(0.3, abs=1e-6)


def test_unequal_lobes_other_order():
    # Trip points swapped: now the smaller square is in the other lobe, and is still picked.
    a, b = m.snm_lobes(*step_curves(0.4, 0.3))
    assert a == pytest.approx(0.4, abs=1e-6)
    assert b == pytest.approx(0.3, abs=1e-6)
    assert m.snm(*step_curves(0.4, 0.3)) == pytest.approx(0.3, abs=1e-6)


def test_unequal_finite_gain_lobes_both_orders():
    # Inverter A shifted 0.1 V right of a gain-5 inverter, B the plain one: the lobes differ,
    # and whichever curve is given first the smaller lobe comes out.
    shifted = lambda x: pwl_inverter(x - 0.1, 5.0)
    plain = lambda x: pwl_inverter(x, 5.0)
    one = m.snm_lobes(*curves(shifted, plain))
    two = m.snm_lobes(*curves(plain, shifted))
    assert one[0] > one[1] + 0.05 and two[1] > two[0] + 0.05
    assert m.snm(*curves(shifted, plain)) == pytest.approx(min(one), abs=1e-12)
    assert min(one) == pytest.approx(min(two), abs=1e-6)


def test_reversed_sample_order_same_answer():
    xa, ya, yb, xb = curves(lambda x: pwl_inverter(x, 5.0), lambda y: pwl_inverter(y, 5.0))
    assert m.snm(xa[::-1], ya[::-1], yb[::-1], xb[::-1]) == pytest.approx(0.4, abs=1e-6)


# ---- write margin crossing ---------------------------------------------------------------------

def test_flip_point_known_answer_falling_sweep():
    bl = np.linspace(1.8, 0.0, 181)                  # 10 mV steps, falling
    q = np.where(bl > 0.437, 1.8, 0.0)
    qb = np.where(bl > 0.437, 0.0, 1.8)
    d = bl - 0.437                                    # a continuous difference crossing at 0.437
    assert m.flip_point(bl, d, np.zeros_like(d)) == pytest.approx(0.437, abs=1e-9)
    # a jump between two points lands between them
    assert 0.43 <= m.flip_point(bl, q, qb) <= 0.44


def test_flip_point_starting_low_and_first_crossing_only():
    bl = np.linspace(1.8, 0.0, 181)
    d = -(bl - 0.6)                                   # starts negative, crosses at 0.6
    assert m.flip_point(bl, d, np.zeros_like(d)) == pytest.approx(0.6, abs=1e-9)
    d2 = np.where(bl > 0.2, bl - 0.6, 1.0)            # crosses at 0.6, back above at 0.2
    assert m.flip_point(bl, d2, np.zeros_like(d2)) == pytest.approx(0.6, abs=1e-9)


def test_flip_point_never_flips_fails():
    bl = np.linspace(1.8, 0.0, 181)
    with pytest.raises(m.MeasureError):
        m.flip_point(bl, np.full_like(bl, 1.8), np.zeros_like(bl))


def test_write_margin_takes_smaller_side(tmp_path):
    bl = np.linspace(1.8, 0.0, 181)
    for name, trip in (("l.dat", 0.50), ("r.dat", 0.30)):
        write(tmp_path / name, ["v-sweep", "v(bl)", "v(q)", "v(qb)"],
              np.column_stack([bl, bl, bl - trip + 1.0, np.ones_like(bl)]))
    wm, n = m.write_margin_files(str(tmp_path / "l.dat"), str(tmp_path / "r.dat"))
    assert wm == pytest.approx(0.30, abs=1e-9) and n == 362
    wm2, _ = m.write_margin_files(str(tmp_path / "r.dat"), str(tmp_path / "l.dat"))
    assert wm2 == pytest.approx(0.30, abs=1e-9)


# ---- files, missing and garbled ----------------------------------------------------------------

def write(path, names, data):
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in data:
            f.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def write_cell_case(d, gain=5.0):
    s = np.linspace(0, V, 401)
    write(d / "rsnm_q.dat", ["v-sweep", "v(x1.q)", "v(x1.qb)"], np.column_stack([s, s, pwl_inverter(s, gain)]))
    write(d / "rsnm_qb.dat", ["v-sweep", "v(x1.qb)", "v(x1.q)"], np.column_stack([s, s, pwl_inverter(s, gain)]))
    bl = np.linspace(V, 0, 201)
    for name in ("wm_l.dat", "wm_r.dat"):
        write(d / name, ["v-sweep", "v(bl)", "v(x1.q)", "v(x1.qb)"],
              np.column_stack([bl, bl, np.where(bl > 0.3, V, 0), np.where(bl > 0.3, 0, V)]))
    (d / "run.log").write_text(CLEAN_LOG)


CLEAN_LOG = """Circuit: * run at tt, 1.8 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
Note: Simulation executed from .control section
"""


def write_hold_case(d, gain=5.0, shift=0.0):
    # Hold butterfly: curve A shifted right by `shift`, curve B plain.
    s = np.linspace(0, V, 201)
    write(d / "hsnm_q.dat", ["v-sweep", "v(xh.q)", "v(xh.qb)"],
          np.column_stack([s, s, pwl_inverter(s - shift, gain)]))
    write(d / "hsnm_qb.dat", ["v-sweep", "v(xh.qb)", "v(xh.q)"],
          np.column_stack([s, s, pwl_inverter(s, gain)]))
    (d / "run.log").write_text(CLEAN_LOG)


def run_cli(d, what="cell"):
    env = dict(os.environ, SIGNOFF_DIR=str(d), PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "suksleep.measure", what], env=env,
                          capture_output=True, text=True)


def test_cli_prints_figures(tmp_path):
    write_cell_case(tmp_path)
    r = run_cli(tmp_path)
    assert r.returncode == 0, r.stderr
    got = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(got["rsnm_mv"]) == pytest.approx(400.0, abs=0.01)
    assert 295 <= float(got["wm_mv"]) <= 305
    assert int(got["rsnm_points"]) == 802 and int(got["wm_points"]) == 402


def test_cli_hold_known_answer_and_smaller_lobe(tmp_path):
    # Equal gain-5 inverters on a 1 V supply: 400 mV. Curve A shifted 0.1 V right: the lobes
    # become unequal (gain 5: the knees move by 0.1 V); the CLI reports the smaller, as does
    # snm() on the same curves whichever is given first.
    write_hold_case(tmp_path)
    r = run_cli(tmp_path, "hold")
    assert r.returncode == 0, r.stderr
    got = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(got["hsnm_mv"]) == pytest.approx(400.0, abs=0.01)
    assert int(got["hsnm_points"]) == 402
    write_hold_case(tmp_path, shift=0.1)
    r = run_cli(tmp_path, "hold")
    got = dict(line.split(" = ") for line in r.stdout.splitlines())
    s = np.linspace(0, V, 201)
    lobes = m.snm_lobes(s, pwl_inverter(s - 0.1, 5.0), s, pwl_inverter(s, 5.0))
    assert lobes[0] - lobes[1] > 0.05
    assert float(got["hsnm_mv"]) == pytest.approx(min(lobes) * 1e3, abs=0.01)


@pytest.mark.parametrize("what", ["cell", "hold"])
def test_cli_fails_on_transient_op(tmp_path, what):
    # ngspice's fall-back to a transient operating point voids the run, in either bench.
    write_cell_case(tmp_path)
    write_hold_case(tmp_path)
    (tmp_path / "run.log").write_text(CLEAN_LOG.replace(
        "No. of Data Rows", "Note: Transient op started\nNote: Transient op finished successfully\nNo. of Data Rows"))
    r = run_cli(tmp_path, what)
    assert r.returncode != 0 and "_mv" not in r.stdout
    assert "transient" in r.stderr


@pytest.mark.parametrize("what", ["cell", "hold"])
def test_cli_fails_without_log(tmp_path, what):
    write_cell_case(tmp_path)
    write_hold_case(tmp_path)
    (tmp_path / "run.log").unlink()
    r = run_cli(tmp_path, what)
    assert r.returncode != 0 and "_mv" not in r.stdout


def test_write_sweep_in_wrong_state_fails(tmp_path):
    # A BLB sweep whose cell starts with QB low (the nodeset not turned over) writes nothing:
    # it must fail, not report the BL side alone.
    write_cell_case(tmp_path)
    bl = np.linspace(V, 0, 201)
    write(tmp_path / "wm_r.dat", ["v-sweep", "v(blb)", "v(x1.qb)", "v(x1.q)"],
          np.column_stack([bl, bl, np.zeros_like(bl), np.full_like(bl, V)]))
    r = run_cli(tmp_path)
    assert r.returncode != 0 and "wm_mv" not in r.stdout


def test_cli_write_sides_unequal_both_orders(tmp_path):
    # BL side flips at 0.30 V, BLB side at 0.45 V: wm_mv is the BL side; swapped, the BLB side.
    for first, second in ((0.30, 0.45), (0.45, 0.30)):
        write_cell_case(tmp_path)
        bl = np.linspace(V, 0, 201)
        for name, trip in (("wm_l.dat", first), ("wm_r.dat", second)):
            write(tmp_path / name, ["v-sweep", "v(bl)", "v(x1.q)", "v(x1.qb)"],
                  np.column_stack([bl, bl, np.where(bl > trip, V, 0), np.where(bl > trip, 0, V)]))
        r = run_cli(tmp_path)
        got = dict(line.split(" = ") for line in r.stdout.splitlines())
        assert 295 <= float(got["wm_mv"]) <= 305
        assert 295 <= float(got["wm_bl_mv" if first < second else "wm_blb_mv"]) <= 305
        assert 445 <= float(got["wm_blb_mv" if first < second else "wm_bl_mv"]) <= 455


def test_cli_checked_in_case():
    # tests/cases/measure/ holds a written pair of gain-5 inverters (SNM 400 mV) and write sweeps.
    r = run_cli(CASES)
    assert r.returncode == 0, r.stderr
    assert "rsnm_mv = 400.00" in r.stdout


@pytest.mark.parametrize("spoil", ["missing", "text", "nan", "short", "no_header", "ragged"])
def test_cli_fails_on_bad_input(tmp_path, spoil):
    write_cell_case(tmp_path)
    p = tmp_path / "rsnm_qb.dat"
    if spoil == "missing":
        p.unlink()
    elif spoil == "text":
        p.write_text("v-sweep v(x1.qb) v(x1.q)\n0.0 0.1 abc\n" * 20)
    elif spoil == "nan":
        p.write_text(p.read_text().replace("1.000000000e+00", "nan", 1))
    elif spoil == "short":
        p.write_text("\n".join(p.read_text().splitlines()[:4]) + "\n")
    elif spoil == "no_header":
        p.write_text("\n".join(p.read_text().splitlines()[1:]) + "\n")
    elif spoil == "ragged":
        lines = p.read_text().splitlines()
        lines[5] = lines[5] + " 0.5"
        p.write_text("\n".join(lines) + "\n")
    r = run_cli(tmp_path)
    assert r.returncode != 0
    assert "rsnm_mv" not in r.stdout and "wm_mv" not in r.stdout


def test_cli_fails_without_run_folder(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    env["PYTHONPATH"] = ROOT
    r = subprocess.run([sys.executable, "-m", "suksleep.measure", "hold"], env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "hsnm_mv" not in r.stdout


def test_cli_hold_missing_file_fails(tmp_path):
    r = run_cli(tmp_path, "hold")
    assert r.returncode != 0 and "hsnm_mv" not in r.stdout


# ---- the log check of every bench (DR-21) ----------------------------------------------------
# The lines below are what ngspice 45 printed here for a `meas` with no crossing, a `meas` at a
# time outside the run, and an echo of a variable that the failed `meas` never set; and the
# line quoted in the review for a `linearize` after a second transient.
FAILED_LINES = [
    " meas tran t1 when v(a)=5 rise=1 failed!",
    "Error: measure  t2  find(AT) : out of interval",
    "Error: &t1: no such variable.",
    "linearize: Can't get transient parameters from circuit",
]


def test_cli_log_counts_clean_log(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    r = run_cli(tmp_path, "log")
    assert r.returncode == 0, r.stderr
    got = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert int(got["log_lines_checked"]) == len(CLEAN_LOG.splitlines())


@pytest.mark.parametrize("bad", FAILED_LINES)
@pytest.mark.parametrize("what", ["log", "cell", "hold"])
def test_cli_fails_on_failed_measure(tmp_path, what, bad):
    write_cell_case(tmp_path)
    write_hold_case(tmp_path)
    (tmp_path / "run.log").write_text(CLEAN_LOG + bad + "\nt1 = 1.5e-09\n")
    r = run_cli(tmp_path, what)
    assert r.returncode != 0
    assert "_mv" not in r.stdout and "log_lines_checked" not in r.stdout


def test_cli_log_fails_on_missing_or_empty_log(tmp_path):
    r = run_cli(tmp_path, "log")
    assert r.returncode != 0 and "missing" in r.stderr
    (tmp_path / "run.log").write_text("")
    r = run_cli(tmp_path, "log")
    assert r.returncode != 0 and "empty" in r.stderr


def test_cli_log_passes_a_figure_named_like_an_error(tmp_path):
    # A figure whose name holds "errors" or "meas" is not a failed measurement.
    (tmp_path / "run.log").write_text(CLEAN_LOG + "errors = 0\nmeas_count = 3\n")
    r = run_cli(tmp_path, "log")
    assert r.returncode == 0, r.stderr
