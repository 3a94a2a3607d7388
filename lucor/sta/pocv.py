"""OpenSTA 3.1's statistical mode (`sta::set_pocv_mode normal|skew_normal`,
reading a Liberty's LVF groups): run the pipeline and ring templates and
turn what OpenSTA prints into each arrival's mean, sigma, 3-sigma value and
skewness.

What OpenSTA gives (measured on tests/cases/synthetic_lvf_tt.lib):
* `data_arrival_time` of a path end is the arrival at the quantile set by
  `sta::set_pocv_quantile q` (q >= 0; the default 3); `report_checks
  -format json` prints the mean.
* `normal`: the arrival at q is mean + q sigma exactly, so mean = A(0) and
  sigma = A(1) - A(0); A(2), A(3) are printed too and must lie on the line
  (`linearity`, the largest miss, is part of the result).
* `skew_normal`: A(q) is not linear in q.  OpenSTA prints no moments of the
  arrival, only the stage delays' (report_checks -fields variation: mean,
  mean_shift, std_dev, skewness per stage).  Measured: A(q) is a parabola
  in q (second differences equal to 0.01 ps), the Cornish-Fisher form
  mean + sigma (q + g/6 (q^2 - 1)) of a distribution of mean, sigma and
  skewness g; they are read off a parabola fitted to A(0..3) (`misfit`, its
  largest miss, is part of the result), and sigma equals normal mode's.
* Groups read: `normal` takes ocv_std_dev_* where an arc has it and
  ocv_sigma_* otherwise; `skew_normal` ignores ocv_sigma_* (each group
  zeroed in turn on the synthetic library).
* With the pipelines' SPEF read, `normal` mode's arrival variance behind a
  net is twice the sum of the stage variances report_checks prints (pipe2
  rise: 8.771, 1.835, 2.619 ps -> 13.202 ps); without parasitics it is the
  sum.  With each net's SPEF capacitance as a lumped load instead
  (`set_load`, spef_loads) it is the sum as well (pipe2 rise, synthetic
  library: 9.34 ps against sqrt(8.8^2 + 1.9^2 + 2.6^2) = 9.37 ps printed),
  and the mean moves 0.14 % from the SPEF reading (265.37 vs 265.01 ps: the
  star's 20 ohm branches are all it leaves out).  sta_paths(spef=False) and
  sta_realpaths(spef=False) give that reading ("lumped").
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .runner import StaError, run_sta

MODES = ("normal", "skew_normal")
QUANTILES = (0, 1, 2, 3)

# The misfit's floor (s).  OpenSTA 3.1 keeps delays and arrivals in single
# precision: one unit in the last place of an arrival is 2.8e-5 ps near 300 ps
# and 8.9e-4 ps near 8 ns (the normal-mode misfit of the pipe2 fall arrival,
# 2.78e-5 ps, is one such unit).  A misfit under 1e-3 ps therefore says only
# that A(0..3) lie on the line or parabola to OpenSTA's own rounding; its
# digits below that are those of the processor and BLAS kernel that fitted it
# (a least-squares residual at machine precision), not of the arrival.  The
# reading it guards is the parabola's curvature, measured at 0.01 ps per
# second difference: a misfit at the floor is a tenth of that.  (Past about
# 15 ns one unit exceeds the floor; the arrivals Lucor reads statistically,
# pipelines, rings' laps and real-logic paths, are all under 2 ns.)
MISFIT_FLOOR_S = 1e-15


def misfit_text(misfit_s: float) -> str:
    """A misfit as written: under MISFIT_FLOOR_S, that it is under the floor;
    above it, three significant digits in ps."""
    if not np.isfinite(misfit_s) or misfit_s < 0:
        raise PocvError(f"misfit {misfit_s!r} is not a distance")
    if misfit_s < MISFIT_FLOOR_S:
        return f"< {MISFIT_FLOOR_S * 1e12:g} ps"
    return f"{misfit_s * 1e12:.3g} ps"


class PocvError(StaError):
    """OpenSTA's statistical output is missing or inconsistent."""


@dataclass(frozen=True)
class Arrival:
    """An arrival's distribution as OpenSTA's statistical mode gives it (s)."""
    mode: str
    quantiles: tuple          # ((q, A(q)), ...)
    mean: float
    sigma: float
    q3: float                 # A(3): OpenSTA's 3-sigma arrival
    skewness: float
    misfit: float             # normal: largest miss of the line; skew_normal: of the fit
                              # (as text: misfit_text, at MISFIT_FLOOR_S)


def _by_q(quantiles) -> dict:
    q = {float(k): float(v) for k, v in quantiles}
    missing = [x for x in QUANTILES if float(x) not in q]
    if missing:
        raise PocvError(f"arrival at quantiles {missing} not printed")
    return q


