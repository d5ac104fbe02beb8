"""Tests of suksleep.model: the arithmetic against known answers, both orders of unequal lobes,
the kit's mismatch expression on a made-up kit (tests/cases/model/kit), a mismatch sample's run
(the aged cell on its own draw) on made-up logs and curves, and inputs that must fail."""
import math
import os
from pathlib import Path

import numpy as np
import pytest

from suksleep import model as md
from suksleep.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"


# ---- the smaller of two normal lobes --------------------------------------------------------

def test_equal_independent_lobes():
    # min of two independent N(mu, s): mean mu - s / sqrt(pi), variance s^2 (1 - 1 / pi)
    n = md.Normal2(0.300, 0.010, 0.300, 0.010, 0.0)
    mean, sd = md.min_of_two(n)
    assert mean == pytest.approx(0.300 - 0.010 / math.sqrt(math.pi), abs=1e-9)
    assert sd == pytest.approx(0.010 * math.sqrt(1 - 1 / math.pi), rel=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_one_lobe_far_below(swap):
    lo, hi = (0.100, 0.008), (0.300, 0.020)
    a, b = (hi, lo) if swap else (lo, hi)
    mean, sd = md.min_of_two(md.Normal2(a[0], a[1], b[0], b[1], 0.3))
    assert mean == pytest.approx(0.100, abs=1e-9)
    assert sd == pytest.approx(0.008, rel=1e-6)


@pytest.mark.parametrize("rho", [-0.6, 0.0, 0.5])
def test_min_against_sampling(rho):
    # unequal lobes, both orders, against 400,000 draws of a fixed seed
    mu1, s1, mu2, s2 = 0.310, 0.012, 0.300, 0.009
    rng = np.random.default_rng(7)
    z1 = rng.standard_normal(400_000)
    z2 = rho * z1 + math.sqrt(1 - rho ** 2) * rng.standard_normal(400_000)
    x = np.minimum(mu1 + s1 * z1, mu2 + s2 * z2)
    for n in (md.Normal2(mu1, s1, mu2, s2, rho), md.Normal2(mu2, s2, mu1, s1, rho)):
        mean, sd = md.min_of_two(n)
        assert mean == pytest.approx(float(np.mean(x)), abs=1e-4)
        assert sd == pytest.approx(float(np.std(x)), rel=0.01)


def test_fully_correlated_equal_lobes_are_one():
    mean, sd = md.min_of_two(md.Normal2(0.2, 0.01, 0.2, 0.01, 1.0))
    assert (mean, sd) == pytest.approx((0.2, 0.01))


def test_p_below_known_answers():
    n = md.Normal2(0.3, 0.01, 0.3, 0.01, 0.0)
    # at the mean: 1 - P(both above) = 1 - 1/4
    assert md.p_below(n, 0.3) == pytest.approx(0.75, abs=1e-6)
    # one sigma down, independent: 1 - (1 - Phi(-1))^2
    p1 = md.Phi(-1.0)
    assert md.p_below(n, 0.29) == pytest.approx(1 - (1 - p1) ** 2, rel=1e-5)
    # fully correlated: a single normal
    assert md.p_below(md.Normal2(0.3, 0.01, 0.3, 0.01, 1.0), 0.29) == pytest.approx(p1, rel=1e-3)
    # far tail: twice a lobe's tail, to within its square
    tail = md.Phi(-6.0)
    assert md.p_below(n, 0.24) == pytest.approx(2 * tail, rel=1e-4)


def test_p_below_order_of_unequal_lobes():
    a = md.Normal2(0.31, 0.012, 0.30, 0.009, -0.4)
    b = md.Normal2(0.30, 0.009, 0.31, 0.012, -0.4)
    assert md.p_below(a, 0.27) == pytest.approx(md.p_below(b, 0.27), rel=1e-6)


def test_yield():
    assert md.yield_of(0.0) == 1.0
    assert md.yield_of(1e-3) == pytest.approx(0.999 ** 272, rel=1e-12)
    assert md.yield_of(1.0) == 0.0
    with pytest.raises(MeasureError):
        md.yield_of(1.5)


def test_lobes_normal_from_sensitivities():
    sens = {"a": (0.5, -0.25), "b": (0.0, 1.0)}
    sigma = {"a": 0.02, "b": 0.01}
    n = md.lobes_normal((0.3, 0.31), sens, sigma)
    assert n.s1 == pytest.approx(0.5 * 0.02)
    assert n.s2 == pytest.approx(math.sqrt((0.25 * 0.02) ** 2 + 0.01 ** 2))
    assert n.rho == pytest.approx(0.5 * -0.25 * 0.02 ** 2 / (n.s1 * n.s2))
    with pytest.raises(MeasureError):
        md.lobes_normal((0.3, 0.3), sens, {"a": 0.02})


def test_margin_m5s():
    m = md.margin((0.3, 0.3), {"a": (1.0, 0.0), "b": (0.0, 1.0)}, {"a": 0.01, "b": 0.01})
    assert m.mean == pytest.approx(0.3 - 0.01 / math.sqrt(math.pi), abs=1e-9)
    assert m.m5s == pytest.approx(m.mean - 5 * m.sigma)


# ---- sensitivities and the mirror -------------------------------------------------------------

def test_sensitivities_mirror_exchanges_lobes():
    devs = md.cell_devices(str(CASES / "bitcell.spice"))
    sigma = {k: 0.01 for k in devs}
    values = {"pg1p": (0.31, 0.30), "pg1m": (0.29, 0.30),
              "pd1p": (0.29, 0.32), "pd1m": (0.31, 0.28),
              "pu1p": (0.30, 0.302), "pu1m": (0.30, 0.298)}
    s = md.sensitivities(values, devs, sigma)
    assert s["pg1"] == pytest.approx((1.0, 0.0))
    assert s["pg2"] == pytest.approx((0.0, 1.0))
    assert s["pd1"] == pytest.approx((-1.0, 2.0))
    assert s["pd2"] == pytest.approx((2.0, -1.0))
    assert s["pu2"] == pytest.approx((0.2, 0.0))
    del values["pu1m"]
    with pytest.raises(MeasureError):
        md.sensitivities(values, devs, sigma)


# ---- the kit's mismatch expression, on a made-up kit -----------------------------------------

def test_kit_sigma_geometry_factor_multiplies_the_nfet_draw():
    kit = CASES / "kit"
    # 4e-3 / sqrt(0.25 * 0.5) * (0.5 / 0.25 + 1) * (1 / 0.5 + 1) = 0.0113137 * 9
    s = md.kit_vth_sigma("nfet_t", w=0.5, l=0.25, kit=kit)
    assert s == pytest.approx(4e-3 / math.sqrt(0.125) * 9, rel=1e-9)
    assert md.kit_vth_sigma("nfet_t", w=0.5, l=0.25, mult=4, kit=kit) == pytest.approx(s / 2)
    assert md.kit_vth_sigma("nfet_t", w=0.5, l=0.25, mismatch_factor=2, kit=kit) == pytest.approx(2 * s)


def test_kit_sigma_pfet_draw_outside_the_factor():
    s = md.kit_vth_sigma("pfet_t", w=0.5, l=0.25, kit=CASES / "kit")
    assert s == pytest.approx(6e-3 / math.sqrt(0.125), rel=1e-9)


def test_kit_sigma_of_the_real_kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the kit's expression can't be read")
    # the bit cell's pull-down, W 0.84 L 0.3: 3.356e-3 / sqrt(0.252) times the nfet's three
    # geometry factors, (0.064 / 0.3 + 0.992) (0.245 / 0.84 + 0.965) (0.056 / 0.252 + 0.999)
    f = (0.064 / 0.3 + 0.992) * (0.245 / 0.84 + 0.965) * (0.056 / 0.252 + 0.999)
    s = md.kit_vth_sigma("sky130_fd_pr__nfet_01v8", w=0.84, l=0.3)
    assert s == pytest.approx(3.356e-3 / math.sqrt(0.252) * f, rel=1e-6)


def test_kit_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        md.kit_vth_sigma("nokit_fet", w=0.5, l=0.25, kit=CASES / "kit")
    with pytest.raises(MeasureError):
        md.kit_vth_sigma("nfet_t", w=0.5, l=0.25, kit=CASES / "garbled_kit")
    with pytest.raises(OSError):
        md.kit_vth_sigma("nfet_t", w=0.5, l=0.25, kit=CASES / "no_such_kit")


# ---- the cell's devices ------------------------------------------------------------------------

def test_cell_devices_by_role():
    devs = md.cell_devices(str(CASES / "bitcell.spice"))
    assert sorted(devs) == ["pd1", "pd2", "pg1", "pg2", "pu1", "pu2"]
    assert devs["pd1"].name == "xmpd1" and devs["pd1"].w == 0.84
    assert devs["pu2"].model == "sky130_fd_pr__pfet_01v8" and devs["pu2"].side == 2
    assert devs["pg2"].probe() == "@m.xc.xmpg2.msky130_fd_pr__nfet_01v8[delvto]"
    assert md.mirrored(devs)


def test_lopsided_cell_shifts_all_six():
    devs = md.cell_devices(str(CASES / "bitcell_lopsided.spice"))
    assert not md.mirrored(devs)
    sigma = {k: 0.01 for k in devs}
    # the read SNM's runs (no prefix): the nominal cell and each of the six devices both ways
    tags = [t for t, kind, _ in md.plan(devs, sigma) if kind == "read" and (t == "nom" or t[:-1] in devs)]
    assert len(tags) == 13 and "pd2p" in tags


def test_cell_missing_device_fails():
    with pytest.raises(MeasureError):
        md.cell_devices(str(CASES / "bitcell_missing.spice"))
    with pytest.raises(MeasureError):
        md.cell_devices(str(CASES / "bitcell.spice"), subckt="nocell")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError):
        md.lobes_of(tmp_path, "nom")


