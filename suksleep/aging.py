"""Aging over a mission profile: the model's second mode.

A device j under bias-temperature stress drifts as a power law of its equivalent stress time,
referred to the calibration point (V0, T0):

    dVth_j = D_j * t_eq_j^n
    t_eq_j = sum_i duty_ij * t_i * AF_i^(1/n)
    AF_i   = exp(beta (V_i - V0)) * exp(-(Ea / k) (1 / T_i - 1 / T0))

    n      1/6, the time exponent of the drift
    D_j    set so that DC stress at V0 = 1.98 V, T0 = 125 C for 1e6 s gives the specification's
           drifts: pull-up |Vth| 110 mV, pull-down Vth 125 mV (the pass gate, an nfet of the same
           gate stack, takes the pull-down's)
    AF_i   the drift's acceleration at a fixed time in phase i, so one phase of acceleration AF
           gives AF times the drift of the same time at (V0, T0), and a phase split in two
           gives what it gave whole
    V_i    the stressed gate's voltage: the phase's VDD while active; while asleep the clamped
           VVDD of a hold operating point at the phase's VDD and temperature; nothing while off
    duty   static data (Q held at 1): 1 for the pull-up on the 1 side and the pull-down on the
           0 side, the word line's duty for the pass gate on the 0 side, 0 for the other three;
           toggled data: half of each, on both halves

Statistical aging: trap numbers are Poisson, so a device's shift adds variance in proportion
to its mean (Asenov, Brown and Cheng, "Statistical aspects of NBTI/PBTI and impact on SRAM
yield", Section III):

    sigma_j^2(t) = sigma_mismatch,j^2 + eta_j * dVth_j(t),    eta_j = k_trap * q / (Cox W_j L_j)

The margins at a point of life come from the cell with the mean drifts applied (the nominal
cell's butterfly or write sweeps) and the sensitivities of that aged cell from its own runs,
with the devices' spread sigma_j(t) (suksleep.model).

`python3 -m suksleep.aging bench` is signoff's command bench `aging`: the read SNM at the end of
the profile for static and toggled data at the run's corner and temperature, each phase's
stress voltage and equivalent time. `python3 -m suksleep.aging table RUN OUT` runs the whole
table (every point of life, read, write and hold, the combined yield) on the header and netlist
that a run of that bench left in RUN; `report` writes docs/aging.md from the tables.
"""
from __future__ import annotations

import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from suksleep import model as md
from suksleep.measure import MeasureError

# ---- the drift law ---------------------------------------------------------------------------

N_TIME = 1.0 / 6.0
V_REF = 1.98                 # V, calibration supply
T_REF_C = 125.0              # C, calibration temperature
T_CAL_S = 1e6                # s of DC stress that give the specification's drifts
DRIFT_CAL_MV = {"pu": 110.0, "pd": 125.0, "pg": 125.0}
K_BOLTZMANN_EV = 8.617333e-5
Q_E = 1.602177e-19
EPS0 = 8.854188e-12

# Assumptions of the project, not of the kit (the kit has no aging model):
# BETA, the drift's voltage acceleration at a fixed time. In thin SiON the drift grows as about
# the third to fourth power of the oxide field; exp(beta V) with 2 /V is the fourth power's slope
# near 1.8 V (4 / 1.8 V = 2.2 /V), so it does not flatter a phase at low supply.
BETA_PER_V = 2.0
# EA, the drift's activation energy at a fixed time. The drift of BTI at a fixed time rises only
# gently with heat, of order 0.1 eV; with n = 1/6 that is a lifetime activation of EA / n = 0.6 eV.
EA_EV = 0.10
# K_TRAP, how much more a trap-number spread widens the shift than equal charges would: about 2
# for traps whose impact spreads exponentially; the paper's own distributions suggest more.
K_TRAP = 2.0

YEAR_H = 8766.0
POINTS_YEARS = (0, 1, 3, 5, 10, 15)
MODES = ("active", "sleep", "off")

PROFILE = Path("suksleep/mission_profile.toml")


