"""Monte Carlo truth of whole paths and rings (the SPICE side of
the LVF proof): ngspice with the kit's mismatch models, one deck per sample.

* Pipelines DFF -> N FO-2 INV -> DFF (N = 2..10, both edges at the
  capturing D): the decks of the path check (lucor/correlate/paths.py:
  OpenSTA's write_path_spice export, the check tail, the check settings),
  with the model include pointed at a sample's seed file.  Value per sample:
  the arrival at u_c/D (clock port 50 % -> D 50 %), as OpenSTA measures it.
* Rings (5/11/21 stages): the ring check's closed-loop deck
  (lucor/correlate/ring.py) with the sample's models; value: the period.

Every sample is its own deck: `.option seed=<seed>` in a per-sample model
file that includes the kit's `*_mm` section (lucor.correlate.montecarlo.
sample_setup), so each sample is cached by its seed, and the same seed gives
the same number to the last digit.  Inside a deck every device draws its
own mismatch (measured: `independence`, below).  No deck here is built by
the characterisation's builders or runs with its numerical settings.

Statistics per path/ring: mean, sigma, mean + 3 sigma, skewness, each with
the Monte Carlo's own 95 % interval (percentile bootstrap, BOOT resamples,
fixed generator seed; sigma also chi-square).
"""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pandas as pd

from ..cells.table import CELLS, instance_line, subckt_library
from ..characterise.common import CharacterisationError, fmt
from ..designs.design import Pipeline
from ..designs.ring import Ring
from ..sim.runner import Deck, model_file, render_template, run_decks
from . import paths as pathcheck
from . import ring as ringcheck
from .montecarlo import sample_setup

# Sample count.  The LVF proof asks for >= 200.  The sigma's own 95 % interval
# at n samples is about +-1.96 / sqrt(2 (n - 1)) of sigma for a normal
# population: +-19.7 % at 50, +-13.9 % at 100, +-9.8 % at 200, +-6.9 % at
# 400 (chi-square).  Measured on the 21 path and ring populations
# (bootstrap half-width on the first n samples, reports/lvf.md "sample
# count"): +-14.9..23.2 % at 50, +-10.7..17.6 % at 100, +-8.2..11.2 % at 200.
# 200 makes the interval about as wide as the 10 % pass mark, so the pass
# mark, not the sampling, decides; 400 would halve nothing but the cost
# (path and ring samples: 5670 s of ngspice at 200, measured).
MC_SAMPLES = 200
MC_BASE_SEED = 20270101          # sample i: seed MC_BASE_SEED + i (the FO4 study uses its own base)
BOOT = 2000                      # bootstrap resamples
BOOT_SEED = 20                   # numpy generator seed of the bootstrap
MC_RINGS = (Ring(5), Ring(11), Ring(21))
# Ring decks of the Monte Carlo time fewer periods than the ring check
# (ring.SKIP_CYCLES = 5 let pass, COUNT_CYCLES = 10 timed): a sample's period
# is deterministic, the count only averages the time-step noise.  Study
# (nominal + 8 seeds per ring, reports/lvf.md "ring cycles"): against 5/10 the
# period moved by at most RING_CYCLES_MOVE of the period.
RING_MC_SKIP = 2
RING_MC_COUNT = 2
# Independence deck: INDEP_COPIES copies of INV x1 in one deck (template
# mc_copies.sp), each behind its own resistor, loading its own capacitor.
# Step (tstep, check settings): step/4 moved every copy's delay by at most
# 0.005 ps (0.009 %; 5 seeds x 16 copies) against a spread of 3.9 ps.
INDEP_COPIES = 16
INDEP_R_OHM = 100.0
INDEP_C_F = 5e-15
INDEP_STEP_S = 1e-12


def seeds(n: int = MC_SAMPLES, base: int = MC_BASE_SEED) -> list:
    return [base + i for i in range(n)]


def cells_include(cache=None) -> Path:
    """The cell netlists as a content-addressed file in the cache, so a path
    deck's key does not depend on the folder it was exported in."""
    return model_file("cells", subckt_library(list(CELLS.values())), cache)


