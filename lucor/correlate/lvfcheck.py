"""The LVF proof on whole paths and rings: OpenSTA's statistical
arrival (lucor/sta/pocv.py, `normal` and `skew_normal` mode, a library
carrying LVF) against the Monte Carlo truth of the same path or ring in
ngspice (lucor/correlate/mcpaths.py).

Per pipeline path (N = 2..10, both edges at the capturing D) and ring
(5/11/21 stages, the period): error of the mean, of sigma and of the
3-sigma arrival (mean + 3 sigma), each beside the Monte Carlo's own 95 %
interval.  Pass marks: mean within MEAN_TOL of the Monte Carlo
mean; sigma within SIGMA_TOL of the Monte Carlo sigma *or* inside the Monte
Carlo's 95 % interval of sigma (percentile bootstrap), whichever is wider.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pandas as pd

from ..designs.design import Pipeline
from ..characterise.lvf import CHECK_SEED
from ..sta import pocv
from . import mcpaths as mc

MEAN_TOL = 0.02
SIGMA_TOL = 0.10
LVF_GROUP = re.compile(r"^\s*ocv_(sigma|std_dev)_(cell_rise|cell_fall)\b", re.M)


class LvfLibraryError(ValueError):
    """The library handed to the LVF check carries no variation tables."""


def require_lvf(libs) -> str:
    """Every library must carry ocv_sigma_* or ocv_std_dev_* delay tables;
    returns the first library's first line (its provenance)."""
    first = ""
    for lib in libs:
        text = Path(lib).read_text()
        if not LVF_GROUP.search(text):
            raise LvfLibraryError(f"{lib}: no ocv_sigma_cell_* / ocv_std_dev_cell_* table: not an LVF library")
        first = first or text.splitlines()[0]
    return first


def has_every_cell(libs) -> bool:
    """Do the libraries define every cell of the table (the real-logic
    designs are synthesised onto all of them)?"""
    from ..cells.table import CELLS
    text = "".join(Path(x).read_text() for x in libs)
    return all(re.search(rf"^\s*cell \({c}\)", text, re.M) for c in CELLS)


SAMPLE_LIB = Path(__file__).resolve().parents[2] / "samples" / "lucor_tt_025C_1v80.lib"


def sta_side(env, libs, workdir: Path, ns, rings, real=(), modes=pocv.MODES, cases: Path | None = None) -> pd.DataFrame:
    """OpenSTA's arrival per design, edge, mode and parasitics (ps); the
    real-logic paths `real` (mcpaths.RealCase) only where the libraries
    carry every cell."""
    rows = []
    real = real if has_every_cell(libs) else ()
    for mode in modes:
        for c in real:
            for spef in (True, False):
                a = pocv.sta_realpaths(env, libs, c.run.netlist, c.run.work, [c.path], mode, spef)[c.path.pid]
                rows.append(_row(c.path.pid, c.path.end_edge, mode, spef, a))
        for n in ns:
            for spef in (True, False):
                arr, _ = pocv.sta_paths(env, Pipeline(n), libs, workdir, mode, cases, spef)
                rows += [_row(f"pipe{n}", e, mode, spef, a) for e, a in arr.items()]
        for r in rings:
            res, _ = pocv.sta_ring(env, r, libs, workdir, mode)
            rows.append(_row(r.name, "period", mode, False, res["period"]))
    return pd.DataFrame(rows)


def _row(design, edge, mode, spef, a: pocv.Arrival) -> dict:
    return dict(design=design, edge=edge, mode=mode, spef=spef, sta_mean=a.mean * 1e12, sta_sigma=a.sigma * 1e12,
                sta_q3=a.q3 * 1e12, sta_skew=a.skewness, sta_misfit_ps=a.misfit * 1e12)


