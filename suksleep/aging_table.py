"""Aging table: every point of the mission profile at one corner, and docs/aging.md."""
from __future__ import annotations

import datetime
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

from suksleep import aging as ag
from suksleep import model as md
from suksleep.measure import MeasureError

LIMIT_MV = 50.0            # the specification's read-SNM margin
LIFE_MAX_YEARS = 1e6


def run_files(run: Path) -> tuple[Path, Path, Path]:
    """The run's header and netlist, and the .spiceinit that signoff's ngspice runs read
    (OUT/spice/ of the `signoff sim --out OUT` that made run = OUT/spec/aging/CORNER)."""
    h, n, i = run / "header.spice", run / "cells.spice", run.parent.parent.parent / "spice" / ".spiceinit"
    for f in (h, n, i):
        if not f.is_file():
            raise MeasureError(f"{f}: missing (a run folder of the aging bench holds it)")
    return h, n, i


def corner_of(header: Path) -> dict:
    text = header.read_text()
    first = text.splitlines()[0] if text else ""
    t = re.search(r"^\.temp\s+(\S+)", text, re.M)
    v = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    m = re.match(r"^\*\s*(\w+)", first)
    if not (t and v and m):
        raise MeasureError(f"{header}: no corner, .temp or .param vdd")
    return {"corner": m.group(1), "temp": float(t.group(1)), "vdd": float(v.group(1))}


def _fig(m: md.Margin) -> dict:
    return {"mean": m.mean * 1e3, "sigma": m.sigma * 1e3, "m5s": m.m5s * 1e3}


def table(run: Path, out: Path) -> int:
    run, out = run.resolve(), out.resolve()
    header, netlist, spiceinit = run_files(run)
    where = corner_of(header)
    tag = f"{where['corner']}_{where['temp']:g}C"
    d = out / tag
    d.mkdir(parents=True, exist_ok=True)
    # ngspice reads .spiceinit from its working folder: the same settings as signoff's runs
    # (one thread, HSPICE compatibility), without which the lobes move by 0.1 mV
    shutil.copyfile(spiceinit, d / ".spiceinit")
    profile = ag.load_profile(ag.PROFILE)
    cell = ag.Cell.load(d, str(header), str(netlist))

    # the clamp levels: each sleep phase's, and the corner's own for the hold margin
    print(f"aging table {tag}: clamp levels", flush=True)
    clamp = cell.clamp_levels(ag.sleep_points(profile))
    vc = md.clamp_level(d, "clamp_corner", str(header), str(netlist))
    stress = {True: ag.phase_stress(profile, clamp, True), False: ag.phase_stress(profile, clamp, False)}

    result = {"where": where, "vvdd_clamp_v": vc, "profile": ag.PROFILE.as_posix(),
              "phases": [], "points": [], "no_clamp": {}, "life_years": {}}
    for ph, v, t in zip(profile.phases, stress[True], ag.phase_teq(profile, stress[True])):
        result["phases"].append({"name": ph.name, "mode": ph.mode, "hours": ph.hours, "vdd": ph.vdd,
                                 "temp": ph.temp, "stress_v": v, "teq_s": t})

    # margins at each point of life
    fresh = None
    for years in ag.POINTS_YEARS:
        for data in ("static", "toggled"):
            print(f"aging table {tag}: {years} years, {data} data", flush=True)
            misses: dict[str, str] = {}
            if years == 0:
                if fresh is None:
                    fresh = (cell.margins("y0", {}, {}, ("read", "write", "hold"), vc, misses), misses)
                (ms, misses), drift, t_eq = fresh, {}, {}
            else:
                t_eq, drift, shifts = ag.aged_state(profile.scaled(years), stress[True], data)
                ms = cell.margins(f"y{years}{data[0]}", shifts, drift, ("read", "write", "hold"), vc, misses)
            for k, why in misses.items():
                print(f"aging table {tag}: {years} years, {data} data: no {k}: {why}", flush=True)
            pc = md.combined_p(ms["rsnm"], ms["wm"], ms["hsnm"]) if len(ms) == 3 else None
            result["points"].append({"years": years, "data": data, "drift_mv": drift, "teq_s": t_eq,
                                     **{k: _fig(m) for k, m in ms.items()}, "misses": misses,
                                     "p_cell": pc, "yield256": None if pc is None else md.yield_of(pc, md.N_ARRAY)})

    # the same life asleep on VDD instead of the clamp, static data
    print(f"aging table {tag}: no clamp", flush=True)
    t_eq, drift, shifts = ag.aged_state(profile, stress[False], "static")
    m = cell.margins("noclamp", shifts, drift, ("read",))["rsnm"]
    result["no_clamp"] = {"drift_mv": drift, "teq_s": t_eq, "rsnm": _fig(m)}

    # the life at which the read margin would reach the limit, static data
    for clamped in (True, False):
        result["life_years"]["clamped" if clamped else "unclamped"] = life_to_limit(cell, profile, stress[clamped], tag)
    meta = {"command": f"python3 -m suksleep.aging table {run} {out}",
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"),
            "commit": _commit()}
    result["run"] = meta
    (out / f"{tag}.json").write_text(json.dumps(result, indent=1))
    print(f"aging table {tag}: {out / (tag + '.json')}", flush=True)
    return 0


