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
