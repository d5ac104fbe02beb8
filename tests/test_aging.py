"""Tests of suksleep.aging: the drift law against known answers, phases split and scaled, the
profile's inputs that must fail, and the pieces that pick a worst in both orders."""
import json
import math
import os
from pathlib import Path

import pytest

from suksleep import aging as ag
from suksleep import aging_table as at
from suksleep import model as md
from suksleep.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "aging"


def profile(*phases, years=None, wl_high_ns=1.5, rows=16):
    hours = sum(p.hours for p in phases)
    return ag.Profile("test", years or hours / ag.YEAR_H, wl_high_ns, rows, list(phases))


def active(hours, vdd, temp, reads=0.0):
    return ag.Phase("drive", "active", hours, vdd, temp, reads)


REF_H = 1e6 / 3600.0


# ---- the drift law -----------------------------------------------------------------------------

def test_reference_phase_gives_the_calibrated_drifts():
    p = profile(active(REF_H, 1.98, 125.0))
    d = ag.drifts_mv(ag.equivalent_times(p, [1.98], "static"))
    assert d["pu1"] == pytest.approx(110.0, rel=1e-9)
    assert d["pd2"] == pytest.approx(125.0, rel=1e-9)
    assert d["pg2"] == 0.0
    assert set(d) == {"pu1", "pd2", "pg2"}


def test_known_acceleration_scales_the_drift():
    # 1e6 s at 1.8 V, 85 C: AF = exp(2 (1.8 - 1.98)) exp(-(0.1 / k) (1 / 358.15 - 1 / 398.15))
    # = 0.697676 * 0.722153 = 0.503829, so the pull-up drifts 55.42 mV (not 28: DR-29)
    af = ag.acceleration(1.8, 85.0)
    assert af == pytest.approx(0.503829, rel=1e-5)
    d = ag.drifts_mv(ag.equivalent_times(profile(active(REF_H, 1.8, 85.0)), [1.8], "static"))
    assert d["pu1"] == pytest.approx(110.0 * af, rel=1e-9)
    assert d["pu1"] == pytest.approx(55.42, abs=0.01)


def test_acceleration_directions():
    assert ag.acceleration(1.98, 125.0) == pytest.approx(1.0)
    assert ag.acceleration(1.62, 125.0) < 1.0 < ag.acceleration(2.2, 125.0)
    assert ag.acceleration(1.98, -40.0) < ag.acceleration(1.98, 25.0) < 1.0


@pytest.mark.parametrize("share", [0.5, 0.1, 0.93])
def test_a_phase_split_in_two_gives_the_same_drift(share):
    whole = profile(active(5000, 1.8, 105.0, 1e5))
    split = profile(active(5000 * share, 1.8, 105.0, 1e5), active(5000 * (1 - share), 1.8, 105.0, 1e5))
    for data in ("static", "toggled"):
        a = ag.drifts_mv(ag.equivalent_times(whole, [1.8], data))
        b = ag.drifts_mv(ag.equivalent_times(split, [1.8, 1.8], data))
        assert a == pytest.approx(b, rel=1e-12)


def test_longer_or_hotter_or_higher_never_drifts_less():
    base = ag.drifts_mv(ag.equivalent_times(profile(active(1000, 1.8, 85.0, 1e5)), [1.8], "static"))
    for p, v in ((profile(active(2000, 1.8, 85.0, 1e5)), 1.8),
                 (profile(active(1000, 1.8, 105.0, 1e5)), 1.8),
                 (profile(active(1000, 1.98, 85.0, 1e5)), 1.98)):
        d = ag.drifts_mv(ag.equivalent_times(p, [v], "static"))
        assert all(d[k] > base[k] for k in base)


def test_toggled_data_halves_the_duty_on_both_halves():
    d = ag.drifts_mv(ag.equivalent_times(profile(active(REF_H, 1.98, 125.0)), [1.98], "toggled"))
    f = 0.5 ** (1 / 6)
    assert d["pu1"] == d["pu2"] == pytest.approx(110.0 * f)
    assert d["pd1"] == d["pd2"] == pytest.approx(125.0 * f)