def round_sig(x: float, digits: int = 2) -> float:
    """A run length taken from a nominal value, rounded so that the decks
    do not change with the last digits of that value."""
    return float(f"{x:.{digits - 1}e}")


# --- pipelines ----------------------------------------------------------------

@dataclass(frozen=True)
class PathCase:
    n: int
    edge: str                 # edge at the capturing D
    raw: str                  # OpenSTA's write_path_spice deck
    stages: tuple
    nodes: tuple              # measured nodes, in path order (clk first, u_c/D last)
    nominal: Deck             # the path check's own deck (nominal models)


def path_cases(env, libs, workdir: Path, ns, cases: Path | None = None) -> list:
    """Export every pipeline path with OpenSTA (scalar mode; the library only
    shapes nothing but the nominal deck's run length) and keep its deck."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    slew = env.corner.transition_grid[len(env.corner.transition_grid) // 2]
    cells = cells_include()
    out = []
    for n in ns:
        pipe = Pipeline(n)
        for r in pathcheck.prepare(env, pipe, libs, workdir, slew, cells, cases):
            raw = (Path(workdir).resolve() / pipe.top / f"path_{r.edge}_1.sp").read_text()
            out.append(PathCase(n, r.edge, raw, tuple(r.stages), tuple(r.nodes), r.deck))
    return out


def sample_path_deck(env, case: PathCase, seed: int, arrival_s: float) -> Deck:
    """The path check's deck for one sample: models -> the seed file."""
    st = sample_setup(env, seed)
    old = f'.include "{env.models}"'
    if case.raw.count(old) != 1:
        raise CharacterisationError(f"pipe{case.n} {case.edge}: exported deck does not include {env.models} once")
    raw = case.raw.replace(old, f'.include "{st.models}"')
    deck = pathcheck.path_deck(env, Pipeline(case.n), case.edge, raw, list(case.stages), cells_include(), arrival_s)
    return replace(deck, name=f"{deck.name} seed {seed}")


def arrival_of(case: PathCase, res) -> float:
    """Clock port 50 % -> u_c/D 50 % (s) from a path deck's result."""
    vals = res["path"]
    names = [n for n, _ in case.nodes]
    return float(vals[2 * names.index("u_c/D")] - vals[2 * names.index("clk")])


def run_path_samples(env, cases: list, sample_seeds, executor=None, cache=None) -> pd.DataFrame:
    """Nominal run of each path (the check's deck), then every sample; the
    samples' run length from the nominal SPICE arrival (not from STA)."""
    nominal = run_decks([c.nominal for c in cases], executor, cache)
    nom = [arrival_of(c, r) for c, r in zip(cases, nominal)]
    decks = [sample_path_deck(env, c, s, round_sig(a)) for c, a in zip(cases, nom) for s in sample_seeds]
    res = run_decks(decks, executor, cache)
    rows, k = [], 0
    for c, a in zip(cases, nom):
        rows.append(dict(design=f"pipe{c.n}", n=c.n, edge=c.edge, seed=-1, value_ps=a * 1e12, sim_s=0.0))
        for s in sample_seeds:
            rows.append(dict(design=f"pipe{c.n}", n=c.n, edge=c.edge, seed=s, value_ps=arrival_of(c, res[k]) * 1e12,
                             sim_s=res[k].sim_time))
            k += 1
    return pd.DataFrame(rows)


# --- real-logic paths ---------------------------------------------------------

# A handful of real-logic paths: the worst setup path into each design's
# flip-flops (lucor/correlate/realpaths.py chooses and exports them).
REAL_DESIGNS = ("counter4", "lfsr8", "alu4", "fsm")


@dataclass(frozen=True)
class RealCase:
    path: object              # realpaths.TimedPath
    raw: str
    run: object               # realpaths.DesignRun (netlist, work folder)


