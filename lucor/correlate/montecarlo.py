"""Monte Carlo with the kit's mismatch models (thesis chapter 13).

Every sample is its own set of decks: a per-sample model file holds
`.option seed=<base + i>` and includes the kit's `tt_mm` section (mismatch
switched on by the kit's own parameters), so the runner hashes the seed
with the deck and caches each sample; the same seed gives the same numbers
to the last digit.

* 5-stage FO4 inverter chain: delay (mean of the rise and fall delays
  through the chain) and the chain's average power at FO4_PERIOD_S (one
  rise and one fall of the input per period).  Spread as the thesis uses
  it (sec. 13.4): the +-2 sigma spread around the mean, 4 sigma / mean, of
  delay, power and their product.
* Flip-flop: each sample's setup time by the thesis definition (the same
  golden-section search as the nominal one, started at the nominal setup);
  the extra setup margin for 99% capture is the 99th percentile of
  (sample setup - nominal setup), floored at zero -- with it, a sample at
  the nominal setup plus margin has its data at or before its own setup
  point, where it captures.
* Leakage: every state of every cell per sample (one operating-point deck
  per cell and sample); mean, sigma, 4 sigma / mean and max/min per state.
"""
from __future__ import annotations

import concurrent.futures as cf
from pathlib import Path

import numpy as np
import pandas as pd

from ..cells.table import CELLS
from ..characterise import sequential as seq
from ..characterise.common import SimEnv, fmt, mismatch_env as sample_setup, off_level
from ..characterise.leakage import reduce_states, states_deck
from ..sim.runner import Deck, render_template, run_decks

BASE_SEED = 20261216
# Step of the FO4 chain (tstep; ngspice caps its internal step at it), times
# env.numerics.step_scale.  Movement under step/4: reports/convergence.md.
# Chosen by a step study (nominal + 12 seeds, tt): against 1 ps, the mean
# FO4 delay moved by at most 0.010 % / 0.039 % / 0.152 % and the power by
# 0.076 % / 0.015 % / 0.180 % at 2.493 / 4.987 / 9.973 ps, for 2.6x / 4.5x /
# 8x less ngspice time; 4.987 ps (off the PWL lattice) keeps both within a
# fifth of the budget (0.2 % timing, 1 % power).
FO4_STEP_S = 4.987e-12
N_SAMPLES = 100
FO4_PERIOD_S = 2e-9
FO4_STAGES = 5
CAPTURE_QUANTILE = 0.99
MEAN_DELAY_TOL = 0.03          # sample mean of the FO4 delay vs nominal (a test)
THESIS = {                     # thesis ch. 13 (90 nm, 1.2 V, 110 C; 2500 / 1000 samples) -- beside ours only
    "fo4_delay_spread": (0.11, "sec. 13.4, Fig. 13.7: +-2 sigma delay spread of a 5-stage FO4 chain"),
    "fo4_pdp_spread": (0.10, "sec. 13.4, Fig. 13.7: +-2 sigma PDP spread"),
    "fo4_power_spread": (0.03, "sec. 13.4, Fig. 13.7: power variation"),
    "tgmsff_latency_spread": (0.30, "sec. 13.4, Fig. 13.8: TG-MSFF -2 sigma to +2 sigma latency"),
    "sdff_setup_margin_ps": (4.0, "sec. 13.3.2, Fig. 13.6: extra setup margin for 99% capture (pulsed SDFF)"),
}


def seeds(n: int = N_SAMPLES, base: int = BASE_SEED) -> list:
    return [base + i for i in range(n)]


# --- FO4 chain ---------------------------------------------------------------