def test_pass_gate_at_its_word_line_duty():
    # 1e5 reads/s, 1.5 ns high, one read in 16 raises the row: duty 9.375e-6, drift d^(1/6)
    p = profile(active(REF_H, 1.98, 125.0, 1e5))
    assert ag.wl_duty(p, p.phases[0]) == pytest.approx(9.375e-6)
    d = ag.drifts_mv(ag.equivalent_times(p, [1.98], "static"))
    assert d["pg2"] == pytest.approx(125.0 * 9.375e-6 ** (1 / 6), rel=1e-9)
    assert d["pg2"] == pytest.approx(18.15, abs=0.01)


def test_sleep_stress_is_the_clamp_and_off_adds_nothing():
    sleep = ag.Phase("parked", "sleep", REF_H, 1.8, 125.0)
    off = ag.Phase("off", "off", 10 * REF_H, 0.0, 125.0)
    p = profile(sleep, off)
    v = ag.phase_stress(p, {(1.8, 125.0): 1.40})
    assert v == [1.40, 0.0]
    assert ag.phase_stress(p, {}, clamped=False) == [1.8, 0.0]
    with pytest.raises(MeasureError):
        ag.phase_stress(p, {(1.98, 125.0): 1.7})
    d = ag.drifts_mv(ag.equivalent_times(p, v, "static"))
    assert d["pu1"] == pytest.approx(110.0 * ag.acceleration(1.40, 125.0), rel=1e-9)
    # asleep, the word lines are low: the pass gate does not age
    assert d["pg2"] == 0.0
    assert ag.sleep_points(p) == [(1.8, 125.0)]


def test_scaled_profile_keeps_the_mix():
    p = ag.load_profile(CASES / "one_year.toml")
    a = ag.drifts_mv(ag.equivalent_times(p.scaled(10), [1.8, 1.3], "static"))
    b = ag.drifts_mv(ag.equivalent_times(p, [1.8, 1.3], "static"))
    assert a["pu1"] == pytest.approx(b["pu1"] * 10 ** (1 / 6), rel=1e-9)


def test_negative_time_and_unknown_role_fail():
    with pytest.raises(MeasureError):
        ag.drift_mv("pu", -1.0)
    with pytest.raises(MeasureError):
        ag.drift_mv("xx", 1.0)
    with pytest.raises(MeasureError):
        ag.equivalent_times(profile(active(1, 1.8, 25)), [1.8], "sometimes")
    with pytest.raises(MeasureError):
        ag.equivalent_times(profile(active(1, 1.8, 25)), [1.8, 1.8], "static")


def test_delvto_signs():
    s = ag.delvto_shifts({"pu1": 110.0, "pd2": 125.0, "pg2": 20.0})
    assert s == pytest.approx({"pu1": -0.110, "pd2": 0.125, "pg2": 0.020})


# ---- the trap-number spread -------------------------------------------------------------------

def test_eta_known_answer():
    # 1 um x 1 um at 4 nm, epsrox 3.9: Cox A = 8.6328e-15 F, q / (Cox A) = 18.559 uV, times 2
    assert ag.eta_v(1.0, 1.0, 4e-9) == pytest.approx(2 * 1.602177e-19 / (3.9 * 8.854188e-12 / 4e-9 * 1e-12), rel=1e-9)
    assert ag.eta_v(1.0, 1.0, 4e-9) == pytest.approx(37.12e-6, rel=1e-3)
    assert ag.eta_v(0.5, 1.0, 4e-9) == pytest.approx(2 * ag.eta_v(1.0, 1.0, 4e-9))


def test_aged_sigma_adds_in_variance():
    assert ag.aged_sigma(0.012, 3e-4, 0.100) == pytest.approx(math.sqrt(0.012 ** 2 + 3e-5))
    assert ag.aged_sigma(0.012, 3e-4, 0.0) == 0.012