def test_aged_shifts_signs():
    # pull-up |Vth| up: a negative delvto on a pfet; pull-down Vth up: a positive one on an nfet
    a = md.aged_shifts("toggled")
    assert a["pu1"] == a["pu2"] == pytest.approx(-0.110)
    assert a["pd1"] == a["pd2"] == pytest.approx(0.125)
    # static data, Q held at 1: the pull-up on Q's side and the pull-down on QB's side only
    assert md.aged_shifts() == pytest.approx({"pu1": -0.110, "pd2": 0.125})
    with pytest.raises(MeasureError):
        md.aged_shifts("sometimes")


# ---- a mismatch sample: the aged cell on its own draw ---------------------------------------

DRAW = {"pg1": 0.0001, "pd1": 0.0092, "pu1": -0.0391, "pg2": 0.0138, "pd2": 0.0223, "pu2": -0.0244}
NOMINAL = {"pg1": 0.0404, "pd1": 0.0277, "pu1": -0.0280, "pg2": 0.0404, "pd2": 0.0277, "pu2": -0.0280}


def sample_log(draw=DRAW, aged=None, nominal=NOMINAL):
    """A sample run's log as sample_deck's echo lines write it (with ngspice's own lines)."""
    aged = aged if aged is not None else {k: v + md.aged_shifts().get(k, 0.0) for k, v in draw.items()}
    lines = ["Circuit: * suksleep model bench", "Doing analysis at TEMP = -40.000000"]
    for what, vals in (("sample", draw), ("aged", aged), ("nominal", nominal)):
        lines += [f"{what}_delvto_{k} = {v:.6g}" for k, v in vals.items()]
    return "\n".join(lines) + "\n"