def compare(mc_summary: pd.DataFrame, sta: pd.DataFrame) -> pd.DataFrame:
    """One row per design, edge, mode and parasitics: errors (STA - MC) / MC
    and the pass marks."""
    df = sta.merge(mc_summary, on=["design", "edge"], how="inner")
    if len(df) != len(sta):
        missing = sorted(set(zip(sta.design, sta.edge)) - set(zip(mc_summary.design, mc_summary.edge)))
        raise ValueError(f"no Monte Carlo truth for {missing}")
    df["err_mean"] = (df.sta_mean - df["mean"]) / df["mean"]
    df["err_sigma"] = (df.sta_sigma - df.sigma) / df.sigma
    df["err_q3"] = (df.sta_q3 - df.q3) / df.q3
    df["ok_mean"] = df.err_mean.abs() <= MEAN_TOL
    inside = (df.sta_sigma >= df.sigma_lo) & (df.sta_sigma <= df.sigma_hi)
    df["sigma_in_ci"] = inside
    df["ok_sigma"] = (df.err_sigma.abs() <= SIGMA_TOL) | inside
    return df


PIPES = tuple(range(2, 11))


def select(designs=None) -> tuple:
    """(pipeline lengths, rings, real designs) of the check named by
    `designs` (pipeN, ringN, a real design's name; None: all of them); an
    unknown name is a ValueError naming the ones there are."""
    every = ([f"pipe{n}" for n in PIPES] + [r.name for r in mc.MC_RINGS] + list(mc.REAL_DESIGNS))
    if designs is None:
        return PIPES, mc.MC_RINGS, mc.REAL_DESIGNS
    unknown = [d for d in designs if d not in every]
    if unknown:
        raise ValueError(f"lvf-check designs {unknown}: not among {every}")
    return (tuple(n for n in PIPES if f"pipe{n}" in designs), tuple(r for r in mc.MC_RINGS if r.name in designs),
            tuple(d for d in mc.REAL_DESIGNS if d in designs))


def run_truth(env, libs, workdir: Path, executor=None, n: int = mc.MC_SAMPLES, ns=PIPES,
              rings=mc.MC_RINGS, real_designs=mc.REAL_DESIGNS, cases: Path | None = None) -> dict:
    """Every Monte Carlo sample of the paths, real-logic paths and rings,
    the independence measurement and the ring cycle-count study.  The
    real-logic designs are synthesised onto `libs` if they carry every
    cell, else onto the committed sample library (samples/)."""
    workdir = Path(workdir)
    ss = mc.seeds(n)
    real_libs = list(libs) if has_every_cell(libs) else [SAMPLE_LIB]
    out = dict(seeds=ss, rings=tuple(rings), real_libs=real_libs, real=[])
    out["independence"] = mc.independence(env, ss, executor)
    parts = []
    if rings:
        nominal = mc.nominal_ring_periods(env, libs, workdir / "ring", rings, executor)
        out["ring_cycles"] = mc.ring_cycle_study(env, nominal, mc.seeds(min(8, n)), rings, executor)
        ring_samples, out["ring_stages"] = mc.run_ring_samples(env, nominal, ss, rings, executor)
        parts.append(ring_samples)
    if ns:
        cases_ = mc.path_cases(env, libs, workdir / "paths", ns, cases)
        parts.append(mc.run_path_samples(env, cases_, ss, executor))
    if real_designs:
        out["real"] = mc.real_cases(env, real_libs, workdir / "real", real_designs)
        parts.append(mc.run_real_samples(env, out["real"], ss, executor))
    out["samples"] = pd.concat(parts, ignore_index=True)
    out["summary"] = mc.summarise(out["samples"])
    return out


def sample_count_study(samples: pd.DataFrame, counts=(50, 100, 200)) -> pd.DataFrame:
    """Width of the sigma's 95 % interval (bootstrap) on the first k samples
    of each population, relative to sigma: what more samples would buy."""
    rows = []
    for (design, edge), g in samples[samples.seed != -1].groupby(["design", "edge"], sort=False):
        x = g.value_ps.to_numpy()
        for k in counts:
            if k <= len(x):
                s = mc.stats(x[:k])
                rows.append(dict(design=design, edge=edge, samples=k, sigma=s["sigma"],
                                 ci_rel=(s["sigma_hi"] - s["sigma_lo"]) / 2 / s["sigma"]))
    return pd.DataFrame(rows)


# The ring inverter's own spread on an ideal ramp (the tables' conditions) at
# the ring's point: a fresh reference Monte Carlo (lucor/reference/deck.py
# mc_arc_deck), RING_STAGE_DECKS decks of RING_STAGE_COPIES copies per input
# edge, seeds of its own (the LVF check's are CHECK_SEED + 0..3).
RING_STAGE_SEED = CHECK_SEED + 300
RING_STAGE_DECKS, RING_STAGE_COPIES = 8, 25


