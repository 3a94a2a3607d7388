"""reports/lvf.md: the Monte Carlo truth of paths and rings and OpenSTA's
statistical arrival beside it (lucor/correlate/lvfcheck.py)."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from . import mcpaths as mc
from .lvfcheck import MEAN_TOL, RING_STAGE_SEED, SIGMA_TOL

HIST_PANELS = (("pipe2", "rise"), ("pipe6", "rise"), ("pipe10", "rise"), ("pipe10", "fall"),
               ("ring5", "period"), ("ring11", "period"), ("ring21", "period"))


def plot(samples: pd.DataFrame, cmp: pd.DataFrame | None, png: Path, sta_label: str = "OpenSTA normal mode"):
    """Histograms of the sample values with the Monte Carlo's normal fit and
    OpenSTA's normal-mode mean and mean + 3 sigma; a normal QQ plot."""
    from scipy.stats import norm
    from .plots import plt
    panels = [p for p in HIST_PANELS if ((samples.design == p[0]) & (samples.edge == p[1])).any()]
    fig, axes = plt.subplots(2, 4, figsize=(11, 4.8))
    axes = axes.ravel()
    for ax, (design, edge) in zip(axes, panels):
        x = samples[(samples.design == design) & (samples.edge == edge) & (samples.seed != -1)].value_ps.to_numpy()
        ax.hist(x, bins=25, density=True, color="#3b6ea5", alpha=0.8)
        t = np.linspace(x.min(), x.max(), 100)
        ax.plot(t, norm.pdf(t, x.mean(), x.std(ddof=1)), color="black", lw=1, ls="--")
        if cmp is not None:
            s = cmp[(cmp.design == design) & (cmp.edge == edge) & (cmp["mode"] == "normal")]
            s = s[~s.spef] if (~s.spef).any() else s      # the pass-mark reading (lumped nets)
            if len(s):
                ax.axvline(s.sta_mean.iloc[0], color="#c0392b", lw=1)
                ax.axvline(s.sta_q3.iloc[0], color="#c0392b", lw=1, ls=":")
        ax.set_title(f"{design} {edge} (n={len(x)})", fontsize=8)
        ax.set_xlabel("ps", fontsize=7)
        ax.tick_params(labelsize=6)
    ax = axes[-1]
    for (design, edge), color in ((("pipe10", "rise"), "#3b6ea5"), (("ring21", "period"), "#27ae60"),
                                  (("pipe2", "fall"), "#8e44ad")):
        x = np.sort(samples[(samples.design == design) & (samples.edge == edge) & (samples.seed != -1)].value_ps)
        if len(x):
            z = (x - x.mean()) / x.std(ddof=1)
            theo = norm.ppf((np.arange(1, len(x) + 1) - 0.5) / len(x))
            ax.plot(theo, z, ".", ms=2, color=color, label=f"{design} {edge}")
    ax.plot([-3, 3], [-3, 3], color="black", lw=0.8)
    ax.set_title("normal QQ (standardised)", fontsize=8)
    ax.legend(fontsize=6)
    ax.tick_params(labelsize=6)
    for a in axes[len(panels):-1]:
        a.axis("off")
    fig.suptitle(f"Monte Carlo (kit mismatch models) -- histogram, its normal fit (dashed); {sta_label}: "
                 "mean (red), mean + 3 sigma (dotted)", fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=72)
    plt.close(fig)


def _ci(v, lo, hi, d=2) -> str:
    return f"{v:.{d}f} [{lo:.{d}f}, {hi:.{d}f}]"