def kelvin(temp_c: float) -> float:
    return temp_c + 273.15


def acceleration(v: float, temp_c: float) -> float:
    """AF: the drift at a fixed time at (v, temp_c) over that at (V_REF, T_REF_C)."""
    return (math.exp(BETA_PER_V * (v - V_REF))
            * math.exp(-(EA_EV / K_BOLTZMANN_EV) * (1.0 / kelvin(temp_c) - 1.0 / kelvin(T_REF_C))))


def drift_coefficient(role: str) -> float:
    """D_j (mV / s^n): the role's calibrated drift after T_CAL_S at the reference."""
    try:
        return DRIFT_CAL_MV[role] / T_CAL_S ** N_TIME
    except KeyError:
        raise MeasureError(f"no drift for a device of role {role!r}") from None


def drift_mv(role: str, t_eq_s: float) -> float:
    if t_eq_s < 0:
        raise MeasureError(f"a negative equivalent time, {t_eq_s} s")
    return drift_coefficient(role) * t_eq_s ** N_TIME


def eta_v(w_um: float, l_um: float, tox_m: float, eps_ox: float = 3.9) -> float:
    """eta_j (V): k_trap times one trapped charge's shift, q / (Cox W L)."""
    cox = eps_ox * EPS0 / tox_m
    return K_TRAP * Q_E / (cox * w_um * l_um * 1e-12)


def aged_sigma(sigma_mm_v: float, eta: float, dvth_v: float) -> float:
    return math.sqrt(sigma_mm_v ** 2 + eta * max(dvth_v, 0.0))


# ---- the mission profile -------------------------------------------------------------------------

@dataclass
class Phase:
    name: str
    mode: str
    hours: float
    vdd: float
    temp: float
    reads_per_s: float = 0.0


@dataclass
class Profile:
    title: str
    years: float
    wl_high_ns: float
    rows: int
    phases: list[Phase] = field(default_factory=list)

    def scaled(self, years: float) -> "Profile":
        """The same mix of phases over `years` instead of the whole life."""
        f = years / self.years
        return Profile(self.title, years, self.wl_high_ns, self.rows,
                       [Phase(p.name, p.mode, p.hours * f, p.vdd, p.temp, p.reads_per_s) for p in self.phases])


