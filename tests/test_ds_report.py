"""Tests of scripts/ds_report.py, which reads the datasheet runs' logs into docs/char.md: known
figures from a log, a failed run never giving a figure, garbled logs that must fail, and the
splice between the document's markers."""
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ds_report"
spec = importlib.util.spec_from_file_location("ds_report", ROOT / "scripts" / "ds_report.py")
ds_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ds_report)


def case(name):
    return (CASES / name).read_text()


def test_known_figures():
    r = ds_report.read_log(case("power.tt.27.log"))
    assert r["ok"] and r["exit"] == 0
    assert r["figures"]["i_supply_ua"] == pytest.approx(121.8)
    assert r["figures"]["droop_mv"] == pytest.approx(44.0)
    assert r["commit"] == "7b77115"
    assert r["command"].startswith("signoff sim signoff/suksleep.toml power --corner tt")
    s = ds_report.read_log(case("standby.ff.125.log"))
    # two figures of one line, unequal, each under its own name
    assert s["figures"]["i_standby_ua"] == pytest.approx(0.1435)
    assert s["figures"]["i_array_ua"] == pytest.approx(0.1071)


def test_failed_run_gives_no_figure():
    r = ds_report.read_log(case("standby.tt.85.log"))
    assert not r["ok"] and r["exit"] == 1
    assert ds_report.fig(r, "i_standby_ua") == "failed"
    assert ds_report.fig(None, "i_standby_ua") == "not run"


def test_garbled_logs_fail():
    with pytest.raises(ds_report.ReportError):
        ds_report.read_log(case("garbled.log"))          # no command line
    with pytest.raises(ds_report.ReportError):
        ds_report.read_log(case("badnumber.log"))        # a figure that is not a number
    no_exit = "\n".join(case("power.tt.27.log").splitlines()[:-1])
    assert not ds_report.read_log(no_exit)["ok"]        # cut short: no exit line


def test_report_and_splice(tmp_path):
    for name in ("power.tt.27.log", "standby.ff.125.log", "standby.tt.85.log"):
        shutil.copy(CASES / name, tmp_path / name)
    recs = ds_report.read_dir(tmp_path)
    text = ds_report.render(recs)
    assert "| i_supply (uA) | not run | 121.8 | not run | not run |" in text
    assert "1 of 3 runs failed" in text and "standby.tt.85" in text
    doc = f"# head\n{ds_report.BEGIN}\nSTALE TEXT\n{ds_report.END}\ntail\n"
    out = ds_report.splice(doc, text)
    assert out.startswith("# head\n") and out.endswith("tail\n") and "STALE TEXT" not in out
    with pytest.raises(ds_report.ReportError):
        ds_report.splice("# no markers\n", text)
    with pytest.raises(ds_report.ReportError):
        ds_report.splice(f"{ds_report.END}\n{ds_report.BEGIN}\n", text)
    with pytest.raises(ds_report.ReportError):
        ds_report.read_dir(tmp_path / "empty")


def test_truncated_summary_line(tmp_path):
    # signoff names at most 30 figures on its summary line, then "and N more": the named ones
    # are read, and the rest come from the run's own log under the --out folder
    out = tmp_path / "run.pins.ss_m40"
    (out / "spec" / "pins" / "ss_m40").mkdir(parents=True)
    (out / "spec" / "pins" / "ss_m40" / "run.log").write_text(
        "pins: step 7, 21 of 52 tests right\nsetup_ps = 170\nsleep_hold_ps = -180\ntrials = 10\n")
    log = (f"command: signoff sim char/char.toml pins --corner ss_m40 --out {out}\n"
           "date: 2026-12-25T23:16Z\ncommit: 7b77115\n"
           "pins ss_m40: setup_ce_ps=170, hold_ce_ps=20 and 9 more\nexit 0\n")
    (tmp_path / "pins.ss_m40.log").write_text(log)
    r = ds_report.read_log(log)
    assert r["ok"] and r.get("truncated")
    assert r["figures"] == {"setup_ce_ps": 170.0, "hold_ce_ps": 20.0}
    recs = ds_report.read_dir(tmp_path)
    f = recs["pins.ss_m40"]["figures"]
    assert f["sleep_hold_ps"] == -180.0 and f["setup_ps"] == 170.0 and f["hold_ce_ps"] == 20.0
    assert ds_report.fig(recs["pins.ss_m40"], "brackets_bad") == "not printed"