def truth_table(summary: pd.DataFrame) -> pd.DataFrame:
    s = summary
    return pd.DataFrame(dict(
        design=s.design, edge=s.edge, nominal_ps=s.nominal.map(lambda v: f"{v:.2f}"),
        mean_ps=[_ci(*r) for r in zip(s["mean"], s.mean_lo, s.mean_hi)],
        sigma_ps=[_ci(*r) for r in zip(s.sigma, s.sigma_lo, s.sigma_hi)],
        sigma_chi2=[f"[{a:.2f}, {b:.2f}]" for a, b in zip(s.sigma_chi2_lo, s.sigma_chi2_hi)],
        mean_plus_3sigma_ps=[_ci(*r) for r in zip(s.q3, s.q3_lo, s.q3_hi)],
        skewness=[_ci(*r) for r in zip(s["skew"], s.skew_lo, s.skew_hi)],
        mean_vs_nominal=[f"{100 * (m / n - 1):+.2f}%" for m, n in zip(s["mean"], s.nominal)]))


def comparison_table(cmp: pd.DataFrame) -> pd.DataFrame:
    c = cmp
    pct = lambda v: f"{100 * v:+.2f}%"     # noqa: E731
    return pd.DataFrame(dict(
        design=c.design, edge=c.edge,
        sta_mean=c.sta_mean.map(lambda v: f"{v:.2f}"), mc_mean=c["mean"].map(lambda v: f"{v:.2f}"),
        err_mean=c.err_mean.map(pct), sta_sigma=c.sta_sigma.map(lambda v: f"{v:.2f}"),
        mc_sigma=[_ci(*r) for r in zip(c.sigma, c.sigma_lo, c.sigma_hi)], err_sigma=c.err_sigma.map(pct),
        sta_3sigma=c.sta_q3.map(lambda v: f"{v:.2f}"), mc_3sigma=[_ci(*r) for r in zip(c.q3, c.q3_lo, c.q3_hi)],
        err_3sigma=c.err_q3.map(pct), sta_skew=c.sta_skew.map(lambda v: f"{v:.3f}"),
        mean_ok=c.ok_mean.map({True: "yes", False: "**no**"}),
        sigma_ok=c.ok_sigma.map({True: "yes", False: "**no**"})))


def _method_lines(truth: dict, env) -> list:
    ind = truth["independence"]
    ss = truth["seeds"]
    lines = [
        "## The Monte Carlo truth", "",
        f"{len(ss)} samples, seeds {ss[0]}..{ss[-1]}; one deck per sample and path/ring: a per-sample model file holds "
        f"`.option seed=<seed>` and includes the kit's `{env.corner.model_section}_mm` section (mismatch on), so the "
        "runner caches each sample by its seed. Decks: the path check's (OpenSTA's `write_path_spice` export, "
        "lucor/decks/templates/path_tail.sp) and the ring check's (ring_tran.sp) -- the check settings "
        f"(`{env.check.options()}`), never the characterisation's builders or settings. Path value: clock port 50 % "
        "-> u_c/D 50 % (OpenSTA's arrival). Ring value: the period (rising crossings of r0). A sample's run length "
        "comes from the nominal SPICE run, rounded to 2 digits (so the decks do not depend on the library checked).", "",
        "Statistics: mean, sigma (n - 1), mean + 3 sigma (the value OpenSTA reports at `sta_pocv_quantile` 3) and "
        f"skewness; 95 % intervals by percentile bootstrap ({mc.BOOT} resamples, generator seed {mc.BOOT_SEED}); "
        "sigma also by chi-square (normal population).", "",
        "### Independent draws (measured)", "",
        f"{mc.INDEP_COPIES} identical INV x1 copies in one deck (lucor/decks/templates/mc_copies.sp: each behind its "
        f"own {mc.INDEP_R_OHM:g} ohm from one ramp, into its own {mc.INDEP_C_F * 1e15:g} fF), one deck per seed, "
        f"{len(ind['delays_ps'])} seeds: spread of the copies within a deck **{ind['within_sigma_ps']:.3f} ps**, "
        f"spread of one copy across decks **{ind['across_sigma_ps']:.3f} ps**; correlation between copies over the "
        f"seeds: mean {ind['corr_mean']:+.4f}, largest |r| {ind['corr_max']:.3f} of "
        f"{mc.INDEP_COPIES * (mc.INDEP_COPIES - 1) // 2} pairs (for independent copies |r| has a standard error "
        f"of {1 / np.sqrt(len(ind['delays_ps']) - 1):.3f}). A repeated seed gives identical values: "
        f"{ind['repeat_identical']}. So every device draws its own mismatch in a deck, and seeds draw anew.", ""]
    if truth.get("real"):
        lines += ["### Real-logic paths", "",
                  "The worst setup path into the flip-flops of " + ", ".join(sorted({c.run.netlist.top for c in truth["real"]}))
                  + " (lucor/correlate/realpaths.py chooses, exports and sets OpenSTA's arc states), synthesised by "
                  f"Yosys onto `{Path(truth['real_libs'][0]).name}`; the whole-path deck of the real-path check with "
                  "each sample's models. OpenSTA's side is run only where the checked library carries every cell.", ""]
    return lines