def fo4_deck(env: SimEnv, tag: str) -> Deck:
    c = env.corner
    vdd = c.voltage
    inv = CELLS["lucor_inv_1"]
    lines = ["XDRV in a0 vpwr vgnd lucor_inv_1"] + [f"XDD{j} a0 dd{j} vpwr vgnd lucor_inv_1" for j in range(3)]
    for k in range(1, FO4_STAGES + 1):
        lines.append(f"XS{k} a{k - 1} a{k} vchain vgnd lucor_inv_1")
        for j in range(3 if k < FO4_STAGES else 4):
            lines.append(f"XD{k}_{j} a{k} d{k}_{j} vpwr vgnd lucor_inv_1")
    tr = c.driver.full_swing_time(c.transition_grid[len(c.transition_grid) // 2]) * env.t
    text = render_template(
        "fo4_chain.sp", title=tag, models=env.models, options=env.numerics.options(), temp=fmt(c.temperature), subckt=env.subckt(inv),
        vdd=fmt(vdd), td=fmt(0.1e-9), tr=fmt(tr), pw=fmt(FO4_PERIOD_S / 2 - tr), period=fmt(FO4_PERIOD_S),
        instances="\n".join(lines), tstep=fmt(FO4_STEP_S * env.numerics.step_scale), tstop=fmt(0.1e-9 + 3 * FO4_PERIOD_S),
        th=fmt(c.trip.input_rise * vdd), t1=fmt(0.1e-9 + FO4_PERIOD_S), t2=fmt(0.1e-9 + 2 * FO4_PERIOD_S))
    return Deck(name=f"FO4 chain {tag}", text=text, expect=(("fo4", 3),))


def run_fo4(env: SimEnv, sample_seeds, executor=None, cache=None) -> tuple:
    decks = [fo4_deck(env, "nominal")] + [fo4_deck(sample_setup(env, s), f"seed {s}") for s in sample_seeds]
    res = run_decks(decks, executor, cache)
    rows = []
    for s, r in zip([None] + list(sample_seeds), res):
        dr, df_, p = r["fo4"]
        rows.append(dict(seed=s, delay_ps=(dr + df_) / 2 * 1e12, power_uw=p * 1e6))
    df = pd.DataFrame(rows)
    nominal = df.iloc[0]
    samples = df.iloc[1:].reset_index(drop=True)
    samples["pdp_fj"] = samples.delay_ps * samples.power_uw * 1e-3
    return nominal, samples


def spread(x) -> float:
    """+-2 sigma spread around the mean: (mean + 2 sigma - (mean - 2 sigma)) / mean."""
    x = np.asarray(x, dtype=float)
    return float(4 * x.std(ddof=1) / x.mean())


# --- flip-flop setup ----------------------------------------------------------

def run_setup_samples(env: SimEnv, data_ff, sample_seeds, executor=None, cache=None, new: int = 1) -> tuple:
    """(nominal SetupHold at the centre slews, DataFrame of per-sample setup)."""
    slews = data_ff.flipflop.constraint_slews
    mid = slews[len(slews) // 2]
    load = data_ff.flipflop.constraint_load
    nominal = data_ff.flipflop.setup_hold[(new, mid, mid)]
    cell = data_ff.cell

    def one(s):
        st = sample_setup(env, s)
        x, dq, dcq, ccq, ev = seq.find_setup(st, new, mid, mid, load, executor, cache, cell,
                                             start=nominal.t_setup + 10e-12 / env.t, step=4e-12 / env.t)
        return dict(seed=s, t_setup_ps=x * env.t / 1e-12, t_d_dq_ps=dq * env.t / 1e-12,
                    t_c_cq_ps=ccq * env.t / 1e-12, sims=ev.decks)

    with cf.ThreadPoolExecutor(max_workers=16) as th:
        rows = list(th.map(one, sample_seeds))
    return nominal, pd.DataFrame(rows), (new, mid, load)


def capture_margin_ps(nominal_setup_ps: float, sample_setups_ps) -> float:
    d = np.asarray(sample_setups_ps) - nominal_setup_ps
    return max(0.0, float(np.quantile(d, CAPTURE_QUANTILE, method="inverted_cdf")))


def captured_at(env: SimEnv, data_ff, sample_seeds, x: float, point: tuple, executor=None, cache=None) -> list:
    """Per sample: does data arriving at T_D-C = x (Liberty units) get
    captured at the sampling edge (Q at the new value before the recovery
    edge)?"""
    new, mid, load = point
    decks = [seq.edge_deck(sample_setup(env, s), "setup", new, mid, mid, load, x, data_ff.cell)
             for s in sample_seeds]
    res = run_decks(decks, executor, cache)
    tl = seq.timeline(env, mid, mid)
    out = []
    for r in res:
        q0, q1, tc, cq, dq = r["edge"][:5]
        out.append(bool(seq.captured(tl, tc, cq) and not off_level(q1 / env.corner.voltage, new)))
    return out


# --- leakage -----------------------------------------------------------------

def run_leakage(env: SimEnv, sample_seeds, executor=None, cache=None, cells=None) -> pd.DataFrame:
    """Per sample and state: leakage of every cell of `cells` (default: the
    whole table)."""
    cells = list(cells or CELLS.values())
    plan, decks = [], []
    for s in sample_seeds:
        st = sample_setup(env, s)
        for cell in cells:
            if cell.is_sequential:
                decks.append(seq.leakage_deck(st, cell, tag=f"seed {s}"))
            else:
                decks.append(states_deck(st, cell, tag=f"seed {s}"))
            plan.append((s, cell, st))
    res = run_decks(decks, executor, cache)
    rows = []
    for (s, cell, st), deck, r in zip(plan, decks, res):
        if cell.is_sequential:
            leaks = seq.reduce_leakage(st, deck, r, cell)
        else:
            leaks = reduce_states(st, cell, r)
        for lk in leaks:
            rows.append(dict(seed=s, cell=cell.name, when=lk.when, power=lk.power, resolved=lk.resolved))
    return pd.DataFrame(rows)


def leakage_spread(df: pd.DataFrame) -> pd.DataFrame:
    # a state below the operating point's resolution (leakage.LEAK_FLOOR_W:
    # the tie cells) has no measurable spread
    df = df[df.groupby(["cell", "when"]).resolved.transform("all")]
    g = df.groupby(["cell", "when"]).power
    out = g.agg(samples="size", mean="mean", sigma=lambda x: x.std(ddof=1), min="min", max="max").reset_index()
    out["spread_4sigma"] = 4 * out.sigma / out["mean"]
    out["max_over_min"] = out["max"] / out["min"]
    return out


def smallest_drives() -> list:
    """One cell per footprint, its smallest drive: CI's leakage-spread sample
    (the x2/x4 of a family are its x1's devices at m = k)."""
    first = {}
    for c in CELLS.values():
        first.setdefault(c.footprint, c)
    return list(first.values())


def run_montecarlo(env: SimEnv, data_ff, executor=None, cache=None, n: int = N_SAMPLES,
                   base: int = BASE_SEED, leakage_cells=None) -> dict:
    ss = seeds(n, base)
    with cf.ThreadPoolExecutor(3) as th:     # the three independent samples on the pool at once
        f_fo4 = th.submit(run_fo4, env, ss, executor, cache)
        f_leak = th.submit(run_leakage, env, ss, executor, cache, leakage_cells)
        nominal_ff, ff, point = run_setup_samples(env, data_ff, ss, executor, cache)
        nom_ps = nominal_ff.t_setup * env.t / 1e-12
        margin = capture_margin_ps(nom_ps, ff.t_setup_ps)
        x = nominal_ff.t_setup + margin * 1e-12 / env.t
        cap = captured_at(env, data_ff, ss, x, point, executor, cache)
        nominal_fo4, fo4 = f_fo4.result()
        leak = f_leak.result()
    return dict(seeds=ss, fo4_nominal=nominal_fo4, fo4=fo4, ff_nominal=nominal_ff, ff=ff, point=point,
                margin_ps=margin, captured=cap, leakage=leak, leakage_spread=leakage_spread(leak))


def write_report(env: SimEnv, r: dict, path: Path):
    from .plots import plt
    from .report import md_table
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    png = path.with_suffix(".png")
    fo4, ff = r["fo4"], r["ff"]
    nom_setup_ps = r["ff_nominal"].t_setup * env.t / 1e-12
    fig, ax = plt.subplots(1, 3, figsize=(10.5, 3.0))
    ax[0].hist(fo4.delay_ps, bins=20, color="#3b6ea5")
    ax[0].axvline(r["fo4_nominal"].delay_ps, color="#c0392b", ls="--", lw=1, label="nominal")
    ax[0].set_xlabel("FO4 chain delay, ps", fontsize=8)
    ax[0].legend(fontsize=7)
    ax[1].scatter(fo4.delay_ps, fo4.power_uw, s=8, color="#3b6ea5")
    ax[1].plot([r["fo4_nominal"].delay_ps], [r["fo4_nominal"].power_uw], "^", color="#c0392b")
    ax[1].set_xlabel("delay, ps", fontsize=8)
    ax[1].set_ylabel(f"power at {FO4_PERIOD_S * 1e9:g} ns period, uW", fontsize=8)
    ax[2].hist(ff.t_setup_ps, bins=20, color="#27ae60")
    ax[2].axvline(nom_setup_ps, color="#c0392b", ls="--", lw=1, label="nominal setup")
    ax[2].axvline(nom_setup_ps + r["margin_ps"], color="black", ls=":", lw=1, label="+ 99% margin")
    ax[2].set_xlabel("per-sample setup (thesis definition), ps", fontsize=8)
    ax[2].legend(fontsize=7)
    for a in ax:
        a.tick_params(labelsize=7)
    fig.suptitle(f"Monte Carlo, kit mismatch models, {len(r['seeds'])} samples (seeds {r['seeds'][0]}..)", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)
    ls = r["leakage_spread"].copy()
    for c in ("mean", "sigma", "min", "max"):
        ls[c] = ls[c].map(lambda v: f"{v:.4g}")
    ls["spread_4sigma"] = ls.spread_4sigma.map(lambda v: f"{100 * v:.1f}%")
    ls["max_over_min"] = ls.max_over_min.map(lambda v: f"{v:.2f}")
    ours = {"fo4_delay_spread": spread(fo4.delay_ps), "fo4_pdp_spread": spread(fo4.pdp_fj),
            "fo4_power_spread": spread(fo4.power_uw)}
    lat = ff.t_d_dq_ps
    ours["tgmsff_latency_spread"] = spread(lat)
    ours["sdff_setup_margin_ps"] = r["margin_ps"]
    beside = []
    for k, (v, where) in THESIS.items():
        ov = ours[k]
        fmt_ = (lambda x: f"{x:.1f} ps") if k.endswith("_ps") else (lambda x: f"{100 * x:.1f}%")
        beside.append(dict(quantity=where, thesis=fmt_(v), lucor=fmt_(ov)))
    new, mid, load = r["point"]
    n_cap = sum(r["captured"])
    t_ddq_nom = r["ff_nominal"].t_d_dq * env.t / 1e-12
    lines = [
        "# Monte Carlo: the kit's mismatch models", "",
        f"{len(r['seeds'])} samples, one deck per sample and circuit; sample i uses `.option seed={r['seeds'][0]}+i` "
        f"in a per-sample model file that includes the kit's `{env.corner.model_section}_mm` section (mismatch on). "
        "The same seed gives the same numbers to the last digit (a test reruns a sample and compares).", "",
        f"![Monte Carlo]({png.name})", "",
        "## 5-stage FO4 inverter chain", "",
        f"INV x1 stages, each driving the next plus three dummies; delay = mean of the rise and fall delays through "
        f"the chain; power = the chain's own supply at a {FO4_PERIOD_S * 1e9:g} ns input period (one rise and one "
        f"fall per period). Spread = +-2 sigma around the mean, 4 sigma / mean (thesis sec. 13.4).", "",
        md_table(pd.DataFrame([
            dict(quantity="delay, ps", nominal=f"{r['fo4_nominal'].delay_ps:.2f}", mean=f"{fo4.delay_ps.mean():.2f}",
                 sigma=f"{fo4.delay_ps.std(ddof=1):.2f}", spread=f"{100 * spread(fo4.delay_ps):.1f}%"),
            dict(quantity="power, uW", nominal=f"{r['fo4_nominal'].power_uw:.3f}", mean=f"{fo4.power_uw.mean():.3f}",
                 sigma=f"{fo4.power_uw.std(ddof=1):.3f}", spread=f"{100 * spread(fo4.power_uw):.2f}%"),
            dict(quantity="delay x power, fJ", nominal=f"{r['fo4_nominal'].delay_ps * r['fo4_nominal'].power_uw * 1e-3:.3f}",
                 mean=f"{fo4.pdp_fj.mean():.3f}", sigma=f"{fo4.pdp_fj.std(ddof=1):.3f}",
                 spread=f"{100 * spread(fo4.pdp_fj):.1f}%")])), "",
        f"Sample mean of the delay vs nominal: {100 * (fo4.delay_ps.mean() / r['fo4_nominal'].delay_ps - 1):+.2f}% "
        f"(test bound {100 * MEAN_DELAY_TOL:.0f}%).", "",
        "## Flip-flop: setup margin for 99% capture", "",
        f"{'Rising' if new else 'Falling'} data, clock and data transition {mid:g} ns, Q load {load:g} pF. Each "
        f"sample's setup by the thesis definition (minimum of T_D-Q; {ff.sims.mean():.1f} simulations per sample on "
        f"average). Nominal setup {nom_setup_ps:.2f} ps; per-sample setup mean {ff.t_setup_ps.mean():.2f} ps, "
        f"sigma {ff.t_setup_ps.std(ddof=1):.2f} ps, range {ff.t_setup_ps.min():.2f}..{ff.t_setup_ps.max():.2f} ps.", "",
        f"Extra setup margin for {100 * CAPTURE_QUANTILE:.0f}% capture: **{r['margin_ps']:.2f} ps** "
        f"({100 * r['margin_ps'] / t_ddq_nom:.2f}% of the nominal t_d,DQ {t_ddq_nom:.1f} ps). Applied -- data at "
        f"T_D-C = nominal setup + margin -- {n_cap} of {len(r['captured'])} samples capture at the sampling edge.", "",
        f"Latency (t_d,DQ at each sample's own setup): mean {lat.mean():.1f} ps, +-2 sigma spread "
        f"{100 * spread(lat):.1f}%.", "",
        "## Thesis figures beside ours (never pass marks)", "",
        "The thesis: 90 nm, 1.2 V, 110 C, 2500 (chain) / 1000 (flip-flop) samples, die-to-die plus local variation; "
        "ours: sky130 tt with local mismatch only, 1.8 V, 25 C. Its 4 ps margin is for a pulsed SDFF, ours for a "
        "TG master-slave flip-flop.", "",
        md_table(pd.DataFrame(beside)), "",
        "## Leakage spread per state", "",
        f"Every state of every cell, per sample ({env.corner.units.leakage_power}).", "",
        md_table(ls[["cell", "when", "samples", "mean", "sigma", "spread_4sigma", "min", "max", "max_over_min"]]), "",
    ]
    path.write_text("\n".join(lines) + "\n")