def normal_arrival(quantiles) -> Arrival:
    q = _by_q(quantiles)
    mean, sigma = q[0.0], q[1.0] - q[0.0]
    miss = max(abs(v - (mean + k * sigma)) for k, v in q.items())
    return Arrival("normal", tuple(sorted(q.items())), mean, sigma, q[3.0], 0.0, miss)


def skew_normal_arrival(quantiles) -> Arrival:
    """A(q) read as the Cornish-Fisher quantile mean + sigma (q + g/6 (q^2 - 1)):
    a parabola in q, fitted by least squares to A(0..3) (three parameters,
    four points: the misfit says whether the reading holds)."""
    q = _by_q(quantiles)
    ks = np.array(sorted(q))
    a = np.array([q[k] for k in ks])
    c2, c1, c0 = np.polyfit(ks, a, 2)
    miss = float(np.abs(np.polyval([c2, c1, c0], ks) - a).max())
    sigma = c1
    if sigma <= 0:
        raise PocvError(f"skew_normal arrival: A(q) does not grow with q: {q}")
    return Arrival("skew_normal", tuple(sorted(q.items())), float(c0 + c2), float(sigma), q[3.0],
                   float(6 * c2 / sigma), miss)


def arrival(mode: str, quantiles) -> Arrival:
    if mode == "normal":
        return normal_arrival(quantiles)
    if mode == "skew_normal":
        return skew_normal_arrival(quantiles)
    raise PocvError(f"unknown pocv mode {mode!r} (one of {MODES})")


_D_NET = re.compile(r"^\*D_NET\s+(\S+)\s+([-0-9.eE+]+)", re.M)
_C_UNIT = re.compile(r"^\*C_UNIT\s+([0-9.eE+-]+)\s+(FF|PF|F)\b", re.M | re.I)
_C_SCALE = {"FF": 1e-15, "PF": 1e-12, "F": 1.0}


def spef_loads(text: str, lib_cap_f: float) -> list:
    """[net, capacitance, ...] (library units, `lib_cap_f` farads each): each
    *D_NET's total capacitance, for set_load where the SPEF is not read."""
    unit = _C_UNIT.search(text)
    if not unit:
        raise PocvError("SPEF without a *C_UNIT line")
    scale = float(unit.group(1)) * _C_SCALE[unit.group(2).upper()] / lib_cap_f
    out = []
    for net, cap in _D_NET.findall(text):
        out += [net, f"{float(cap) * scale:.9g}"]
    if not out:
        raise PocvError("SPEF without a *D_NET")
    return out


def parasitics(spef_path: Path, spef: bool, lib_cap_f: float) -> dict:
    """The statistical scripts' parasitic variables: the SPEF read (`spef`
    True), or no SPEF and each net's SPEF capacitance lumped (spef_loads)."""
    if spef:
        return dict(spef=str(spef_path))
    return dict(spef="", loads=spef_loads(Path(spef_path).read_text(), lib_cap_f))


_POCV = re.compile(r"^LUCOR_POCV (\S+) ([-0-9.eE+]+) ([-0-9.eE+]+)\s*$", re.M)
_LAP = re.compile(r"^LUCOR_LAP ([-0-9.eE+]+) ([-0-9.eE+]+) ([-0-9.eE+]+)\s*$", re.M)


def parse_path_quantiles(text: str) -> dict:
    """{edge or path id: ((q, arrival_s), ...)} from the LUCOR_POCV lines."""
    out: dict = {}
    for edge, q, a in _POCV.findall(text):
        out.setdefault(edge, []).append((float(q), float(a)))
    if not out:
        raise PocvError("no LUCOR_POCV line in OpenSTA's output")
    return {k: tuple(v) for k, v in out.items()}


def parse_stage_variation(text: str, edge: str) -> list:
    """The report_checks block of `edge` (-fields {slew variation}): per
    stage, the variation lines OpenSTA printed before its pin line, as
    [{pin, <name>: value, ...}] (normal: sigma; skew_normal: mean,
    mean_shift, std_dev, skewness)."""
    m = re.search(rf"^LUCOR_REPORT {edge}\n(.*?)^LUCOR_END {edge}$", text, re.M | re.S)
    if not m:
        raise PocvError(f"no report_checks block for {edge}")
    stages, pending = [], {}
    for line in m.group(1).splitlines():
        v = re.match(r"^\s+([-0-9.]+)\s+(sigma|mean|mean_shift|std_dev|skewness)\s*$", line)
        if v:
            pending[v.group(2)] = float(v.group(1))
            continue
        pin = re.search(r"[\^v] (\S+) \(", line)
        if pin and pending:
            stages.append(dict(pin=pin.group(1), **pending))
            pending = {}
        if "data arrival time" in line:
            break
    return stages


def parse_laps(text: str) -> dict:
    """{q: (rise lap, fall lap)} from pocv_ring.tcl's LUCOR_LAP lines."""
    laps = {float(q): (float(r), float(f)) for q, r, f in _LAP.findall(text)}
    if not laps:
        raise PocvError("no LUCOR_LAP line in OpenSTA's output")
    return laps


