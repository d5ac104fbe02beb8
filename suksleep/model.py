"""The bit cell's margin-and-yield model.

Each lobe k of the butterfly (and each side of the write margin) is linear in the threshold
shifts of the cell's six transistors:

    lobe_k = SNM0_k + sum_j S_kj * dVth_j,        dVth_j ~ N(0, sigma_j), independent

    SNM0_k   the lobe of the nominal cell (mismatch off), from a butterfly at the corner
    S_kj     d lobe_k / d Vth_j, from the same butterfly with device j's Vth moved by
             +sigma_j and by -sigma_j (central difference); the cell's mirror symmetry gives
             the other half's sensitivities from the first half's, lobes exchanged
    sigma_j  the kit's own mismatch expression for device j's W and L (kit_vth_sigma)

So each lobe is normal, with mean SNM0_k, variance sum_j S_kj^2 sigma_j^2, and covariance
sum_j S_1j S_2j sigma_j^2 between the two. The margin is the smaller lobe; its mean and sigma
follow from Clark's moments of the smaller of two correlated normals (min_of_two), and the
probability that a cell falls below a threshold t from the joint normal (p_below). The yield of
the macro's 272 cells (256 in the array, 16 in the replica column) at t is (1 - p_below)^272.

Read SNM: WL high, bit lines at the precharge level, the cell behind its closed header (the cell
bench's circuit, benches/lib/cell_fixture.spice). Write margin: the same cell, one bit line swept
down with the other held (the cell bench's sweep), each side's flip point; the margin is the
smaller side. The aged read SNM (the specification's stretch row): pull-up |Vth| raised 110 mV
and pull-down Vth raised 125 mV on the devices that a stored value stresses (static data: the
pull-up on the 1 side and the pull-down on the 0 side), then the same model around that aged
cell, whose sensitivities come from its own runs of all six devices, since the shift breaks the
mirror. Data that toggles ages both halves alike; that case (both halves shifted, the cell still
mirrored) is printed beside it as aged_toggled_rsnm.

`python3 -m suksleep.model bench` is signoff's command bench `model` (signoff/parts/model.toml):
ngspice runs in $SIGNOFF_DIR from $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The nominal run prints
the model's figures: read SNM, write margin, hold SNM at its own column's clamped supply, the aged
read SNM for both kinds of data, and the combined yield. A mismatch sample runs none of the
model. The model's read-SNM mean is held against the cell bench's 200-sample mean at the same
corner (a goal a corner), so a sample measures only the aged row's figure: its own cell with the
static-data shifts added to its draw, whose read SNM (aged_rsnm_sample_mv) is the transistors'
side of aged_rsnm_mc_mean, against the nominal run's aged_rsnm_mean_mv. The rows' corners (ss)
decide where samples run; a sample at another corner (`signoff sim ... --corner tt` without
--samples 0) measures the same aged cell there, whose model counterpart every nominal run prints.
"""
from __future__ import annotations

import functools
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from suksleep.measure import MeasureError, check_log, read_curve, read_wrdata, flip_point, snm_lobes

N_CELLS = 272          # 16 x 16 array and the 16 cells of the replica column
N_ARRAY = 256          # the array alone, for the combined yield
LIMITS_MV = {"rsnm": 50.0, "wm": 150.0, "hsnm": 80.0}   # the specification's margins, for the yield
AGED_PU_MV = 110.0     # pull-up |Vth| raised (aged read SNM)
AGED_PD_MV = 125.0     # pull-down Vth raised


# ---- normal arithmetic ------------------------------------------------------------------------

def phi(x: float) -> float:
    """Standard normal density."""
    return math.exp(-0.5 * x * x) / math.sqrt(2.0 * math.pi)


def Phi(x: float) -> float:
    """Standard normal distribution function, accurate in both tails."""
    return 0.5 * math.erfc(-x / math.sqrt(2.0))


@dataclass
class Normal2:
    """Two jointly normal lobes."""
    mu1: float
    s1: float
    mu2: float
    s2: float
    rho: float


def lobes_normal(snm0: tuple[float, float], sens: dict[str, tuple[float, float]],
                 sigma: dict[str, float]) -> Normal2:
    """The two lobes' means, sigmas and correlation from the nominal lobes, the sensitivities
    S_kj (per device j, one for each lobe) and the devices' threshold sigmas."""
    if set(sens) != set(sigma):
        raise MeasureError(f"sensitivities for {sorted(sens)} but sigmas for {sorted(sigma)}")
    v1 = sum(sens[j][0] ** 2 * sigma[j] ** 2 for j in sens)
    v2 = sum(sens[j][1] ** 2 * sigma[j] ** 2 for j in sens)
    c12 = sum(sens[j][0] * sens[j][1] * sigma[j] ** 2 for j in sens)
    s1, s2 = math.sqrt(v1), math.sqrt(v2)
    rho = c12 / (s1 * s2) if s1 > 0 and s2 > 0 else 0.0
    return Normal2(snm0[0], s1, snm0[1], s2, max(-1.0, min(1.0, rho)))