def real_cases(env, libs, workdir: Path, designs=REAL_DESIGNS) -> list:
    from . import realpaths as rp
    slew = env.corner.transition_grid[len(env.corner.transition_grid) // 2]
    out = []
    for d in designs:
        run = rp.prepare_design(env, libs, d, workdir, slew, count=1, port_count=0)
        out += [RealCase(p, run.raw[p.pid], run) for p in run.paths if p.kind == "setup"]
    return out


def real_deck(env, case: RealCase, seed: int | None) -> Deck:
    """The real-path check's whole-path deck (OpenSTA's arc states set), with
    a sample's models (`seed` None: nominal)."""
    from . import realpaths as rp
    raw = case.raw
    if seed is not None:
        old = f'.include "{env.models}"'
        if raw.count(old) != 1:
            raise CharacterisationError(f"{case.path.pid}: exported deck does not include {env.models} once")
        raw = raw.replace(old, f'.include "{sample_setup(env, seed).models}"')
    deck = rp.path_deck(env, case.path, raw, cells_include())
    return replace(deck, name=f"{deck.name} {'seed ' + str(seed) if seed is not None else 'nominal'}")


def run_real_samples(env, cases: list, sample_seeds, executor=None, cache=None) -> pd.DataFrame:
    from . import realpaths as rp
    plan = [(c, s) for c in cases for s in [None] + list(sample_seeds)]
    res = run_decks([real_deck(env, c, s) for c, s in plan], executor, cache)
    rows = []
    for (c, s), r in zip(plan, res):
        n = len(rp.path_nodes(c.path))
        v = r["path"]
        rows.append(dict(design=c.path.pid, n=len(c.path.stages), edge=c.path.end_edge,
                         seed=-1 if s is None else s, value_ps=(v[2 * (n - 1)] - v[0]) * 1e12, sim_s=r.sim_time))
    return pd.DataFrame(rows)


# --- rings --------------------------------------------------------------------

def sample_ring_deck(env, ring: Ring, seed: int | None, period_s: float, skip=RING_MC_SKIP,
                     count=RING_MC_COUNT, stages: bool = False) -> Deck:
    """The ring check's closed loop with sample `seed`'s models (None: the
    kit's nominal ones); `stages`: every node's crossings in the first timed
    period too (ring.stage_measures)."""
    st = sample_setup(env, seed)
    deck = ringcheck.ring_deck(st, ring, period_s, skip=skip, count=count, stages=stages)
    return replace(deck, name=f"{deck.name} {'seed ' + str(seed) if seed is not None else 'nominal'} "
                              f"({skip}+{count} cycles)")


def ring_period(env, deck: Deck, res) -> float:
    r = ringcheck.reduce_ring(env, deck, res)
    if not r["oscillates"]:
        raise CharacterisationError(f"{deck.name}: does not oscillate (swing {r['amplitude_v']:.3f} V)")
    return r["period_s"]


def nominal_ring_periods(env, libs, workdir: Path, rings=MC_RINGS, executor=None, cache=None) -> dict:
    """The ring check's nominal transient (its period guess from STA) ->
    the nominal SPICE period of each ring."""
    decks = [ringcheck.ring_deck(env, r, ringcheck.sta_period(env, r, libs, workdir)["period_s"]) for r in rings]
    res = run_decks(decks, executor, cache)
    return {r.name: ring_period(env, d, x) for r, d, x in zip(rings, decks, res)}


def run_ring_samples(env, nominal: dict, sample_seeds, rings=MC_RINGS, executor=None, cache=None) -> tuple:
    """(the period of every sample and the nominal run, one row each; per
    ring the stage delays of every sample, RingStages)."""
    plan = [(r, s) for r in rings for s in [None] + list(sample_seeds)]
    decks = [sample_ring_deck(env, r, s, round_sig(nominal[r.name]), stages=True) for r, s in plan]
    res = run_decks(decks, executor, cache)
    rows = [dict(design=r.name, n=r.stages, edge="period", seed=-1 if s is None else s,
                 value_ps=ring_period(env, d, x) * 1e12, sim_s=x.sim_time)
            for (r, s), d, x in zip(plan, decks, res)]
    stages = {}
    for r in rings:
        got = [(s, x) for (q, s), x in zip(plan, res) if q == r and s is not None]
        stages[r.name] = ring_stages(r, [s for s, _ in got], [x for _, x in got])
    return pd.DataFrame(rows), stages


@dataclass(frozen=True)
class RingStages:
    """Per sample (rows) and stage (columns; 0 = the enable NAND) the stage
    delays (ps, 50 % -> 50 %) of one ring period: wave 1 carries r0's rising
    edge round (the NAND's column: r0 falling at its end), wave 2 its
    falling one.  OpenSTA's laps start at the cut (the NAND's A): its rise
    lap is the NAND of wave 1 and the inverters of wave 2, its fall lap the
    other half."""
    ring: str
    seeds: tuple
    wave1: np.ndarray
    wave2: np.ndarray

    @property
    def lap_rise(self) -> np.ndarray:
        return self.wave1[:, 0] + self.wave2[:, 1:].sum(axis=1)

    @property
    def lap_fall(self) -> np.ndarray:
        return self.wave2[:, 0] + self.wave1[:, 1:].sum(axis=1)

    @property
    def period(self) -> np.ndarray:
        return self.wave1.sum(axis=1) + self.wave2.sum(axis=1)


def ring_stages(ring: Ring, sample_seeds, results) -> RingStages:
    """RingStages from the stage-measuring ring decks' results (fields of
    ring.stage_measures: e0f, e1r, e1f, ... relative to c0; cross[1] = the
    period c1 - c0)."""
    n = ring.stages
    w1, w2 = np.zeros((len(results), n)), np.zeros((len(results), n))
    for i, res in enumerate(results):
        v = list(res["stages"])
        e = {"0f": v[0], **{f"{k}{d}": v[1 + 2 * (k - 1) + j] for k in range(1, n) for j, d in enumerate("rf")}}
        p1 = res["cross"][1]
        t1 = [0.0] + [e[f"{k}{'f' if k % 2 else 'r'}"] for k in range(1, n)]
        t2 = [e["0f"]] + [e[f"{k}{'r' if k % 2 else 'f'}"] for k in range(1, n)]
        w1[i] = [e["0f"] - t1[-1]] + list(np.diff(t1))
        w2[i] = [p1 - t2[-1]] + list(np.diff(t2))
    if (w1 <= 0).any() or (w2 <= 0).any():
        raise CharacterisationError(f"{ring.name}: a stage delay <= 0: crossings out of order")
    return RingStages(ring.name, tuple(sample_seeds), w1 * 1e12, w2 * 1e12)


def ring_cycle_study(env, nominal: dict, sample_seeds, rings=MC_RINGS, executor=None, cache=None) -> pd.DataFrame:
    """The Monte Carlo's cycle count against the ring check's, per sample."""
    plan = [(r, s) for r in rings for s in [None] + list(sample_seeds)]
    short = [sample_ring_deck(env, r, s, round_sig(nominal[r.name])) for r, s in plan]
    full = [sample_ring_deck(env, r, s, round_sig(nominal[r.name]), ringcheck.SKIP_CYCLES, ringcheck.COUNT_CYCLES)
            for r, s in plan]
    res = run_decks(short + full, executor, cache)
    rows = []
    for i, (r, s) in enumerate(plan):
        a, b = ring_period(env, short[i], res[i]), ring_period(env, full[i], res[len(plan) + i])
        rows.append(dict(ring=r.name, seed=s, short_ps=a * 1e12, full_ps=b * 1e12, move=(a - b) / b,
                         short_s=res[i].sim_time, full_s=res[len(plan) + i].sim_time))
    return pd.DataFrame(rows)


# --- independence of the draws --------------------------------------------------

def copies_deck(env, seed: int, copies: int = INDEP_COPIES) -> Deck:
    c = env.corner
    vdd = c.voltage
    st = sample_setup(env, seed)
    th = fmt(c.trip.input_rise * vdd)
    inst, meas = [], []
    for k in range(copies):
        inst += [f"R{k} in a{k} {fmt(INDEP_R_OHM)}", instance_line("lucor_inv_1", f"I{k}", {"A": f"a{k}", "Y": f"y{k}"}),
                 f"C{k} y{k} 0 {fmt(INDEP_C_F)}"]
        meas.append(f"meas tran d{k} trig v(a{k}) val={th} rise=1 targ v(y{k}) val={fmt(c.trip.output_fall * vdd)} fall=1")
    tr = c.driver.full_swing_time(c.transition_grid[len(c.transition_grid) // 2]) * env.t
    text = render_template("mc_copies.sp", title=f"seed {seed}", copies=copies, models=st.models,
                           temp=fmt(c.temperature), options=env.check.options(), subckt=env.subckt(CELLS["lucor_inv_1"]),
                           vdd=fmt(vdd), t0=fmt(0.1e-9), t1=fmt(0.1e-9 + tr), instances="\n".join(inst),
                           tstep=fmt(INDEP_STEP_S * env.check.step_scale), tstop=fmt(0.1e-9 + tr + 1e-9),
                           meas="\n".join(meas), echo=" ".join(f"$&d{k}" for k in range(copies)))
    return Deck(name=f"Monte Carlo independence: {copies} INV copies, seed {seed}", text=text,
                expect=(("copies", copies),))


def independence(env, sample_seeds, executor=None, cache=None, copies: int = INDEP_COPIES) -> dict:
    """Delays of identical copies in one deck, over seeds (ps), and what
    they say: spread within a deck vs across decks, correlation between
    copies, and a repeated seed (its values must be identical)."""
    ss = list(sample_seeds)
    decks = [copies_deck(env, s, copies) for s in ss]
    again = copies_deck(env, ss[0], copies)
    again = replace(again, text=again.text.replace("* Lucor Monte Carlo", "* (repeat) Lucor Monte Carlo", 1))
    res = run_decks(decks + [again], executor, cache)
    d = np.array([r["copies"] for r in res[:-1]]) * 1e12
    corr = np.corrcoef(d.T)[~np.eye(copies, dtype=bool)]
    return dict(delays_ps=d, within_sigma_ps=float(np.sqrt((d.var(axis=1, ddof=1)).mean())),
                across_sigma_ps=float(np.sqrt((d.var(axis=0, ddof=1)).mean())),
                corr_mean=float(corr.mean()), corr_max=float(np.abs(corr).max()),
                repeat_identical=list(res[-1]["copies"]) == list(res[0]["copies"]),
                sim_s=float(sum(r.sim_time for r in res)))


# --- statistics ---------------------------------------------------------------

def _moments(x: np.ndarray) -> np.ndarray:
    """mean, sigma, mean + 3 sigma, skewness along the last axis."""
    m = x.mean(axis=-1)
    s = x.std(axis=-1, ddof=1)
    z = (x - m[..., None]) / s[..., None]
    n = x.shape[-1]
    g = (z ** 3).mean(axis=-1) * (n - 1) ** 1.5 / n ** 1.5      # moment estimate with the n-1 sigma
    return np.stack([m, s, m + 3 * s, g], axis=-1)


STATS = ("mean", "sigma", "q3", "skew")


def stats(values, boot: int = BOOT, seed: int = BOOT_SEED) -> dict:
    """Each statistic with its percentile-bootstrap 95 % interval (lo, hi);
    sigma also with the chi-square interval."""
    from ..characterise.lvf import sigma_interval
    x = np.asarray(values, dtype=float)
    n = len(x)
    if n < 3:
        raise ValueError(f"statistics of {n} samples")
    est = _moments(x)
    rng = np.random.default_rng(seed)
    b = _moments(x[rng.integers(0, n, size=(boot, n))])
    lo, hi = np.percentile(b, [2.5, 97.5], axis=0)
    out = {"samples": n}
    for i, k in enumerate(STATS):
        out[k], out[f"{k}_lo"], out[f"{k}_hi"] = float(est[i]), float(lo[i]), float(hi[i])
    out["sigma_chi2_lo"], out["sigma_chi2_hi"] = (float(v) for v in sigma_interval(est[1], n))
    return out


def summarise(samples: pd.DataFrame) -> pd.DataFrame:
    """One row per design/edge: nominal and the sample statistics (ps)."""
    rows = []
    for (design, edge), g in samples.groupby(["design", "edge"], sort=False):
        nom = g[g.seed == -1].value_ps
        smp = g[g.seed != -1].value_ps
        rows.append(dict(design=design, n=int(g.n.iloc[0]), edge=edge,
                         nominal=float(nom.iloc[0]) if len(nom) else np.nan, **stats(smp.to_numpy())))
    return pd.DataFrame(rows)


# --- where a ring period's sigma comes from ----------------------------------

def coupled_pairs(n: int) -> list:
    """Index pairs (into the 2n stage delays: wave 1's n, then wave 2's) of
    delays that share a device or an edge: consecutive stages of the loop
    (each stage's output edge is the next one's input: its slew, set by the
    first stage's devices, moves the second's delay; wave 1's NAND is
    followed by wave 2's first inverter, and wave 2's NAND by the next
    period's wave 1, whose stage 1 has the same devices as this one's),
    and the two delays of one stage (its devices drive one edge and load the
    other)."""
    order = [w * n + k for w in (0, 1) for k in list(range(1, n)) + [0]]     # the edges in time order
    pairs = {tuple(sorted((a, b))) for a, b in zip(order, order[1:] + order[:1])}
    pairs |= {(k, n + k) for k in range(n)}
    return sorted(pairs)


def ring_breakdown(st: RingStages) -> dict:
    """A ring period's variance from its 2n stage delays (ps^2): the stages'
    own variances, the covariance of the pairs that physically share
    something (coupled_pairs), and the rest -- pairs of stages with no device
    or edge in common, whose true covariance is zero, so what they add is the
    sampling error of this set of samples.  With the laps (OpenSTA's cut) and
    their correlation, and each kind of stage's own sigma (ps)."""
    n = st.wave1.shape[1]
    x = np.concatenate([st.wave1, st.wave2], axis=1)
    c = np.cov(x, rowvar=False)
    own = float(np.trace(c))
    pairs = coupled_pairs(n)
    coupled = float(2 * sum(c[i, j] for i, j in pairs))
    total = float(x.sum(axis=1).var(ddof=1))
    inv = list(range(1, n)) + list(range(n + 1, 2 * n))
    rising = [i for i in inv if (i < n) == (i % n % 2 == 0)]         # wave 1: even stages rise
    falling = [i for i in inv if i not in rising]
    corr_next = [np.corrcoef(x[:, i], x[:, j])[0, 1] for i, j in pairs if j != i + n]
    corr_same = [np.corrcoef(x[:, k], x[:, n + k])[0, 1] for k in range(n)]
    return dict(ring=st.ring, samples=len(x), sigma_period=float(np.sqrt(total)), var_own=own, var_coupled=coupled,
                var_rest=total - own - coupled, sigma_own=float(np.sqrt(own)),
                sigma_physical=float(np.sqrt(own + coupled)),
                sigma_lap_rise=float(st.lap_rise.std(ddof=1)), sigma_lap_fall=float(st.lap_fall.std(ddof=1)),
                corr_laps=float(np.corrcoef(st.lap_rise, st.lap_fall)[0, 1]),
                corr_next_median=float(np.median(corr_next)), corr_same_median=float(np.median(corr_same)),
                sigma_nand_rise=float(x[:, n].std(ddof=1)), sigma_nand_fall=float(x[:, 0].std(ddof=1)),
                sigma_inv_rise=float(np.sqrt(np.mean([c[i, i] for i in rising]))),
                sigma_inv_fall=float(np.sqrt(np.mean([c[i, i] for i in falling]))),
                mean_inv_rise=float(x[:, rising].mean()), mean_inv_fall=float(x[:, falling].mean()))