def pin_capacitance(libs, cell: str, pin: str) -> float:
    """The `capacitance` of `cell`'s input `pin` in the first library that
    has the cell (library units)."""
    for lib in libs:
        text = Path(lib).read_text()
        m = re.search(rf"^  cell \({cell}\) {{(.*?)^  }}", text, re.M | re.S)
        if m:
            p = re.search(rf"pin \({pin}\) {{.*?capacitance : ([0-9.eE+-]+);", m.group(1), re.S)
            if p:
                return float(p.group(1))
    raise LvfLibraryError(f"no pin {cell}/{pin} with a capacitance in {list(libs)}")


def ring_inverter_on_a_ramp(env, ring, libs, workdir: Path, executor=None) -> dict:
    """The ring's inverter (INV x1 driving INV x1's input capacitance) on an
    ideal ramp of the transitions its input sees in the ring (OpenSTA's
    converged laps: the inverters' own output transitions): delay sigma of
    each output edge with its chi-square 95 % interval (ps), from a fresh
    reference Monte Carlo, against the table's sigma OpenSTA reads there."""
    from ..characterise.common import mismatch_env
    from ..characterise.lvf import sigma_interval
    from ..reference.deck import mc_arc_deck, mc_samples, run_refdecks
    from ..sim.runner import run_decks
    from .ring import sta_period
    lap = sta_period(env, ring, libs, workdir)
    load = pin_capacitance(libs, ring.inv, "A")
    # a falling output follows a rising input (the inverters' rise transition), and vice versa
    plan = [(q, s, k) for q, s in (("cell_fall", lap["slew_rise"]), ("cell_rise", lap["slew_fall"]))
            for k in range(RING_STAGE_DECKS)]
    decks = [mc_arc_deck(env.corner, mismatch_env(env, RING_STAGE_SEED + k).models, ring.inv, "A", "Y", (), s, load,
                         RING_STAGE_COPIES) for _, s, k in plan]
    res = run_refdecks(decks, executor)
    out = {"load": load, "sim_s": float(sum(r.sim_time for r in res))}
    for q, s in (("cell_fall", lap["slew_rise"]), ("cell_rise", lap["slew_fall"])):
        v = np.concatenate([mc_samples(d, r, env.corner.voltage)[q] for (qq, _, _), d, r in zip(plan, decks, res)
                            if qq == q]) * env.t * 1e12
        sig = float(v.std(ddof=1))
        lo, hi = sigma_interval(sig, len(v))
        out[q] = dict(slew=s, samples=len(v), sigma=sig, lo=float(lo), hi=float(hi))
    return out


def ring_sigma_sources(env, truth: dict, libs, workdir: Path) -> pd.DataFrame:
    """Per ring: where the Monte Carlo period's variance comes from
    (mcpaths.ring_breakdown of its stage delays) beside OpenSTA's normal-mode
    stage sigmas along its laps (ps): each kind of stage (the enable NAND's
    rising and falling output, the inverters' -- the median over the ring's
    inverters) and the period."""
    rows = []
    for r in truth.get("rings", ()):
        b = mc.ring_breakdown(truth["ring_stages"][r.name])
        res, out = pocv.sta_ring(env, r, libs, workdir, "normal")
        sig = {k: v * env.t * 1e12 for k, v in pocv.ring_stage_sigmas(out).items()}
        # the rise lap enters the NAND's A rising: its output falls, then the inverters alternate
        out_rises = {(lap, inst): (lap == "fall") == (int(inst[1:]) % 2 == 0) for lap, inst in sig}
        inv = [k for k in sig if k[1] != "u0"]
        b.update(sta_nand_fall=sig[("rise", "u0")], sta_nand_rise=sig[("fall", "u0")],
                 sta_inv_rise=float(np.median([sig[k] for k in inv if out_rises[k]])),
                 sta_inv_fall=float(np.median([sig[k] for k in inv if not out_rises[k]])),
                 sta_period=res["period"].sigma * 1e12, sta_lap_rise=res["lap_rise"].sigma * 1e12,
                 sta_lap_fall=res["lap_fall"].sigma * 1e12)
        rows.append(b)
    return pd.DataFrame(rows)