def sta_paths(env, pipe, libs, workdir: Path, mode: str, cases: Path | None = None, spef: bool = True) -> tuple:
    """{edge: Arrival} (s) of pipeline `pipe` at the capturing D, and the raw
    output; with `spef` False the SPEF is not read and each net's SPEF
    capacitance is a lumped load instead (module docstring)."""
    from ..correlate.paths import CLOCK_PERIOD_NS, EDGES
    work = Path(workdir).resolve() / f"{pipe.top}_{mode}{'' if spef else '_lumped'}"
    work.mkdir(parents=True, exist_ok=True)
    src = Path(cases).resolve() if cases is not None else work
    if cases is None:
        (work / f"{pipe.top}.v").write_text(pipe.verilog())
        (work / f"{pipe.top}.spef").write_text(pipe.spef())
    slew = env.corner.transition_grid[len(env.corner.transition_grid) // 2]
    out = run_sta("pocv_paths.tcl", dict(libs=[str(Path(x).resolve()) for x in libs], verilog=str(src / f"{pipe.top}.v"),
                                         top=pipe.top, period=CLOCK_PERIOD_NS * 1e-9 / env.t, slew=slew,
                                         edges=list(EDGES), endpoint="u_c/D", mode=mode, quantiles=list(QUANTILES),
                                         **parasitics(src / f"{pipe.top}.spef", spef, env.c)), work)
    qs = parse_path_quantiles(out)
    return {e: arrival(mode, qs[e]) for e in EDGES}, out


def sta_ring(env, ring, libs, workdir: Path, mode: str) -> tuple:
    """The ring's laps and period in statistical mode: {lap_rise, lap_fall,
    period} -> Arrival (s), and the raw output.  Period = rise lap + fall lap;
    its sigma treats the two laps as independent (a rising output edge is
    set by the p-devices, a falling one by the n-devices, each drawn on its
    own), i.e. the laps' quantile offsets add in quadrature."""
    from ..correlate.ring import LAP_MAX_ITER, lap_vars
    work = Path(workdir).resolve() / f"{ring.name}_{mode}"
    out = run_sta("pocv_ring.tcl", dict(lap_vars(env, ring, libs, work), mode=mode, quantiles=list(QUANTILES)), work)
    if not any(ln.startswith("LUCOR_CONVERGED") for ln in out.splitlines()):
        raise StaError(f"{ring.name} ({mode}): lap transition did not converge in {LAP_MAX_ITER} iterations")
    laps = parse_laps(out)
    r0, f0 = laps[0.0]
    rise = arrival(mode, [(q, r) for q, (r, f) in laps.items()])
    fall = arrival(mode, [(q, f) for q, (r, f) in laps.items()])
    period = [(q, r0 + f0 + np.hypot(r - r0, f - f0)) for q, (r, f) in laps.items()]
    return dict(lap_rise=rise, lap_fall=fall, period=arrival(mode, period)), out


def ring_stage_sigmas(out: str) -> dict:
    """{("rise" | "fall" lap, instance): the stage's sigma (library time
    units)} from pocv_ring.tcl's normal-mode reports (report_checks
    -fields variation along each lap)."""
    return {(lap, st["pin"].split("/")[0]): st["sigma"] for lap in ("rise", "fall")
            for st in parse_stage_variation(out, lap)}


def sta_realpaths(env, libs, netlist, work: Path, paths, mode: str, spef: bool = True) -> dict:
    """{pid: Arrival} of real-logic paths (lucor.correlate.realpaths
    TimedPath, max delay) in design `netlist` (its Verilog and SPEF in
    `work`); with `spef` False each net's SPEF capacitance lumped (sta_paths)."""
    from ..correlate.realpaths import CLOCK_PERIOD_NS
    from ..designs.realdesign import CLOCK
    specs = [[p.pid, p.delay, "-from" if p.start == CLOCK else f"-{p.from_edge}_from", p.from_pin,
              f"-{p.end_edge}_to", p.endpoint] for p in paths]
    slew = env.corner.transition_grid[len(env.corner.transition_grid) // 2]
    out = run_sta("pocv_realpaths.tcl", dict(
        libs=[str(Path(x).resolve()) for x in libs], verilog=str(work / f"{netlist.top}.v"), top=netlist.top,
        clock=CLOCK, period=CLOCK_PERIOD_NS * 1e-9 / env.t, slew=slew,
        data_inputs=[x for x in netlist.inputs if x != CLOCK], mode=mode, quantiles=list(QUANTILES), paths=specs,
        **parasitics(Path(work) / f"{netlist.top}.spef", spef, env.c)),
        Path(work) / f"sta_pocv_{mode}{'' if spef else '_lumped'}")
    qs = parse_path_quantiles(out)
    return {p.pid: arrival(mode, qs[p.pid]) for p in paths}
