"""Tests of suksleep.model: the arithmetic against known answers, both orders of unequal lobes,
the kit's mismatch expression on a made-up kit (tests/cases/model/kit), and inputs that must fail."""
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
    tags = [t for t, kind, _ in md.plan(devs, sigma, sample=True, full=False)]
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