def test_sample_deck_ages_the_draw_then_reads():
    devs = md.cell_devices(str(CASES / "bitcell.spice"))
    text = md.sample_deck("h.spice", "n.spice", "* fixture", devs)
    alters = [ln for ln in text.splitlines() if ln.startswith("alter @")]
    # static data: the pull-up on Q's side |Vth| up (delvto down), the pull-down on QB's side up
    assert alters == [f"alter {devs['pu1'].probe()} = $&dv", f"alter {devs['pd2'].probe()} = $&dv"]
    assert f"let dv = {devs['pu1'].probe()} + -0.11" in text
    assert f"let dv = {devs['pd2'].probe()} + 0.125" in text
    # the draw before the shifts, the butterfly after them, the nominal values last; one
    # butterfly only (the aged sample's), and no Vth-shift runs of the model
    i = text.index
    assert i("echo sample_delvto_pd2") < i("alter @") < i("echo aged_delvto_pd2") < i("dc vfq ")
    assert i("wrdata asmp_qb.dat") < i("alterparam mc_mm_switch = 0") < i("echo nominal_delvto_pd2")
    assert text.count("dc vfq ") == 1 and text.count("dc vfqb ") == 1 and "nom_" not in text


def test_sample_values_known_answer():
    devs = md.cell_devices(str(CASES / "bitcell.spice"))
    v = md.sample_values(sample_log(), devs)
    assert v["sample"] == pytest.approx(DRAW)
    assert v["aged"]["pu1"] == pytest.approx(-0.1491)
    assert v["aged"]["pd2"] == pytest.approx(0.1473)
    assert v["nominal"] == pytest.approx(NOMINAL)