def test_margin_stats_take_the_corner_run(tmp_path):
    # a row named for ss but run with --corner tt is a tt figure; mean - 5 sigma from both
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    rows = ("row,where,value,unit,netlist\n"
            'rsnm_mean_ss,"tt, mean of 200 samples",365.6913,mV,schematic\n'
            'rsnm_sigma_ss,"tt, sigma of 200 samples",9.439897,mV,schematic\n'
            'hsnm_mean_ff_cold,"ff temp=-40.0, mean of 200 samples",450.5,mV,schematic\n'
            'hsnm_sigma_ff_cold,"ff temp=-40.0, sigma of 200 samples",10.6,mV,schematic\n'
            'cell_read_time,"tt",25.06,ps,schematic\n')
    (spec / "values.csv").write_text(rows)
    log = (f"command: signoff sim signoff/suksleep.toml cell --corner tt --samples 200 --out {tmp_path / 'run'}\n"
           "date: d\ncommit: c\ncell tt: rsnm_mv=373.26, wm_mv=758\nexit 0\n")
    recs = {"cell.tt.mc200": ds_report.read_log(log)}
    st = ds_report.margin_stats(recs)
    assert st[("rsnm", "tt", None)]["mean"] == pytest.approx(365.6913)
    assert ("rsnm", "ss", None) not in st
    assert st[("hsnm", "ff", -40.0)]["sigma"] == pytest.approx(10.6)
    text = "\n".join(ds_report.margins(recs))
    assert "| read SNM | tt |  | 200 | 365.7 | 9.44 | 318.5 |" in text
    assert "| hold SNM (1.62 V) | ff | -40 | 200 | 450.5 | 10.60 | 397.5 |" in text
    # the same row and corner with two values, a garbled value, or no values.csv: fail
    (spec / "values.csv").write_text(rows + 'rsnm_mean_ff,"tt, mean of 200 samples",300.0,mV,schematic\n')
    with pytest.raises(ds_report.ReportError):
        ds_report.margin_stats(recs)
    (spec / "values.csv").write_text(rows.replace("365.6913", "3x5.6"))
    with pytest.raises(ds_report.ReportError):
        ds_report.margin_stats(recs)
    (spec / "values.csv").unlink()
    with pytest.raises(ds_report.ReportError):
        ds_report.margin_stats(recs)


def test_missed_row_is_not_a_failed_run():
    head = "command: signoff sim signoff/suksleep.toml hold --corner tt --samples 200\ndate: d\ncommit: c\n"
    fig = "hold tt temp=125: vvdd_clamp_v=1.5834, hsnm_mv=616.12\n"
    missed = "row hold_gmin, missed on the schematic: 55.8 mV (at most 5) at tt temp=-40\n"
    r = ds_report.read_log(head + fig + missed + "exit 1\n")
    assert r["ok"] and r["missed"] and r["figures"]["hsnm_mv"] == pytest.approx(616.12)
    assert "missed a row" in "\n".join(ds_report.failures({"hold.tt": r}))
    # exit 1 with no missed row, or with a row that got no value: failed
    assert not ds_report.read_log(head + fig + "exit 1\n")["ok"]
    novalue = "row hsnm_mean_tt_cold, not measured: 1 of 1 runs gave no value\n"
    assert not ds_report.read_log(head + fig + missed + novalue + "exit 1\n")["ok"]