def test_kit_oxide():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the kit's oxide can't be read")
    assert ag.kit_tox("sky130_fd_pr__nfet_01v8") == (pytest.approx(4.148e-9), pytest.approx(3.9))
    assert ag.kit_tox("sky130_fd_pr__pfet_01v8")[0] == pytest.approx(4.23e-9)
    with pytest.raises(MeasureError):
        ag.kit_tox("nokit_fet")


# ---- the profile file ---------------------------------------------------------------------------

def test_project_profile_fills_its_life():
    p = ag.load_profile(ROOT / ag.PROFILE)
    assert p.years == 15
    assert sum(ph.hours for ph in p.phases) == pytest.approx(15 * ag.YEAR_H)
    assert {ph.mode for ph in p.phases} == {"active", "sleep", "off"}


@pytest.mark.parametrize("case", ["garbled", "no_hours", "bad_mode", "short_hours",
                                  "vdd_out_of_range", "text_hours", "no_such_profile"])
def test_broken_profiles_fail(case):
    with pytest.raises(MeasureError) as e:
        ag.load_profile(CASES / f"{case}.toml")
    assert str(CASES / case) in str(e.value)


def test_header_at_replaces_supply_and_temperature():
    h = "* sf\n.option seed=1\n.temp -40\n.param vdd=1.62\n"
    out = ag.header_at(h, 1.8, 85.0)
    assert ".temp 85.0" in out and ".param vdd=1.8" in out and "-40" not in out
    with pytest.raises(MeasureError):
        ag.header_at("* sf\n.param vdd=1.62\n", 1.8, 85.0)


# ---- the table and the model's aged cell ------------------------------------------------------------

def _table(corner, m5s):
    pts = [{"years": 15, "data": "static", "rsnm": {"m5s": m5s, "mean": 0, "sigma": 0}}]
    return {"where": {"corner": corner, "vdd": 1.62, "temp": 125}, "points": pts}


def test_worst_corner_in_both_orders():
    a, b = _table("sf", 150.0), _table("ss", 210.0)
    assert at.worst([a, b], 15)["where"]["corner"] == "sf"
    assert at.worst([b, a], 15)["where"]["corner"] == "sf"
    with pytest.raises(MeasureError):
        at.worst([a], 10)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        at.load_tables([tmp_path / "none.json"])
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(MeasureError):
        at.load_tables([tmp_path / "bad.json"])
    (tmp_path / "part.json").write_text(json.dumps({"where": {}}))
    with pytest.raises(MeasureError):
        at.load_tables([tmp_path / "part.json"])
    with pytest.raises(MeasureError):
        at.load_tables([])


def test_static_shifts_break_the_mirror():
    devs = md.cell_devices(str(ROOT / "tests" / "cases" / "model" / "bitcell.spice"))
    assert md.shift_keys(devs, md.aged_shifts("toggled")) == ["pg1", "pd1", "pu1"]
    assert md.shift_keys(devs, md.aged_shifts("static")) == sorted(devs)
    runs = md.shifted_runs("a", "read", md.aged_shifts("static"), sorted(devs), {k: 0.01 for k in devs})
    assert len(runs) == 13
    tags = {t: s for t, _, s in runs}
    assert tags["apu1p"]["pu1"] == pytest.approx(-0.110 + 0.01)
    assert tags["apu2m"] == pytest.approx({"pu1": -0.110, "pd2": 0.125, "pu2": -0.01})


def test_combined_yield_sums_the_three_failures():
    # each margin one lobe at its limit + 5 sigma, the other far above: p = Phi(-5) each
    def one(limit_mv):
        return md.margin((limit_mv * 1e-3 + 0.05, 1.0), {"a": (1.0, 0.0), "b": (0.0, 1.0)}, {"a": 0.01, "b": 0.01})
    r, w, h = one(50.0), one(150.0), one(80.0)
    p = md.Phi(-5.0)
    assert md.combined_yield(r, w, h) == pytest.approx((1 - 3 * p) ** 256, rel=1e-9)
    assert md.combined_yield(r, w, h, cells=1) == pytest.approx(1 - 3 * p, rel=1e-9)