def _number(d: dict, key: str, where: str) -> float:
    if key not in d:
        raise MeasureError(f"{where}: no {key}")
    v = d[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise MeasureError(f"{where}: {key} = {v!r} is not a number")
    return float(v)


def load_profile(path: str | Path) -> Profile:
    """A mission profile from its TOML file; anything missing, unknown or out of range fails."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such profile") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise MeasureError(f"{path}: not a TOML profile ({e})") from None
    unknown = set(data) - {"title", "years", "wl_high_ns", "rows", "phase"}
    if unknown:
        raise MeasureError(f"{path}: unknown keys {sorted(unknown)}")
    years = _number(data, "years", str(path))
    wl = _number(data, "wl_high_ns", str(path))
    rows = _number(data, "rows", str(path))
    if years <= 0 or wl <= 0 or rows < 1 or rows != int(rows):
        raise MeasureError(f"{path}: years, wl_high_ns and rows must be positive (rows whole)")
    phases = []
    for i, ph in enumerate(data.get("phase", [])):
        where = f"{path}: phase {i + 1}"
        if not isinstance(ph, dict):
            raise MeasureError(f"{where}: not a table")
        unknown = set(ph) - {"name", "mode", "hours", "vdd", "temp", "reads_per_s"}
        if unknown:
            raise MeasureError(f"{where}: unknown keys {sorted(unknown)}")
        mode = ph.get("mode")
        if mode not in MODES:
            raise MeasureError(f"{where}: mode {mode!r} is none of {', '.join(MODES)}")
        p = Phase(str(ph.get("name", f"phase {i + 1}")), mode, _number(ph, "hours", where),
                  _number(ph, "vdd", where), _number(ph, "temp", where),
                  _number(ph, "reads_per_s", where) if mode == "active" else 0.0)
        if p.hours < 0 or p.reads_per_s < 0:
            raise MeasureError(f"{where}: negative hours or reads")
        if mode != "off" and not (1.62 - 1e-9 <= p.vdd <= 1.98 + 1e-9):
            raise MeasureError(f"{where}: VDD {p.vdd} V outside 1.62 to 1.98 V")
        if not -40.0 <= p.temp <= 125.0:
            raise MeasureError(f"{where}: {p.temp} C outside -40 to 125 C")
        phases.append(p)
    if not phases:
        raise MeasureError(f"{path}: no phases")
    total = sum(p.hours for p in phases)
    if abs(total - years * YEAR_H) > 1e-6 * years * YEAR_H:
        raise MeasureError(f"{path}: the phases add to {total:g} h, not the {years:g} years' {years * YEAR_H:g} h")
    return Profile(str(data.get("title", path.stem)), years, wl, int(rows), phases)


# ---- stress of each device -------------------------------------------------------------------------

STATIC_DUTY = {"pu1": 1.0, "pd2": 1.0}      # Q held at 1; pg2 at the word line's duty
TOGGLED_DUTY = {"pu1": 0.5, "pu2": 0.5, "pd1": 0.5, "pd2": 0.5}


def wl_duty(profile: Profile, phase: Phase) -> float:
    """One row's word line is high for wl_high_ns in one read of `rows`."""
    return min(phase.reads_per_s * profile.wl_high_ns * 1e-9 / profile.rows, 1.0)


def equivalent_times(profile: Profile, stress_v: list[float], data: str) -> dict[str, float]:
    """t_eq_j (s) of each stressed device key, for static or toggled data; stress_v[i] is phase
    i's cell supply (ignored for an off phase)."""
    if len(stress_v) != len(profile.phases):
        raise MeasureError(f"{len(stress_v)} stress voltages for {len(profile.phases)} phases")
    if data == "static":
        hold, pg = STATIC_DUTY, {"pg2": 1.0}
    elif data == "toggled":
        hold, pg = TOGGLED_DUTY, {"pg1": 0.5, "pg2": 0.5}
    else:
        raise MeasureError(f"data {data!r}: neither static nor toggled")
    t_eq = {k: 0.0 for k in (*hold, *pg)}
    for ph, v in zip(profile.phases, stress_v):
        if ph.mode == "off" or ph.hours == 0:
            continue
        seconds = ph.hours * 3600.0
        w = acceleration(v, ph.temp) ** (1.0 / N_TIME)
        for k, duty in hold.items():
            t_eq[k] += duty * seconds * w
        if ph.mode == "active":
            # a pass gate is stressed only while its word line is at VDD
            wp = acceleration(ph.vdd, ph.temp) ** (1.0 / N_TIME)
            for k, duty in pg.items():
                t_eq[k] += duty * wl_duty(profile, ph) * seconds * wp
    return t_eq


def drifts_mv(t_eq: dict[str, float]) -> dict[str, float]:
    return {k: drift_mv(k[:2], t) for k, t in t_eq.items()}


def delvto_shifts(drift: dict[str, float]) -> dict[str, float]:
    """The kit's delvto (V) for each drift: |Vth| up is a negative delvto on a pfet."""
    return {k: (-1.0 if k.startswith("pu") else 1.0) * mv * 1e-3 for k, mv in drift.items()}


def phase_stress(profile: Profile, clamp: dict[tuple[float, float], float], clamped: bool = True) -> list[float]:
    """Each phase's cell supply: VDD while active, VVDD_clamp at (VDD, temp) while asleep (VDD
    when clamped is False, as if the column stayed on its supply), 0 while off."""
    out = []
    for ph in profile.phases:
        if ph.mode == "active":
            out.append(ph.vdd)
        elif ph.mode == "sleep":
            if not clamped:
                out.append(ph.vdd)
            elif (ph.vdd, ph.temp) not in clamp:
                raise MeasureError(f"phase {ph.name}: no clamp level at {ph.vdd} V, {ph.temp} C")
            else:
                out.append(clamp[(ph.vdd, ph.temp)])
        else:
            out.append(0.0)
    return out


def sleep_points(profile: Profile) -> list[tuple[float, float]]:
    return sorted({(p.vdd, p.temp) for p in profile.phases if p.mode == "sleep" and p.hours > 0})


# ---- the kit's oxide -----------------------------------------------------------------------------

def kit_tox(model: str, kit: Path | None = None) -> tuple[float, float]:
    """(toxe, epsrox) of the first BSIM4 card inside the kit's subcircuit `model`."""
    body = md.kit_subckt(model, kit or md.kit_dir())
    t = re.search(r"\btoxe\s*=\s*([0-9.eE+-]+)", body)
    e = re.search(r"\bepsrox\s*=\s*([0-9.eE+-]+)", body)
    if not t:
        raise MeasureError(f"{model}: no toxe in the kit's card")
    return float(t.group(1)), float(e.group(1)) if e else 3.9


# ---- runs on the cell -------------------------------------------------------------------------------

def header_at(text: str, vdd: float, temp: float) -> str:
    """signoff's header with its supply and temperature replaced."""
    t_lines = re.findall(r"^\.temp\s+\S+\s*$", text, re.M | re.I)
    v_lines = re.findall(r"^\.param\s+vdd\s*=\s*\S+\s*$", text, re.M | re.I)
    if len(t_lines) != 1 or len(v_lines) != 1:
        raise MeasureError("the header has not exactly one .temp and one .param vdd")
    text = re.sub(r"^\.temp\s+\S+\s*$", f".temp {temp!r}", text, flags=re.M | re.I)
    return re.sub(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd!r}", text, flags=re.M | re.I)


@dataclass
class Cell:
    """The model bench's cell in one run folder, at the header's corner."""
    d: Path
    header: str
    netlist: str
    fixture: str
    devs: dict
    sigma: dict
    eta: dict

    @classmethod
    def load(cls, d: Path, header: str, netlist: str) -> "Cell":
        root = Path.cwd()
        src = root / "benches" / "lib" / "cell_fixture.spice"
        if not src.is_file():
            raise MeasureError(f"{src}: missing (run from the project's root)")
        mf = md.header_param(header, "mismatch_factor")
        if md.header_param(header, "mc_mm_switch") != 0.0:
            raise MeasureError("the aging mode runs with mismatch off (its spread is the model's)")
        devs = md.cell_devices(netlist)
        sigma = {k: md.kit_vth_sigma(dv.model, dv.w, dv.l, dv.mult, mf) for k, dv in devs.items()}
        eta = {}
        for k, dv in devs.items():
            tox, eps = kit_tox(dv.model)
            eta[k] = eta_v(dv.w * dv.mult, dv.l, tox, eps)
        return cls(d, header, netlist, src.read_text().replace("$ROOT", str(root)), devs, sigma, eta)

    def clamp_levels(self, points: list[tuple[float, float]]) -> dict[tuple[float, float], float]:
        out = {}
        base = Path(self.header).read_text()
        for i, (v, t) in enumerate(points):
            h = self.d / f"header_sleep{i}.spice"
            h.write_text(header_at(base, v, t))
            out[(v, t)] = md.clamp_level(self.d, f"clamp_sleep{i}", str(h.resolve()), self.netlist)
        return out

    def margins(self, name: str, shifts: dict[str, float], drift: dict[str, float],
                kinds: tuple[str, ...], hold_v: float | None = None,
                misses: dict[str, str] | None = None) -> dict[str, md.Margin]:
        """Read, write and hold margins of the cell aged by `shifts` (delvto, V), each device's
        spread widened by its drift (mV); one ngspice run each. With `misses`, a margin whose run
        fails is left out and its reason recorded there; without, the failure is raised."""
        keys = md.shift_keys(self.devs, shifts)
        sig_t = {k: aged_sigma(self.sigma[k], self.eta[k], drift.get(k, 0.0) * 1e-3) for k in self.devs}
        out = {}
        for kind, key in (("read", "rsnm"), ("write", "wm"), ("hold", "hsnm")):
            if kind not in kinds:
                continue
            tag = f"{name}{kind[0]}"
            runs = md.shifted_runs(tag, "write" if kind == "write" else "read", shifts, keys, self.sigma)
            if kind == "hold":
                if hold_v is None:
                    raise MeasureError("a hold margin without its clamp level")
                fixture = md.hold_fixture(hold_v)
            else:
                fixture = self.fixture
            try:
                md.run_ngspice(self.d, tag, md.deck(self.header, self.netlist, fixture, self.devs, runs))
                out[key] = md.margin_of(self.d, runs, tag, runs[0][1], self.devs, self.sigma, sig_t)[0]
            except MeasureError as e:
                if misses is None:
                    raise
                misses[key] = str(e)
        return out


def aged_state(profile: Profile, stress_v: list[float], data: str) -> tuple[dict, dict, dict]:
    t_eq = equivalent_times(profile, stress_v, data)
    drift = drifts_mv(t_eq)
    return t_eq, drift, delvto_shifts(drift)


# ---- signoff's command bench -------------------------------------------------------------------------

def _env() -> tuple[Path, str, str]:
    env = {k: os.environ.get(f"SIGNOFF_{k}") for k in ("DIR", "HEADER", "NETLIST")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise MeasureError(f"SIGNOFF_{missing[0]} is not set")
    return Path(env["DIR"]), env["HEADER"], env["NETLIST"]


def print_phases(profile: Profile, stress_v: list[float], t_eq_phase: list[float]) -> None:
    for i, (ph, v, t) in enumerate(zip(profile.phases, stress_v, t_eq_phase), 1):
        print(f"phase{i}_stress_v = {v:.4f}")
        print(f"phase{i}_teq_s = {t:.4g}")


def phase_teq(profile: Profile, stress_v: list[float]) -> list[float]:
    """Each phase's share of the stored-1 pull-up's equivalent time (static data), in s."""
    out = []
    for ph, v in zip(profile.phases, stress_v):
        one = Profile(profile.title, profile.years, profile.wl_high_ns, profile.rows, [ph])
        out.append(equivalent_times(one, [v], "static")["pu1"])
    return out


def bench() -> int:
    d, header, netlist = _env()
    profile = load_profile(PROFILE)
    cell = Cell.load(d, header, netlist)
    clamp = cell.clamp_levels(sleep_points(profile))
    stress_v = phase_stress(profile, clamp)
    print_phases(profile, stress_v, phase_teq(profile, stress_v))
    for data, name in (("static", "eol"), ("toggled", "eol_toggled")):
        t_eq, drift, shifts = aged_state(profile, stress_v, data)
        for k in sorted(drift):
            print(f"{name}_dvth_{k}_mv = {drift[k]:.2f}")
        m = cell.margins(name, shifts, drift, ("read",))["rsnm"]
        print(f"{name}_rsnm_mean_mv = {m.mean * 1e3:.2f}")
        print(f"{name}_rsnm_sigma_mv = {m.sigma * 1e3:.3f}")
        print(f"{name}_rsnm_m5s_mv = {m.m5s * 1e3:.2f}")
    return 0


def main(argv: list[str]) -> int:
    try:
        if argv == ["bench"]:
            return bench()
        if len(argv) == 3 and argv[0] == "table":
            from suksleep import aging_table
            return aging_table.table(Path(argv[1]), Path(argv[2]))
        if len(argv) >= 3 and argv[0] == "report":
            from suksleep import aging_table
            return aging_table.report([Path(a) for a in argv[1:-1]], Path(argv[-1]))
    except (MeasureError, OSError) as e:
        print(f"suksleep.aging: {e}", file=sys.stderr)
        return 1
    print("usage: python3 -m suksleep.aging bench | table RUN_DIR OUT_DIR | report TABLE.json... OUT.md",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
