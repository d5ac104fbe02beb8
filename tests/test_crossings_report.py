"""Tests of scripts/crossings_report.py, which writes docs/crossings.md from the crossings' logs:
a log's figures and missed rows, a run that replaces its own row and keeps the others, and logs
or tables that are garbled."""
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
spec = importlib.util.spec_from_file_location("crossings_report", ROOT / "scripts" / "crossings_report.py")
crossings_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings_report)


def table(path):
    lines = path.read_text().splitlines()
    start = lines.index("| bench | corner | exit | rows missed | figures |") + 2
    rows = {}
    for ln in lines[start:]:
        cells = [c.strip() for c in ln.strip().strip("|").split(" | ")]
        rows[(cells[0], cells[1])] = cells[2:]
    return rows, lines


def test_log_figures_and_rows():
    r = crossings_report.read_log(CASES / "logs" / "hdr_drv.ss_rclow.log")
    assert r["exit"] == 0 and not r["error"]
    assert r["figures"].startswith("t_en0_fall_ns=3.6658, t_en1_fall_ns=0.095843")
    assert r["met"] == ["hdr_trickle_close", "hdr_peri_main_close"]
    assert r["unmet"] == []
    m = crossings_report.read_log(CASES / "logs" / "hdr_drv.ff_162_125.log")
    assert m["exit"] == 1 and m["error"]
    assert len(m["unmet"]) == 1 and "hdr_finger1_close, missed" in m["unmet"][0]


def test_run_replaces_its_rows_and_keeps_the_rest(tmp_path):
    out = tmp_path / "crossings.md"
    shutil.copy(CASES / "earlier.md", out)
    crossings_report.main(CASES / "logs", out)
    rows, lines = table(out)
    # kept as it was
    assert rows[("cell", "ss_rclow")] == ["0", "none", "rsnm_mv=375.93, wm_mv=621.95"]
    # replaced by the new log, not the earlier figure
    assert rows[("hdr_drv", "ss_rclow")][0] == "0"
    assert "t_en0_fall_ns=3.6658" in rows[("hdr_drv", "ss_rclow")][2]
    assert "1.9675" not in out.read_text()
    # added, with its missed row
    assert rows[("hdr_drv", "ff_162_125")][0] == "1"
    assert "hdr_finger1_close" in rows[("hdr_drv", "ff_162_125")][1]
    # a log with no exit line is a failure, never a figure
    assert rows[("access", "ff_162_125")][0] == "no exit line"
    assert "4 runs; 2 failed to run or missed a row." in lines


def test_rows_sorted_whatever_the_order(tmp_path):
    out = tmp_path / "crossings.md"
    crossings_report.main(CASES / "logs", out)
    rows, _ = table(out)
    assert list(rows) == sorted(rows)
    assert len(rows) == 3


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(SystemExit):
        crossings_report.main(tmp_path, tmp_path / "crossings.md")
    (tmp_path / "logs").mkdir()
    shutil.copy(CASES / "logs" / "hdr_drv.ss_rclow.log", tmp_path / "logs")
    bad = tmp_path / "crossings.md"
    bad.write_text("# Crossings\n\nno table here\n")
    with pytest.raises(SystemExit):
        crossings_report.main(tmp_path / "logs", bad)
    bad.write_text("| bench | corner | exit | rows missed | figures |\n|---|---|---|---|---|\n| cell | tt | 0 |\n")
    with pytest.raises(SystemExit):
        crossings_report.main(tmp_path / "logs", bad)