def life_to_limit(cell: ag.Cell, profile: ag.Profile, stress_v: list[float], tag: str) -> float | None:
    """Years of the profile after which the static-data read SNM's mean - 5 sigma reaches the
    limit (bisection on log years, 15 years to LIFE_MAX_YEARS); None beyond the range."""
    def m5s(years: float, i: int) -> float:
        _, drift, shifts = ag.aged_state(profile.scaled(years), stress_v, "static")
        return cell.margins(f"life{i}", shifts, drift, ("read",))["rsnm"].m5s * 1e3

    lo, hi = math.log10(profile.years), math.log10(LIFE_MAX_YEARS)
    if m5s(10 ** lo, 0) <= LIMIT_MV:
        return profile.years
    if m5s(10 ** hi, 1) > LIMIT_MV:
        return None
    for i in range(12):
        mid = 0.5 * (lo + hi)
        if m5s(10 ** mid, i + 2) > LIMIT_MV:
            lo = mid
        else:
            hi = mid
    print(f"aging table {tag}: read margin at {LIMIT_MV:g} mV after {10 ** hi:.4g} years", flush=True)
    return 10 ** hi


def _commit() -> str:
    try:
        r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                "suksleep", "benches", "cells", "signoff", "layout", "Makefile", "mk"],
                               capture_output=True, text=True, check=True).stdout.strip()
        return r.stdout.strip() + (" with changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


# ---- docs/aging.md ------------------------------------------------------------------------------

def load_tables(paths: list[Path]) -> list[dict]:
    out = []
    for p in paths:
        try:
            t = json.loads(p.read_text())
        except (OSError, json.JSONDecodeError) as e:
            raise MeasureError(f"{p}: not an aging table ({e})") from None
        for key in ("where", "phases", "points", "no_clamp", "life_years", "run"):
            if key not in t:
                raise MeasureError(f"{p}: no {key}")
        out.append(t)
    if not out:
        raise MeasureError("no aging tables")
    return out


def worst(tables: list[dict], years: float, data: str = "static", key: str = "rsnm") -> dict:
    """The table whose margin `key`'s mean - 5 sigma is least at `years` for `data`."""
    def m5s(t):
        for p in t["points"]:
            if p["years"] == years and p["data"] == data:
                if key not in p:
                    raise MeasureError(f"{t['where']}: no {key} at {years} years, {data} data")
                return p[key]["m5s"]
        raise MeasureError(f"{t['where']}: no point at {years} years, {data} data")
    return min(tables, key=m5s)


def point(t: dict, years: float, data: str) -> dict:
    for p in t["points"]:
        if p["years"] == years and p["data"] == data:
            return p
    raise MeasureError(f"{t['where']}: no point at {years} years, {data} data")


def _where(t: dict) -> str:
    w = t["where"]
    return f"{w['corner']}, {w['vdd']:g} V, {w['temp']:g} C"


def _m(p: dict, key: str) -> str:
    return f"{p[key]['m5s']:.1f}" if key in p else "miss"


def _y(p: dict) -> str:
    """The yield, or 1 less the 256 cells' failure probability where it rounds to 1."""
    if p.get("p_cell") is None:
        return "miss"
    loss = md.N_ARRAY * p["p_cell"]
    return f"1 - {loss:.1e}" if loss < 1e-6 else f"{p['yield256']:.6f}"


def _life(v) -> str:
    return f"more than {LIFE_MAX_YEARS:.0e} years" if v is None else f"{v:,.0f} years"


def report(paths: list[Path], out: Path) -> int:
    tables = load_tables(paths)
    profile = ag.load_profile(ag.PROFILE)
    end = profile.years
    runs = sorted({f"`{t['run']['command'].split(' table ')[0]} table` on commit {t['run']['commit']}, {t['run']['date']}"
                   for t in tables})
    w = worst(tables, end)
    L = []
    L += ["# Aging over the mission profile", "",
          "Generated by suksleep/aging_table.py (`make aging`). Every figure here is the **model's**: the",
          "margins of the schematic cell with each point's mean threshold drifts applied, its",
          "sensitivities from its own Vth-shift runs and the kit's mismatch widened by the drift's",
          "trap-number spread (suksleep/aging.py). Runs: " + "; ".join(runs) + ".", ""]
    L += ["Calibration words are written once and held, so the pull-up on a cell's 1 side and the",
          "pull-down on its 0 side carry the stress for the vehicle's life (static data); data that",
          "toggles ages both halves, each at half the duty. The drift follows dVth = D t_eq^n with",
          f"n = 1/6, D set by {ag.DRIFT_CAL_MV['pu']:g} mV (pull-up) and {ag.DRIFT_CAL_MV['pd']:g} mV (pull-down) after",
          f"1e6 s at {ag.V_REF} V and {ag.T_REF_C:g} C, beta = {ag.BETA_PER_V:g} /V, Ea = {ag.EA_EV:g} eV and k_trap = {ag.K_TRAP:g}",
          "(assumptions of the project, with their reasons in suksleep/aging.py).", ""]
    L += ["## The profile", "",
          f"The profile, {profile.title}, is an assumption of the project (suksleep/mission_profile.toml).",
          "A point of life takes the same mix of phases. The stress voltage is the cell's supply: VDD while active, the clamped",
          f"VVDD asleep; the equivalent time is the stored-1 pull-up's. Stress at {_where(w)}:", "",
          "| phase | mode | hours | VDD (V) | temp (C) | stress (V) | equivalent time at 1.98 V, 125 C (s) |",
          "|---|---|---|---|---|---|---|"]
    for ph in w["phases"]:
        L.append(f"| {ph['name']} | {ph['mode']} | {ph['hours']:,.0f} | {ph['vdd']:g} | {ph['temp']:g} | "
                 f"{ph['stress_v']:.3f} | {ph['teq_s']:.3g} |")
    L += ["", "## Margins through life", "",
          "Mean - 5 sigma in mV (the smaller lobe or side), static and toggled data, and the yield of",
          "the 256 array cells with read (50 mV), write (150 mV) and hold (80 mV) combined (the union",
          "bound of the three failures; 1 - x where it rounds to 1, a normal tail so deep that it",
          "says only that no cell is expected to fail):", ""]
    L += ["| corner | years | read SNM static / toggled | write margin static / toggled | hold SNM static / toggled | yield of 256 cells static / toggled |",
          "|---|---|---|---|---|---|"]
    for t in tables:
        for y in ag.POINTS_YEARS:
            s, g = point(t, y, "static"), point(t, y, "toggled")
            L.append(f"| {_where(t)} | {y} | " + " | ".join(f"{_m(s, k)} / {_m(g, k)}" for k in ("rsnm", "wm", "hsnm"))
                     + f" | {_y(s)} / {_y(g)} |")
    missed = [(t, p) for t in tables for p in t["points"] if p.get("misses")]
    if missed:
        L += ["", "Misses (a margin whose runs failed, left out with the yield that needs it):", ""]
        for t, p in missed:
            for k, why in sorted(p["misses"].items()):
                L.append(f"- {_where(t)}, {p['years']} years, {p['data']} data, {k}: {why.split(': ', 1)[-1]}")
    L += ["", "Mean / sigma of each margin (mV):", "",
          "| corner | years | data | read SNM | write margin | hold SNM |", "|---|---|---|---|---|---|"]
    for t in tables:
        for y in ag.POINTS_YEARS:
            for data in ("static", "toggled"):
                p = point(t, y, data)
                L.append(f"| {_where(t)} | {y} | {data} | " + " | ".join(
                    f"{p[k]['mean']:.1f} / {p[k]['sigma']:.2f}" if k in p else "miss" for k in ("rsnm", "wm", "hsnm")) + " |")
    e = point(w, end, "static")
    L += ["", "## End of life", "",
          f"The least read SNM mean - 5 sigma after {end:g} years is {e['rsnm']['m5s']:.1f} mV, at {_where(w)}, static",
          f"data, against the specification's {LIMIT_MV:g} mV. Its drifts: " +
          ", ".join(f"{k} {v:.1f} mV" for k, v in sorted(e["drift_mv"].items())) + ".", "",
          "| corner | read margin reaches 50 mV after | end-of-life read SNM m-5s, clamped / asleep at VDD (mV) | pull-up drift, clamped / at VDD (mV) |",
          "|---|---|---|---|"]
    for t in tables:
        s = point(t, end, "static")
        nc = t["no_clamp"]
        L.append(f"| {_where(t)} | {_life(t['life_years']['clamped'])} (at VDD asleep: {_life(t['life_years']['unclamped'])}) | "
                 f"{s['rsnm']['m5s']:.1f} / {nc['rsnm']['m5s']:.1f} | {s['drift_mv']['pu1']:.1f} / {nc['drift_mv']['pu1']:.1f} |")
    L += ["", "The drift law is calibrated at one point and extrapolated; a life far beyond the profile's",
          "says only that the read margin is not what ends it.", ""]
    out.write_text("\n".join(L))
    # the plot's data, in the folder above the tables
    series = {"where": _where(w), "years": list(ag.POINTS_YEARS),
              "static": [point(w, y, "static")["rsnm"]["m5s"] for y in ag.POINTS_YEARS],
              "toggled": [point(w, y, "toggled")["rsnm"]["m5s"] for y in ag.POINTS_YEARS]}
    (paths[0].parent.parent / "plot.json").write_text(json.dumps(series, indent=1))
    print(f"aging report: {out}", flush=True)
    return 0