def _study_lines(truth: dict) -> list:
    from .report import md_table
    from .lvfcheck import sample_count_study
    lines = []
    rc = truth.get("ring_cycles")
    if rc is not None and len(rc):
        t = rc.groupby("ring").agg(samples=("move", "size"), worst_move=("move", lambda m: m.abs().max()),
                                   ngspice_short_s=("short_s", "mean"), ngspice_full_s=("full_s", "mean")).reset_index()
        t["worst_move"] = t.worst_move.map(lambda v: f"{100 * v:.4f}%")
        lines += ["### Ring cycles (the Monte Carlo's setting, measured)", "",
                  f"The ring decks time {mc.RING_MC_COUNT} periods after {mc.RING_MC_SKIP} let pass (the ring check: "
                  "10 after 5). Nominal and the first seeds, both ways:", "", md_table(t), ""]
    sc = sample_count_study(truth["samples"])
    if len(sc):
        t = sc.pivot_table(index=["design", "edge"], columns="samples", values="ci_rel", sort=False)
        t.columns = [f"n={c}" for c in t.columns]
        t = t.reset_index()
        for c in t.columns[2:]:
            t[c] = t[c].map(lambda v: f"+-{100 * v:.1f}%")
        lines += ["### Sample count (measured)", "",
                  "Half-width of sigma's 95 % bootstrap interval, relative to sigma, on the first n samples "
                  "(chi-square for a normal population: +-19.7 % at 50, +-13.9 % at 100, +-9.8 % at 200):", "",
                  md_table(t), ""]
    return lines


def write_report(path: Path, env, truth: dict, cmp: pd.DataFrame | None, provenance: str, timing: dict, libs=()):
    from .report import md_table
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    png = path.with_suffix(".png")
    synthetic = "SYNTHETIC" in provenance
    plot(truth["samples"], cmp, png, "OpenSTA normal mode" + (" over the SYNTHETIC test library" if synthetic else ""))
    lines = ["# LVF: OpenSTA's statistical arrival vs Monte Carlo of whole paths and rings", ""]
    if synthetic:
        lines += ["> **The library checked here is a SYNTHETIC TEST INPUT** (scripts/make_synthetic_lvf.py: the "
                  "sample library with invented LVF, sigma = 5 % of each delay; this report: `python3 "
                  "scripts/make_synthetic_lvf.py --all-cells build/synthetic_lvf_all.lib && make lvf-check "
                  "LVF_LIB=build/synthetic_lvf_all.lib`). Every OpenSTA column below shows only that the statistical "
                  "runner works; none is a result. The Monte Carlo truth is real. `make lvf-check LVF_LIB=<a library "
                  "with characterised LVF>` gives the proof.", ""]
    lines += [f"Library: {', '.join(f'`{Path(x).name}`' for x in libs)} -- `{provenance}`", "",
              f"Pass marks: mean within {100 * MEAN_TOL:.0f} % of the Monte Carlo mean; sigma within "
              f"{100 * SIGMA_TOL:.0f} % of the Monte Carlo sigma or inside its 95 % bootstrap interval, whichever is "
              "wider. Errors are (STA - MC) / MC.", "",
              f"![Monte Carlo histograms and QQ plot]({png.name})", ""]
    lines += _method_lines(truth, env) + _study_lines(truth)
    lines += ["### Truth per path and ring (ps; [95 % interval])", "",
              "Pipelines DFF -> N FO-2 INV x1 -> DFF (tests/cases/pipeN.v + SPEF), the edge at the capturing D; rings "
              "of the enable NAND and INV x1 (lucor/designs/ring.py).", "",
              md_table(truth_table(truth["summary"])), ""]
    if cmp is not None:
        lines += _comparison_lines(cmp)
    if truth.get("ring_sources") is not None:
        lines += _ring_source_lines(truth)
    lines += ["## Cost", "", ", ".join(f"{k}: {v}" for k, v in timing.items()), ""]
    path.write_text("\n".join(lines) + "\n")