def min_of_two(n: Normal2) -> tuple[float, float]:
    """Mean and sigma of min(X1, X2) for jointly normal X1, X2 (Clark, 1961, "The greatest of a
    finite set of random variables"): with theta^2 = s1^2 + s2^2 - 2 rho s1 s2 and
    a = (mu1 - mu2) / theta,
        E[max]   = mu1 Phi(a) + mu2 Phi(-a) + theta phi(a)
        E[max^2] = (mu1^2 + s1^2) Phi(a) + (mu2^2 + s2^2) Phi(-a) + (mu1 + mu2) theta phi(a)
    and min = X1 + X2 - max, min^2 = X1^2 + X2^2 - max^2."""
    theta2 = n.s1 ** 2 + n.s2 ** 2 - 2.0 * n.rho * n.s1 * n.s2
    if theta2 <= 1e-18 * max(n.s1 ** 2 + n.s2 ** 2, 1e-30):
        # X1 - X2 is (nearly) a constant: the smaller is always the same one
        return (n.mu1, n.s1) if n.mu1 <= n.mu2 else (n.mu2, n.s2)
    theta = math.sqrt(theta2)
    a = (n.mu1 - n.mu2) / theta
    e_max = n.mu1 * Phi(a) + n.mu2 * Phi(-a) + theta * phi(a)
    e_max2 = ((n.mu1 ** 2 + n.s1 ** 2) * Phi(a) + (n.mu2 ** 2 + n.s2 ** 2) * Phi(-a)
              + (n.mu1 + n.mu2) * theta * phi(a))
    e_min = n.mu1 + n.mu2 - e_max
    e_min2 = n.mu1 ** 2 + n.s1 ** 2 + n.mu2 ** 2 + n.s2 ** 2 - e_max2
    return e_min, math.sqrt(max(e_min2 - e_min ** 2, 0.0))


def p_below(n: Normal2, t: float, points: int = 4001) -> float:
    """P(min(X1, X2) < t) = P(X1 < t) + P(X2 < t) - P(X1 < t, X2 < t); the joint term is the
    integral over X1 < t of X1's density times P(X2 < t | X1), X2 given X1 being normal with mean
    mu2 + rho s2 (x - mu1) / s1 and sigma s2 sqrt(1 - rho^2)."""
    if n.s1 <= 0 or n.s2 <= 0:
        raise MeasureError("a lobe without spread: no probability to compute")
    z_t = (t - n.mu1) / n.s1
    p1, p2 = Phi(z_t), Phi((t - n.mu2) / n.s2)
    if 1.0 - n.rho ** 2 < 1e-9:
        # X2 = mu2 +- s2 z is fixed by X1 = mu1 + s1 z: the joint term is a single normal's
        z2 = (t - n.mu2) / n.s2
        joint = Phi(min(z_t, z2)) if n.rho > 0 else max(0.0, Phi(z_t) - Phi(-z2))
        return min(max(p1 + p2 - joint, 0.0), 1.0)
    z = np.linspace(z_t - 12.0, z_t, points)
    s_c = n.s2 * math.sqrt(max(1.0 - n.rho ** 2, 1e-12))
    m_c = n.mu2 + n.rho * n.s2 * z
    f = np.array([phi(zi) * Phi((t - mi) / s_c) for zi, mi in zip(z, m_c)])
    joint = float(np.sum(0.5 * (f[1:] + f[:-1]) * np.diff(z)))
    return min(max(p1 + p2 - joint, 0.0), 1.0)


def yield_of(p_cell: float, cells: int = N_CELLS) -> float:
    """Share of macros whose every cell holds: (1 - p)^cells."""
    if not 0.0 <= p_cell <= 1.0:
        raise MeasureError(f"a cell's probability of failing, {p_cell}, is not a probability")
    return math.exp(cells * math.log1p(-p_cell)) if p_cell < 1.0 else 0.0


@dataclass
class Margin:
    mean: float
    sigma: float
    m5s: float
    lobes: Normal2


def margin(snm0: tuple[float, float], sens: dict[str, tuple[float, float]],
           sigma: dict[str, float]) -> Margin:
    n = lobes_normal(snm0, sens, sigma)
    mean, sd = min_of_two(n)
    return Margin(mean, sd, mean - 5.0 * sd, n)


# ---- the kit's mismatch expression ------------------------------------------------------------

KIT_MODELS = Path("sky130A/libs.tech/combined/continuous")


def kit_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    d = Path(root) / KIT_MODELS
    if not d.is_dir():
        raise MeasureError(f"{d}: missing")
    return d


def _spice_lines(path: Path) -> list[str]:
    """The file's lines with '+' continuations joined, comments dropped, lower case."""
    return _spice_lines_text(path.read_text(errors="replace"))