@pytest.mark.parametrize("aged", [
    dict(DRAW, pu1=DRAW["pu1"] + 0.110, pd2=DRAW["pd2"] + 0.125),   # pull-up shift of the wrong sign
    dict(DRAW, pu2=DRAW["pu2"] - 0.110, pd1=DRAW["pd1"] + 0.125),   # the other half aged
    dict(DRAW, pu1=DRAW["pu1"] - 0.220, pd2=DRAW["pd2"] + 0.250),   # twice the shifts
    dict(DRAW, pu1=DRAW["pu1"] - 0.110),                            # pull-down not aged
    DRAW,                                                           # nothing aged
])
def test_sample_values_wrong_shifts_fail(aged):
    devs = md.cell_devices(str(CASES / "bitcell.spice"))
    with pytest.raises(MeasureError):
        md.sample_values(sample_log(aged=aged), devs)


def test_sample_values_missing_or_garbled_fail():
    devs = md.cell_devices(str(CASES / "bitcell.spice"))
    log = sample_log()
    with pytest.raises(MeasureError):   # a device's aged value missing
        md.sample_values(log.replace("aged_delvto_pg2", "xx"), devs)
    with pytest.raises(MeasureError):   # no nominal values at all
        md.sample_values("\n".join(ln for ln in log.splitlines() if not ln.startswith("nominal")), devs)
    with pytest.raises(MeasureError):   # not a number
        md.sample_values(log.replace("sample_delvto_pd1 = 0.0092", "sample_delvto_pd1 = 0.0092x"), devs)
    with pytest.raises(MeasureError):   # no draw: the sample's values are the nominal ones
        md.sample_values(sample_log(draw=NOMINAL), devs)
    with pytest.raises(MeasureError):
        md.sample_values("", devs)


def write_butterfly(d, tag, trip_a, trip_b, vdd=1.62):
    """wrdata files of a butterfly of two ideal step inverters, tripping at trip_a (Q forced, QB
    read) and trip_b (QB forced, Q read); the smaller square is min(trip_a, vdd - trip_b,
    vdd - trip_a, trip_b) wide."""
    s = np.unique(np.concatenate([np.linspace(0.0, vdd, 325), [trip_a, trip_a + 1e-9, trip_b, trip_b + 1e-9]]))
    for name, trip in (("q", trip_a), ("qb", trip_b)):
        read = np.where(s < trip + 5e-10, vdd, 0.0)
        rows = [" v-sweep  v(xc.q)  v(xc.qb)"] + [f" {x:.10e} {x:.10e} {y:.10e}" for x, y in zip(s, read)]
        (d / f"{tag}_{name}.dat").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("trips", [(0.30, 0.40), (0.40, 0.30)])
def test_sample_bench_prints_the_aged_read_snm(tmp_path, monkeypatch, capsys, trips):
    # unequal lobes (0.30 and 0.40 V), both orders: the smaller, 300 mV, is the sample's figure
    devs = md.cell_devices(str(CASES / "bitcell.spice"))

    def fake_run(d, name, text):
        assert name == "model" and "asmp" in text
        write_butterfly(d, "asmp", *trips)
        return sample_log()

    monkeypatch.setattr(md, "run_ngspice", fake_run)
    assert md.sample_bench(tmp_path, "h.spice", "n.spice", "* fixture", devs) == 0
    out = capsys.readouterr().out
    assert out.strip().splitlines() == ["aged_rsnm_sample_mv = 300.00"]


def test_sample_bench_fails_without_its_curves_or_shifts(tmp_path, monkeypatch, capsys):
    devs = md.cell_devices(str(CASES / "bitcell.spice"))
    monkeypatch.setattr(md, "run_ngspice", lambda d, name, text: sample_log())
    with pytest.raises(MeasureError):   # no asmp_*.dat written
        md.sample_bench(tmp_path, "h.spice", "n.spice", "* fixture", devs)

    def unaged(d, name, text):
        write_butterfly(d, "asmp", 0.3, 0.4)
        return sample_log(aged=DRAW)

    monkeypatch.setattr(md, "run_ngspice", unaged)
    with pytest.raises(MeasureError):
        md.sample_bench(tmp_path, "h.spice", "n.spice", "* fixture", devs)
    assert "aged_rsnm_sample_mv" not in capsys.readouterr().out