def _comparison_lines(cmp: pd.DataFrame) -> list:
    from .report import md_table
    lines = ["## OpenSTA (statistical mode) vs the Monte Carlo", "",
             "`sta::set_pocv_mode` set before anything is timed; the arrival at the capturing D read at "
             "`sta_pocv_quantile` 0, 1, 2, 3 (lucor/sta/pocv.py says how mean, sigma and skewness are read from "
             "them). Rings: the ring check's loop cut and lap iteration, period = rise lap + fall lap, its sigma "
             "the two laps' in quadrature.", "",
             "Measured on OpenSTA 3.1 (tests/test_lvf_pure.py keeps it on saved output): with the pipelines' SPEF "
             "read, the arrival's variance behind a net is twice the sum of the stage variances `report_checks "
             "-fields variation` prints (without parasitics: the sum). With each net's SPEF capacitance as a "
             "lumped load instead (`set_load`, lucor/sta/pocv.py spef_loads) the variance is the sum and the mean "
             "moves 0.14 % (pipe2; the star's 20 ohm branches are what it leaves out), so the pass marks take the "
             "paths with lumped nets; the SPEF reading is shown beside them.", ""]
    for mode in ("normal", "skew_normal"):
        m = cmp[cmp["mode"] == mode]
        ring = m.edge == "period"
        for spef, c in ((False, m[~m.spef]), (True, m[m.spef & ~ring])):
            if not len(c):
                continue
            what = ("paths with their SPEF (OpenSTA's doubled variance, beside)" if spef
                    else "paths with each net's capacitance lumped, and the rings (the pass marks)")
            lines += [f"### `{mode}`, {what}", "",
                      f"Outside the pass marks: mean {int((~c.ok_mean).sum())}, sigma {int((~c.ok_sigma).sum())} of "
                      f"{len(c)}; worst |error| mean {100 * c.err_mean.abs().max():.2f} %, sigma "
                      f"{100 * c.err_sigma.abs().max():.2f} %, 3-sigma arrival {100 * c.err_q3.abs().max():.2f} %; "
                      f"median sigma error {100 * c.err_sigma.abs().median():.2f} %.", "",
                      md_table(comparison_table(c)), ""]
    return lines