def _spice_lines_text(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip().lower()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


_ASSIGN = re.compile(r"([a-z_][a-z0-9_]*)\s*=\s*('[^']*'|\{[^}]*\}|\S+)")


def _assignments(text: str) -> dict[str, str]:
    return {m.group(1): m.group(2).strip("{}'") for m in _ASSIGN.finditer(text)}


@functools.lru_cache(maxsize=None)
def kit_subckt(model: str, kit: Path | None = None) -> str:
    """The text (lower case) of the subcircuit `model` in the kit's continuous fet models."""
    kit = kit or kit_dir()
    text = (kit / "models_fet.spice").read_text(errors="replace").lower()
    m = re.search(rf"^\.subckt\s+{re.escape(model.lower())}\s", text, re.M)
    if not m:
        raise MeasureError(f"{model}: no such subcircuit in the kit's models")
    end = text.find("\n.ends", m.start())
    return text[m.start():end if end > 0 else len(text)]


@functools.lru_cache(maxsize=None)
def kit_mismatch_terms(model: str, kit: Path | None = None) -> tuple[dict[str, str], str, dict[str, float]]:
    """From the kit's continuous models: the subcircuit `model`'s own parameters, its device's
    delvto expression, and the global mismatch coefficients (sw_mm_*)."""
    kit = kit or kit_dir()
    lines = _spice_lines_text(kit_subckt(model, kit) + "\n.ends\n")
    i0 = 0
    params: dict[str, str] = {}
    delvto = None
    for s in lines[i0 + 1:]:
        if s.startswith(".ends"):
            break
        if s.startswith(".param"):
            params.update(_assignments(s[len(".param"):]))
        elif s.startswith("m"):
            a = _assignments(s)
            if "delvto" in a:
                delvto = a["delvto"]
    if delvto is None:
        raise MeasureError(f"{model}: no delvto in the kit's subcircuit")
    glob: dict[str, float] = {}
    for s in _spice_lines(kit / "models_global.spice"):
        for name, val in _assignments(s).items():
            if name.startswith("sw_mm_"):
                try:
                    glob[name] = float(val)
                except ValueError:
                    pass
    return params, delvto, glob


def _eval(expr: str, names: dict[str, float], params: dict[str, str], depth: int = 0) -> float:
    if depth > 8:
        raise MeasureError(f"kit expression nests too deep: {expr}")
    py = re.sub(r"agauss\s*\([^)]*\)", "__agauss", expr)

    class Scope(dict):
        def __missing__(self, key):
            if key in params:
                return _eval(params[key], names, params, depth + 1)
            # the corner's own shifts and every other term: they do not multiply AGAUSS, so
            # they drop out of the difference that kit_vth_sigma takes
            return 0.0

    scope = Scope(names)
    scope["sqrt"] = math.sqrt
    try:
        return float(eval(py, {"__builtins__": {}}, scope))
    except (SyntaxError, TypeError, ZeroDivisionError, NameError) as e:
        raise MeasureError(f"kit expression not understood: {expr} ({e})") from None


def kit_vth_sigma(model: str, w: float, l: float, mult: float = 1.0,
                  mismatch_factor: float = 1.0, kit: Path | None = None) -> float:
    """Sigma of a device's threshold shift (V) by the kit's own expression: the device's delvto
    with its AGAUSS draw at 1 less the same at 0, so that the geometry factors that multiply the
    draw (the nfet's) count and those that don't (the pfet's) don't."""
    params, delvto, glob = kit_mismatch_terms(model, kit)
    mm = [k for k in glob if k in delvto or any(k in p for p in params.values())]
    if not mm:
        raise MeasureError(f"{model}: its delvto names no sw_mm_ coefficient")
    names = dict(glob, l=l, w=w, mult=mult, mismatch_factor=mismatch_factor, mc_mm_switch=1.0)
    hi = _eval(delvto, dict(names, __agauss=1.0), params)
    lo = _eval(delvto, dict(names, __agauss=0.0), params)
    return abs(hi - lo)


# ---- the cell -----------------------------------------------------------------------------------

@dataclass
class Device:
    name: str      # instance name in the bitcell subcircuit, lower case (xmpd1)
    model: str     # sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8
    role: str      # pg, pd, pu
    side: int      # 1: its drain is Q (the pass gate: its source), 2: QB
    w: float
    l: float
    mult: float

    @property
    def key(self) -> str:
        return f"{self.role}{self.side}"

    def probe(self, inst: str = "xc") -> str:
        return f"@m.{inst}.{self.name}.m{self.model}[delvto]"


def cell_devices(netlist: str, subckt: str = "bitcell") -> dict[str, Device]:
    """The six transistors of the bit cell from signoff's netlist, by role and side: pass gate
    (gate on WL, between a bit line and a storage node), pull-down (nfet, drain on a storage
    node, source on VSS), pull-up (pfet)."""
    lines = _spice_lines(Path(netlist))
    try:
        i0 = next(i for i, s in enumerate(lines) if s.split()[:2] == [".subckt", subckt])
    except StopIteration:
        raise MeasureError(f"{netlist}: no .subckt {subckt}") from None
    ports = lines[i0].split()[2:]
    if len(ports) != 6:
        raise MeasureError(f"{netlist}: {subckt} has ports {ports}, expected BL BLB WL VVDD VDD VSS")
    bl, blb, wl, _vvdd, _vdd, vss = ports
    devs: dict[str, Device] = {}
    for s in lines[i0 + 1:]:
        if s.startswith(".ends"):
            break
        f = s.split()
        if not f[0].startswith("x") or len(f) < 6:
            continue
        d, g, src, _b, model = f[1:6]
        a = _assignments(s)
        try:
            w, l = float(a["w"]), float(a["l"])
            mult = float(a.get("mult", "1")) * float(a.get("m", "1"))
        except (KeyError, ValueError):
            raise MeasureError(f"{netlist}: {f[0]} without a numeric w and l") from None
        if float(a.get("nf", "1")) != 1:
            raise MeasureError(f"{netlist}: {f[0]} has nf != 1, which the model does not handle")
        if g == wl:
            role, node = "pg", ({d, src} - {bl, blb}).pop() if len({d, src} - {bl, blb}) == 1 else None
        elif "nfet" in model and src == vss:
            role, node = "pd", d
        elif "pfet" in model:
            role, node = "pu", d
        else:
            raise MeasureError(f"{netlist}: {f[0]} has no role in a 6T cell")
        if node not in ("q", "qb"):
            raise MeasureError(f"{netlist}: {f[0]} does not reach Q or QB")
        dev = Device(f[0], model, role, 1 if node == "q" else 2, w, l, mult)
        if dev.key in devs:
            raise MeasureError(f"{netlist}: two devices as {dev.key}")
        devs[dev.key] = dev
    if sorted(devs) != ["pd1", "pd2", "pg1", "pg2", "pu1", "pu2"]:
        raise MeasureError(f"{netlist}: found {sorted(devs)}, not the six devices of a 6T cell")
    return devs


def mirrored(devs: dict[str, Device]) -> bool:
    """True when each device's mirror (other side, same role) has the same model and size."""
    return all((devs[f"{r}1"].model, devs[f"{r}1"].w, devs[f"{r}1"].l, devs[f"{r}1"].mult)
               == (devs[f"{r}2"].model, devs[f"{r}2"].w, devs[f"{r}2"].l, devs[f"{r}2"].mult)
               for r in ("pg", "pd", "pu"))


# ---- the deck -------------------------------------------------------------------------------------

def _butterfly(tag: str, step: str = "5m") -> str:
    """The cell bench's butterfly: Q forced along 0..vdd with QB read, then the other way."""
    return (f"alter rfq = 1e-3\ndc vfq 0 $&vddc {step}\nwrdata {tag}_q.dat v(xc.q) v(xc.qb)\n"
            f"alter rfq = 1e15\nalter rfqb = 1e-3\ndc vfqb 0 $&vddc {step}\n"
            f"wrdata {tag}_qb.dat v(xc.qb) v(xc.q)\nalter rfqb = 1e15\n")


def _set_shifts(devs: dict[str, Device], shifts: dict[str, float]) -> str:
    """Control lines that set each named device's delvto to its nominal value plus a shift (V);
    the nominal values are read once, after the reset to mismatch off, into nom_<key>."""
    return "".join(f"let dv = $nom_{k} + {v!r}\nalter {devs[k].probe()} = $&dv\n"
                   for k, v in shifts.items())


def _write_sweeps(tag: str, devs: dict[str, Device], shifts: dict[str, float]) -> str:
    """The cell bench's two write sweeps, each after a reset that picks the nodeset's state; the
    reset drops every alter, so the shifts are set again after it."""
    s = shifts or {}
    return ("alterparam ns = 1\nreset\n" + _set_shifts(devs, s)
            + f"dc vbl $&vddc 0 -2m\nwrdata {tag}_wl.dat v(bl) v(xc.q) v(xc.qb)\n"
            + "alterparam ns = 0\nreset\n" + _set_shifts(devs, s)
            + f"dc vblb $&vddc 0 -2m\nwrdata {tag}_wr.dat v(blb) v(xc.qb) v(xc.q)\n"
            + "alterparam ns = 1\nreset\n")


def shifted_runs(prefix: str, kind: str, base: dict[str, float], keys: list[str],
                 sigma: dict[str, float]) -> list[tuple[str, str, dict[str, float]]]:
    """A cell with threshold shifts `base` (V), then the same with each of `keys` moved by
    +sigma and -sigma more: the runs of one margin and its sensitivities."""
    runs = [(f"{prefix}nom", kind, dict(base))]
    runs += [(f"{prefix}{k}{'p' if s > 0 else 'm'}", kind, dict(base, **{k: base.get(k, 0.0) + s * sigma[k]}))
             for k in keys for s in (1, -1)]
    return runs


def shift_keys(devs: dict[str, Device], base: dict[str, float]) -> list[str]:
    """The devices whose sensitivities are run: the first half's when the cell and its shifts are
    mirror images, all six when not."""
    same = all(abs(base.get(f"{r}1", 0.0) - base.get(f"{r}2", 0.0)) < 1e-12 for r in ("pg", "pd", "pu"))
    return ["pg1", "pd1", "pu1"] if mirrored(devs) and same else sorted(devs)


def plan(devs: dict[str, Device], sigma: dict[str, float]) -> list[tuple[str, str, dict[str, float]]]:
    """The nominal run's runs: (tag, kind, shifts). kind: read (a butterfly) or write (two
    sweeps). Prefixes: none for the read SNM, w the write margin, a the aged cell with static
    data, t the aged cell with data that toggles."""
    runs = shifted_runs("", "read", {}, shift_keys(devs, {}), sigma)
    runs += shifted_runs("w", "write", {}, shift_keys(devs, {}), sigma)
    for prefix, data in (("a", "static"), ("t", "toggled")):
        aged = aged_shifts(data)
        runs += shifted_runs(prefix, "read", aged, shift_keys(devs, aged), sigma)
    return runs


def aged_shifts(data: str = "static") -> dict[str, float]:
    """delvto shifts (V) of the aged cell. Static data holds Q at 1: the pull-up on Q's side and
    the pull-down on QB's side carry the stress (the mirror image, Q at 0, has the same margin).
    Toggled data ages both halves alike. In the kit's BSIM4 a positive delvto lowers a pfet's
    |Vth| (the model's vth0 is negative), so the pull-ups' |Vth| rises by a negative delvto."""
    pu, pd = -AGED_PU_MV * 1e-3, AGED_PD_MV * 1e-3
    if data == "static":
        return {"pu1": pu, "pd2": pd}
    if data == "toggled":
        return {"pu1": pu, "pu2": pu, "pd1": pd, "pd2": pd}
    raise MeasureError(f"data {data!r}: neither static nor toggled")


def deck(header: str, netlist: str, fixture: str, devs: dict[str, Device],
         runs: list[tuple[str, str, dict[str, float]]]) -> str:
    """The nominal run's deck: mismatch off, then each of `runs` on the cell."""
    out = ["* suksleep model bench (written by suksleep/model.py): the cell bench's circuit",
           f".include {header}", f".include {netlist}", fixture, ".control",
           "set wr_singlescale", "set wr_vecnames"]
    # mismatch off: the nominal cell
    out += ["alterparam mc_mm_switch = 0", "reset", "op"]
    for k, d in devs.items():
        out += [f"let nomv = {d.probe()}", f'set nom_{k} = "$&nomv"']
    for tag, kind, shifts in runs:
        if kind == "read":
            out.append(_set_shifts(devs, shifts).rstrip() if shifts else "* nominal")
            # the shifted cells in 10 mV steps: both signs on the same grid, so that the
            # interpolation's small bias cancels in the difference
            out.append(_butterfly(tag, "5m" if tag.endswith("nom") else "10m").rstrip())
            if shifts:
                out.append(_set_shifts(devs, {k: 0.0 for k in shifts}).rstrip())
        else:
            out.append(_write_sweeps(tag, devs, shifts).rstrip())
    out += [".endc", ".end", ""]
    return "\n".join(out)


def sample_deck(header: str, netlist: str, fixture: str, devs: dict[str, Device]) -> str:
    """A mismatch sample's deck: each device's delvto with the sample's draw, the static-data
    shifts added to it, the aged cell's butterfly (the cell bench's), then each device's delvto
    with mismatch switched off, so that the log shows the draw that was aged and that the sample
    carried one (sample_values)."""
    out = ["* suksleep model bench, one mismatch sample (written by suksleep/model.py): the cell",
           "* bench's circuit, aged by static data on the sample's own draw",
           f".include {header}", f".include {netlist}", fixture, ".control",
           "set wr_singlescale", "set wr_vecnames", "op"]
    out += [f"let dv = {d.probe()}\necho sample_delvto_{k} = $&dv" for k, d in devs.items()]
    for k, v in aged_shifts("static").items():
        out += [f"let dv = {devs[k].probe()} + {v!r}", f"alter {devs[k].probe()} = $&dv"]
    out += [f"let dv = {d.probe()}\necho aged_delvto_{k} = $&dv" for k, d in devs.items()]
    out.append(_butterfly("asmp").rstrip())
    out += ["alterparam mc_mm_switch = 0", "reset", "op"]
    out += [f"let dv = {d.probe()}\necho nominal_delvto_{k} = $&dv" for k, d in devs.items()]
    out += [".endc", ".end", ""]
    return "\n".join(out)


# ---- reading the runs ---------------------------------------------------------------------------

def lobes_of(d: Path, tag: str) -> tuple[float, float]:
    qa, qba = read_curve(str(d / f"{tag}_q.dat"))
    qbb, qb_ = read_curve(str(d / f"{tag}_qb.dat"))
    return snm_lobes(qa, qba, qbb, qb_)


def write_sides(d: Path, tag: str) -> tuple[float, float]:
    out = []
    for side in ("wl", "wr"):
        p = str(d / f"{tag}_{side}.dat")
        _, data = read_wrdata(p)
        if data.shape[1] != 4 or not data[0, 2] > data[0, 3]:
            raise MeasureError(f"{p}: not a write sweep from the swept side's node high")
        out.append(flip_point(data[:, 1], data[:, 2], data[:, 3]))
    return out[0], out[1]


def sensitivities(values: dict[str, tuple[float, float]], devs: dict[str, Device],
                  sigma: dict[str, float]) -> dict[str, tuple[float, float]]:
    """S_kj (per volt) by central differences; for a mirrored cell the second half's from the
    first's with the two lobes (or write sides) exchanged."""
    sens: dict[str, tuple[float, float]] = {}
    for k in devs:
        p, m = values.get(f"{k}p"), values.get(f"{k}m")
        if p is None or m is None:
            continue
        h = 2.0 * sigma[k]
        sens[k] = ((p[0] - m[0]) / h, (p[1] - m[1]) / h)
    if len(sens) == 3:
        for r in ("pg", "pd", "pu"):
            a, b = sens[f"{r}1"]
            sens[f"{r}2"] = (b, a)
    if sorted(sens) != sorted(devs):
        raise MeasureError(f"sensitivities found for {sorted(sens)} only")
    return sens


_DELVTO = re.compile(r"^(sample|aged|nominal)_delvto_(\w+)\s*=\s*(\S+)\s*$")
DELVTO_TOL = 1e-5   # V: echo prints six digits (1 uV on a delvto of 150 mV); the shifts are 110 and 125 mV


def sample_values(log: str, devs: dict[str, Device]) -> dict[str, dict[str, float]]:
    """Each device's delvto (V) in the sample's run, by key: its draw (sample), after the static
    shifts (aged), and with mismatch off (nominal). Fails unless every device has all three, the
    aged values are the draw plus aged_shifts("static") exactly (within DELVTO_TOL), and the
    draw differs from nominal on some device (a run without mismatch is no sample)."""
    vals: dict[str, dict[str, float]] = {"sample": {}, "aged": {}, "nominal": {}}
    for line in log.splitlines():
        m = _DELVTO.match(line.strip())
        if m:
            try:
                vals[m.group(1)][m.group(2)] = float(m.group(3))
            except ValueError:
                raise MeasureError(f"not a number: {line.strip()}") from None
    for what, v in vals.items():
        if sorted(v) != sorted(devs):
            raise MeasureError(f"the log gives the {what} delvto of {sorted(v)}, not of {sorted(devs)}")
    shifts = aged_shifts("static")
    for k in devs:
        got = vals["aged"][k] - vals["sample"][k]
        if abs(got - shifts.get(k, 0.0)) > DELVTO_TOL:
            raise MeasureError(f"{k}: aged less sample delvto {got * 1e3:.3f} mV, "
                               f"not the static shift {shifts.get(k, 0.0) * 1e3:.3f} mV")
    if all(abs(vals["sample"][k] - vals["nominal"][k]) <= DELVTO_TOL for k in devs):
        raise MeasureError("the sample's delvto equals the nominal one on every device: no mismatch draw")
    return vals


def run_ngspice(d: Path, name: str, text: str) -> str:
    """Write DECK name.sp in d, run it, and return its log; any error, a non-zero exit or an
    operating point that fell back to a transient one fails (suksleep.measure.check_log)."""
    (d / f"{name}.sp").write_text(text)
    with open(d / f"{name}.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=d, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    out = (d / f"{name}.log").read_text(errors="replace")
    errors = [ln for ln in out.splitlines() if re.match(r"^\s*error", ln, re.I)]
    if rc != 0 or errors:
        raise MeasureError(f"{d / name}.sp: ngspice failed (exit {rc}): {errors[:3]}")
    check_log(str(d / f"{name}.log"))
    return out


HOLD_ROWS = 16


def clamp_deck(header: str, netlist: str) -> str:
    """One column asleep, as the tile holds it: header open (EN_B = vdd), the diode clamp,
    precharge on (PCH_B = 0: the bit lines follow VVDD), 16 cells with WL = 0, and on its bit
    lines the sleeping column mux and write driver (CS, RDEN, WEN, D at 0; its other inputs at
    a tile-like 1.1 V) behind the opened periphery header, as in the hold bench, whose leakage
    at 125 C sets the clamp; every control through 50 ohm. The operating point at gmin 1e-15
    (the clamp's currents at -40 C are femtoamperes), each cell's low node held by .ic while a
    20 ps transient solves it, gives VVDD_clamp."""
    cells = "\n".join(f"xt{i} bl blb wl vvdd vdd 0 bitcell" for i in range(HOLD_ROWS))
    ics = "\n".join(f".ic v(xt{i}.{'qb' if i % 2 == 0 else 'q'})=0" for i in range(HOLD_ROWS))
    return f"""* suksleep model bench, hold: the clamped supply of one column asleep (written by suksleep/model.py)
.include {header}
.include {netlist}
.option gmin=1e-15 itl1=2000 itl2=200
vsup vdd 0 {{vdd}}
vhi h_s 0 {{vdd}}
ren h_s enb 50
xhdr vdd vvdd enb enb enb enb header
xcl vdd vvdd clamp
vz z_s 0 0
rpch z_s pchb 50
rwl z_s wl 50
xpc bl blb pchb vvdd vdd precharge
rcs z_s cs 50
rctl z_s ctl 50
renp h_s enpb 50
vmux mux_s 0 1.1
rmux mux_s blo 50
rmuxb mux_s blbo 50
xm blo blo blo bl blbo blbo blbo blb cs cs cs cs ctl ctl ctl pchb sbl sblb vddp vdd 0 colmux_wd
xph vdd vddp enpb enpb per_hdr
{cells}
{ics}
.control
option gminsteps=1 srcsteps=40
tran 10p 20p
let vc = v(vvdd)[0]
echo vvdd_clamp_v = $&vc
.endc
.end
"""


def hold_fixture(vc: float) -> str:
    """The hold butterfly's cell: VVDD and both bit lines at VVDD_clamp through 50 ohm, WL = 0
    through 50 ohm, n-well on the die's VDD; loop-breaking sources as in the cell bench."""
    return f"""vsup vdd 0 {{vdd}}
.csparam vddc = {vc!r}
vhold vh_s 0 {vc!r}
rhv vh_s vvh 50
rhbl vh_s hbl 50
rhblb vh_s hblb 50
vz z_s 0 0
rhwl z_s hwl 50
xc hbl hblb hwl vvh vdd 0 bitcell
vfq fq 0 0
rfq fq xc.q 1e15
vfqb fqb 0 0
rfqb fqb xc.qb 1e15
"""


_CLAMP = re.compile(r"^vvdd_clamp_v\s*=\s*(\S+)\s*$", re.M)


def header_param(header: str, name: str) -> float:
    m = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", Path(header).read_text(), re.I | re.M)
    if not m:
        raise MeasureError(f"{header}: no .param {name}")
    return float(m.group(1))


def bench() -> int:
    """signoff's command bench: one run at the corner (and sample) that signoff sets."""
    env = {k: os.environ.get(f"SIGNOFF_{k}") for k in ("DIR", "HEADER", "NETLIST")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise MeasureError(f"SIGNOFF_{missing[0]} is not set")
    d = Path(env["DIR"])
    root = Path.cwd()
    fixture_src = root / "benches" / "lib" / "cell_fixture.spice"
    if not fixture_src.is_file():
        raise MeasureError(f"{fixture_src}: missing (run from the project's root)")
    fixture = fixture_src.read_text().replace("$ROOT", str(root))
    devs = cell_devices(env["NETLIST"])
    if header_param(env["HEADER"], "mc_mm_switch") != 0.0:
        return sample_bench(d, env["HEADER"], env["NETLIST"], fixture, devs)
    mf = header_param(env["HEADER"], "mismatch_factor")
    sigma = {k: kit_vth_sigma(dv.model, dv.w, dv.l, dv.mult, mf) for k, dv in devs.items()}
    runs = plan(devs, sigma)
    run_ngspice(d, "model", deck(env["HEADER"], env["NETLIST"], fixture, devs, runs))

    mv = 1e3
    for k in sorted(devs):
        print(f"sigma_vth_{k}_mv = {sigma[k] * mv:.3f}")
    rs, s_read, _ = margin_of(d, runs, "", "read", devs, sigma)
    report("rsnm", rs, LIMITS_MV["rsnm"] * 1e-3)
    for k in sorted(devs):
        print(f"rsnm_s_lobe1_{k} = {s_read[k][0] + 0.0:.4f}")
        print(f"rsnm_s_lobe2_{k} = {s_read[k][1] + 0.0:.4f}")
    wm, _, _ = margin_of(d, runs, "w", "write", devs, sigma)
    report("wm", wm, LIMITS_MV["wm"] * 1e-3)
    ag, _, _ = margin_of(d, runs, "a", "read", devs, sigma)
    report("aged_rsnm", ag, None)
    at, _, _ = margin_of(d, runs, "t", "read", devs, sigma)
    report("aged_toggled_rsnm", at, None)

    # hold: the clamped supply from one column asleep, then the butterfly there (WL = 0)
    vc = clamp_level(d, "clamp", env["HEADER"], env["NETLIST"])
    print(f"hold_vvdd_clamp_v = {vc:.4f}")
    hruns = shifted_runs("h", "read", {}, shift_keys(devs, {}), sigma)
    run_ngspice(d, "hold", deck(env["HEADER"], env["NETLIST"], hold_fixture(vc), devs, hruns))
    hs, _, _ = margin_of(d, hruns, "h", "read", devs, sigma)
    report("hsnm", hs, LIMITS_MV["hsnm"] * 1e-3)
    print(f"yield256_combined_at_limits = {combined_yield(rs, wm, hs):.9f}")
    return 0


def sample_bench(d: Path, header: str, netlist: str, fixture: str, devs: dict[str, Device]) -> int:
    """One mismatch sample: the read SNM of its cell aged by static data on its own draw."""
    text = run_ngspice(d, "model", sample_deck(header, netlist, fixture, devs))
    sample_values(text, devs)
    print(f"aged_rsnm_sample_mv = {min(lobes_of(d, 'asmp')) * 1e3:.2f}")
    return 0


def margin_of(d: Path, runs: list[tuple[str, str, dict[str, float]]], prefix: str, kind: str,
              devs: dict[str, Device], sigma: dict[str, float],
              sigma_margin: dict[str, float] | None = None) -> tuple[Margin, dict, tuple[float, float]]:
    """The margin of the runs under `prefix` (read: butterflies, write: the two sweeps), with
    their sensitivities and nominal lobes. The sensitivities are taken over the runs' own steps
    (sigma); the margin's spread uses sigma_margin where the devices' spread has grown (aging)."""
    tags = [t for t, k, _ in runs if k == kind and t.startswith(prefix)
            and (t[len(prefix):] == "nom" or t[len(prefix):-1] in devs)]
    if f"{prefix}nom" not in tags:
        raise MeasureError(f"no nominal {kind} run under {prefix!r}")
    read = lobes_of if kind == "read" else write_sides
    values = {t[len(prefix):]: read(d, t) for t in tags}
    sens = sensitivities(values, devs, sigma)
    return margin(values["nom"], sens, sigma_margin or sigma), sens, values["nom"]


def clamp_level(d: Path, name: str, header: str, netlist: str) -> float:
    """VVDD_clamp of one column asleep (clamp_deck), at the header's corner, supply and temperature."""
    m = _CLAMP.search(run_ngspice(d, name, clamp_deck(header, netlist)))
    if not m:
        raise MeasureError(f"{d / name}.log: no vvdd_clamp_v")
    return float(m.group(1))


def combined_yield(read: Margin, write: Margin, hold: Margin, cells: int = N_ARRAY) -> float:
    """Yield of the array's cells with read, write and hold combined at the specification's limits.
    A cell fails when any of the three falls below its limit; the three share the cell's devices,
    so their failures are correlated, and the sum of the three probabilities (the union bound)
    is taken: never below the true probability, and within its square of it for rare failures."""
    return yield_of(combined_p(read, write, hold), cells)


def combined_p(read: Margin, write: Margin, hold: Margin) -> float:
    """A cell's probability of failing read, write or hold at the limits (the union bound)."""
    p = sum(p_below(m.lobes, LIMITS_MV[k] * 1e-3) for k, m in (("rsnm", read), ("wm", write), ("hsnm", hold)))
    return min(p, 1.0)


def report(name: str, m: Margin, limit_v: float | None) -> None:
    mv = 1e3
    print(f"{name}_lobe1_mv = {m.lobes.mu1 * mv:.2f}")
    print(f"{name}_lobe2_mv = {m.lobes.mu2 * mv:.2f}")
    print(f"{name}_lobe_sigma_mv = {max(m.lobes.s1, m.lobes.s2) * mv:.3f}")
    print(f"{name}_lobe_rho = {m.lobes.rho:.4f}")
    print(f"{name}_mean_mv = {m.mean * mv:.2f}")
    print(f"{name}_sigma_mv = {m.sigma * mv:.3f}")
    print(f"{name}_m5s_mv = {m.m5s * mv:.2f}")
    if m.lobes.s1 > 0 and m.lobes.s2 > 0:
        p5 = p_below(m.lobes, m.m5s)
        print(f"{name}_yield272_at_m5s = {yield_of(p5):.6f}")
        if limit_v is not None:
            pl = p_below(m.lobes, limit_v)
            print(f"{name}_p_cell_below_limit = {pl:.3e}")
            print(f"{name}_yield272_at_limit = {yield_of(pl):.9f}")


def main(argv: list[str]) -> int:
    if argv != ["bench"]:
        print("usage: python3 -m suksleep.model bench", file=sys.stderr)
        return 2
    try:
        return bench()
    except (MeasureError, OSError) as e:
        print(f"suksleep.model: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