def _ring_source_lines(truth: dict) -> list:
    """Where a ring period's sigma comes from: the Monte Carlo's stage delays
    (mcpaths.ring_breakdown) beside OpenSTA's stage sigmas, and the ring's
    inverter on an ideal ramp (lvfcheck.ring_inverter_on_a_ramp)."""
    from .report import md_table
    b = truth["ring_sources"]
    f = lambda v: f"{v:.3f}"        # noqa: E731
    pct = lambda a, c: f"{100 * (a / c - 1):+.1f}%"     # noqa: E731
    var = pd.DataFrame(dict(
        ring=b.ring, mc_sigma=b.sigma_period.map(f), stages_alone=b.sigma_own.map(f),
        plus_coupled=b.sigma_physical.map(f), uncoupled_pairs_ps2=b.var_rest.map(lambda v: f"{v:+.2f}"),
        sta_sigma=b.sta_period.map(f), sta_vs_mc=[pct(a, c) for a, c in zip(b.sta_period, b.sigma_period)],
        sta_vs_stages_alone=[pct(a, c) for a, c in zip(b.sta_period, b.sigma_own)],
        sta_vs_plus_coupled=[pct(a, c) for a, c in zip(b.sta_period, b.sigma_physical)],
        corr_next=b.corr_next_median.map(lambda v: f"{v:+.3f}"), corr_same=b.corr_same_median.map(lambda v: f"{v:+.3f}"),
        corr_laps=b.corr_laps.map(lambda v: f"{v:+.3f}")))
    st = pd.DataFrame(dict(
        ring=b.ring, inv_fall_mc=b.sigma_inv_fall.map(f), inv_fall_sta=b.sta_inv_fall.map(f),
        inv_rise_mc=b.sigma_inv_rise.map(f), inv_rise_sta=b.sta_inv_rise.map(f),
        nand_fall_mc=b.sigma_nand_fall.map(f), nand_fall_sta=b.sta_nand_fall.map(f),
        nand_rise_mc=b.sigma_nand_rise.map(f), nand_rise_sta=b.sta_nand_rise.map(f)))
    lines = ["## Ring periods: where the sigma comes from (measured)", "",
             "Every ring sample's deck also times each node's two crossings in its first timed period "
             "(lucor/correlate/ring.py `stage_measures`), so each sample gives 2 x stages stage delays (50 % -> 50 %) "
             "that add up to its period. Their covariance splits the period's variance (mcpaths.ring_breakdown): "
             "`stages_alone` -- the stages' own variances summed, what OpenSTA's model does; `plus_coupled` -- with the "
             "covariance of the pairs that share a device or an edge (consecutive stages: one's output edge is the "
             "next one's input; a stage's two delays); `uncoupled_pairs_ps2` -- what every other pair adds, pairs with "
             "nothing in common, whose true covariance is zero: the sampling error of these 200 samples. "
             "`corr_next` / `corr_same`: median correlation of consecutive stages / of one stage's two delays; "
             "`corr_laps`: of OpenSTA's two laps (the NAND of one wave with the inverters of the other).", "",
             md_table(var), "",
             "Per stage (ps): the Monte Carlo's sigma of each kind of stage in the ring (inverters: the root mean "
             "square over the ring's inverters) against the sigma OpenSTA read from the tables for that stage "
             "(`report_checks -fields variation` along the laps; inverters: the median).", "",
             md_table(st), ""]
    r = truth.get("ring_ramp")
    if r:
        rows = [dict(edge=q, input_transition=f"{r[q]['slew']:.5g}", load=f"{r['load']:.5g}", samples=r[q]["samples"],
                     sigma_ps=f"{r[q]['sigma']:.3f} [{r[q]['lo']:.3f}, {r[q]['hi']:.3f}]",
                     table_ps=f"{(b.sta_inv_fall if q == 'cell_fall' else b.sta_inv_rise).median():.3f}",
                     in_ring_ps=f"{(b.sigma_inv_fall if q == 'cell_fall' else b.sigma_inv_rise).median():.3f}")
                for q in ("cell_fall", "cell_rise")]
        lines += [f"The ring's inverter alone on an ideal ramp of the transition its input sees in the ring, into "
                  f"INV x1's input capacitance (a fresh Monte Carlo of the reference family, lucor/reference/deck.py "
                  f"`mc_arc_deck`, seeds {RING_STAGE_SEED}.., chi-square 95 % interval; ngspice {r['sim_s']:.0f} s): "
                  f"the table's conditions, where the tables' sigma is to be judged.", "",
                  md_table(pd.DataFrame(rows)), ""]
    return lines
