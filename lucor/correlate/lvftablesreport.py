"""reports/lvf-tables.md: the variation tables of every corner run, the
plan's interpolation study, the check against a fresh Monte Carlo, costs."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from ..characterise.lvf import FF_PLAN, LVF_PLAN, QUANTITIES, sigma_interval, skewness_se
from ..gates.variation import CHECK_COPIES, CHECK_POINTS, CHECK_SEEDS  # noqa: F401 (the report states them)

# The report's check (make lvf): these arcs (cell, input pin, the first
# sensitising state) and sequential groups, at the variation gate's held-out
# points with its copies and seeds (lucor/gates/variation.py; the gate
# itself judges every group `make lib` writes).  A reference deck of 25
# latch copies per Q edge (or 25 reset flip-flops) at the family's fixed
# 0.499 ps step is ~100 s of ngspice (measured: 51..108 s).
CHECK_ARCS = (("lucor_inv_1", "A"), ("lucor_nand2_1", "B"), ("lucor_nor2_1", "A"), ("lucor_inv_4", "A"),
              ("lucor_aoi21_1", "B1"))
CHECK_GROUPS = (("lucor_dlxtp_1", "clkq"), ("lucor_dfrtp_1", "clear"), ("lucor_dfrtp_1", "clear_high"))
STUDY_ARCS = (("lucor_inv_1", "A"), ("lucor_nor2_1", "A"))


def _arc(d, pin):
    return next(a for a in d.arcs if a.arc.pin == pin)


def readers(lib: Path) -> list:
    """[(tool, mode, what it printed)] of OpenSTA reading `lib` under
    `sta::set_pocv_mode normal` and `skew_normal`, and Yosys' read_liberty."""
    import subprocess
    import tempfile
    out = []
    with tempfile.TemporaryDirectory() as tmp:
        for mode in ("normal", "skew_normal"):
            tcl = Path(tmp) / "read.tcl"
            tcl.write_text(f"sta::set_pocv_mode {mode}\nread_liberty {lib}\n")
            r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                               timeout=300)
            out.append(("OpenSTA", mode, (r.stdout + r.stderr).strip() or ("(nothing)" if r.returncode == 0 else
                                                                          f"exit {r.returncode}")))
        r = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {lib}"], capture_output=True, text=True,
                           timeout=300)
        out.append(("Yosys", "read_liberty -lib", (r.stdout + r.stderr).strip() or
                    ("(nothing)" if r.returncode == 0 else f"exit {r.returncode}")))
    return out


def summary_rows(env, records) -> pd.DataFrame:
    """Per timing group and quantity: sigma and sigma/nominal ranges, mean
    shift and skewness ranges, samples, the sigma's 95 % interval factors."""
    rows = []
    for r in records:
        lo, hi = sigma_interval(1.0, r.samples)
        for q, t in r.tables.items():
            s = np.asarray(t.sigma) * env.t / 1e-12
            nom = np.asarray(r.nominal[q])
            rel = np.asarray(t.sigma) / np.abs(nom)
            rows.append(dict(cell=r.cell, group=r.group.replace(f"{r.cell} ", ""), quantity=q,
                             sigma_ps=f"{s.min():.3g}..{s.max():.3g}",
                             sigma_over_nominal=f"{100 * np.median(rel):.2f}% ({100 * rel.min():.2f}..{100 * rel.max():.1f}%)",
                             mean_shift_ps=f"{np.min(t.mean_shift) * env.t / 1e-12:+.2f}..{np.max(t.mean_shift) * env.t / 1e-12:+.2f}",
                             skewness=f"{np.min(t.skewness):+.2f}..{np.max(t.skewness):+.2f}",
                             samples=r.samples, ci95=f"x{lo:.3f}..x{hi:.3f}", points=r.points,
                             seeds=",".join(str(x) for x in r.seeds), ngspice_s=f"{r.sim_time:.0f}"))
    return pd.DataFrame(rows)


def study_rows(study: pd.DataFrame) -> pd.DataFrame:
    """Held-out points of the interpolation study: worst and median error of
    the carried sigma against the copies' own sigma there."""
    held = study[~study.sampled]
    out = []
    for (arc, q), g in held.groupby(["arc", "quantity"], sort=False):
        e, en = g.err_sigma.abs(), g.err_nominal.abs()
        w = g.loc[e.idxmax()]
        out.append(dict(arc=arc, quantity=q, held_out=len(g), worst_of_sigma=f"{100 * e.max():.1f}% at {w.point}",
                        median_of_sigma=f"{100 * e.median():.1f}%",
                        worst_of_nominal=f"{100 * en.max():.2f}%", median_of_nominal=f"{100 * en.median():.2f}%"))
    return pd.DataFrame(out)


def check_rows(env, check: pd.DataFrame) -> pd.DataFrame:
    t = env.t / 1e-12
    out = check.assign(
        point=[f"{s:g} / {c:g}" for s, c in zip(check.slew, check.load)],
        table_ps=(check.sigma_table * t).map(lambda v: f"{v:.3f}"),
        check_ps=(check.sigma_check * t).map(lambda v: f"{v:.3f}"),
        ci95_ps=[f"{a * t:.3f}..{b * t:.3f}" for a, b in zip(check.ci_low, check.ci_high)],
        ratio=check.ratio.map(lambda v: f"{v:.3f}"),
        f_band=[f"{a:.2f}..{b:.2f}" for a, b in zip(check.f_low, check.f_high)],
        shift_table_ps=(check.mean_shift_table * t).map(lambda v: f"{v:+.2f}"),
        shift_check_ps=(check.mean_shift_check * t).map(lambda v: f"{v:+.2f}"))
    return out[["arc", "quantity", "point", "n_check", "table_ps", "check_ps", "ci95_ps", "within", "ratio", "f_band",
                "within_f", "shift_table_ps", "shift_check_ps"]]


def write_report(path: Path, corners: list):
    """corners: [dict(env, records, nominal_s, lvf_s, study, check)]."""
    from .report import md_table
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    p, f = LVF_PLAN, FF_PLAN
    lo, hi = sigma_interval(1.0, p.samples)
    flo, fhi = sigma_interval(1.0, f.samples)
    lines = [
        "# LVF tables: variation from the kit's mismatch models", "",
        "Every timing arc of every cell carries `ocv_sigma_cell_rise/fall`, `ocv_sigma_rise/fall_transition` "
        "(`sigma_type : early_and_late`) and the skew-normal description `ocv_std_dev_*`, `ocv_mean_shift_*`, "
        "`ocv_skewness_*` on its own 7x7 index (lucor/characterise/lvf.py, written by lucor/liberty/cells.py).", "",
        "## How", "",
        "* **Samples**: decks of the LVF family (`lucor/decks/templates/lvf_arc.sp`): 50 copies of the cell side by "
        "side on one ideal input ramp, each its own output and load; the kit's `*_mm` section draws the threshold "
        "mismatch per subcircuit instance, so a deck gives 50 independent samples (tests/test_lvf.py: one-way ANOVA "
        "between decks, neighbouring copies uncorrelated); the sample file's `.option seed` fixes the draw (a deck of "
        "10 copies repeats the first 10 of a deck of 25 to 1e-4).",
        "* **Drive multipliers**: a device at m = k is one instance to ngspice and draws ONCE, with the sigma of "
        "1/sqrt(l w mult) at the subcircuit's own mult = 1: INV x4 kept at m = 4 equals INV x1 at a quarter of the "
        "load copy for copy (tests/test_lvf.py), i.e. its spread would be INV x1's (overstated by sqrt(4)). The LVF "
        "decks write every m = k device out as k instances (k fingers, k draws): INV x4's sigma is then about half of "
        "INV x1's (measured ratio in the test).",
        f"* **Plan**: combinational arcs: the grid points at rows x columns {p.rows} x {p.cols} (16 of 49), "
        f"{p.seeds} decks x {p.copies} copies = {p.samples} samples per point; CLK->Q (the latch's GATE->Q, its "
        f"enable opening) and the clear arc (with the clock low and, in its own decks, high): the same "
        f"points, {f.samples} samples. Sigma's own 95 % interval (chi-square): x{lo:.3f}..x{hi:.3f} at {p.samples} "
        f"samples, x{flo:.3f}..x{fhi:.3f} at {f.samples}; skewness' standard error {skewness_se(p.samples):.2f} "
        f"({skewness_se(f.samples):.2f}).",
        "* **Carrying to the other 33 points**: every copy is the same physical sample at every point of its deck, "
        "and its deviation from the nominal copy (the same deck family with the kit's nominal models, so the family's "
        "own small offset never enters the mean shift) is its devices' mismatch times smooth sensitivities; each "
        "copy's deviation, scaled by the nominal value (a delay's by |nominal| + input transition: delays cross zero "
        "at slow ramps and light loads, their spread does not), is carried to every grid point by a cubic spline in "
        "log(input transition) and log(load), and added to SPICE's nominal grid value there. Sigma, mean shift and "
        "skewness are then those of the carried samples.",
        "* **Choosing the plan** (measured while building it; INV x1 A->Y and NOR2 x1 A->Y, 100 copies at all 49 "
        "points, the carried sigma against the copies' own at the points a plan skips, so only the interpolation "
        "differs): with the scaled deviations and a cubic spline, 3x3 points (0, 3, 6) miss sigma by 8.8 % "
        "median (all four tables), delays' by 32 % worst; 4x4 (0, 2, 4, 6) 5.3 % / 19 %; 5x5 (0, 1, 3, 5, 6) 2.8 % / 18 %; bilinear instead of "
        "cubic on 4x4 4.0 % / 26 %; unscaled deviations up to 184 %, deviations relative to the nominal up to 516 % "
        "(delays near zero). Transitions miss by up to 2-3x their own sigma where that sigma is 0.1-0.5 % of the "
        "value (slow input, light load: the output follows the input ramp), 0.2-1.2 ps. Cost: a copy costs ngspice "
        "time in proportion to its devices, 0.04 s per point (both edges) for INV x1's two on the machine `chip`; 16 points "
        "x 50 copies of every arc and flip-flop arc is what fits ~1 h of ngspice per corner, and 50 copies' sigma "
        "has the interval x0.835..x1.245 (measured: INV x1/x2/x4, two seeds' 50 copies each at the 16 points: "
        "192 ratios of sigma, 95 % of them in 0.79..1.30, the F band 0.75..1.33).",
        "* **Step rule** (characterisation numerics): the ramp rule across the input ramp (breakpoints), the edge rule "
        "(20-80 time / 30, x0.8) across the window holding every copy's output edge, the coarser of the two elsewhere; "
        "the transient ends 2 delays + 6 20-80 times past the ramp; a latch's opening enable ramp at the nominal "
        "decks' finer latch rule (sequential.LATCH_RAMP_SPAN: the latch switches inside the ramp) over the whole "
        "ramp, as mismatch moves where each copy opens. Against the nominal decks' rule (ramp rule "
        "everywhere) on INV x1's 49 points x 50 copies, the same copies: delays move by at most 0.012 %, transitions "
        "by 0.19 ps, sigma by at most 0.12 %. The nominal copy reproduces the nominal tables within 0.08 %. "
        "Every output window starts no earlier than the input ramp: a window that began in the quiet stretch "
        "before it put a breakpoint 0.2 / 6.9 fs after t = 0 at ss (AOI21 B1, 0.01 ns, 1.08 fF), and ngspice "
        "aborted its first time step (\"timestep too small\"); starting at the ramp moves the values of decks that "
        "converged either way by at most 0.258 of the numerical budget (0.2 %, 0.04 ps; median 0.007; sigma by at "
        "most 0.38 %: `scripts/lvf_window_study.py`, 264 plan points of AOI21, MUX2, INV x1, NOR2 x1 at ss and tt, "
        "10 copies).",
        "",
    ]
    lines += kept_sections(path, [c["env"].corner.name for c in corners])
    for c in corners:
        env = c["env"]
        cells = sorted({r.cell for r in c["records"]})
        lines += [f"## {env.corner.name}", "", f"Cells with timing arcs: {len(cells)} ({', '.join(cells)}).", "",
                  f"Cost: variation {c['lvf_s']:.0f} s of ngspice against the nominal characterisation's "
                  f"{c['nominal_s']:.0f} s: **x{c['lvf_s'] / c['nominal_s']:.2f}** (all decks as recorded).", "",
                  md_table(summary_rows(env, c["records"])), ""]
        if c.get("readers"):
            lines += [f"Readers of `{c['lib']}`: " + "; ".join(f"{t} ({m}): {w}" for t, m, w in c["readers"]), ""]
        if c.get("study") is not None:
            lines += ["### Interpolation study (held-out grid points, the same copies)", "",
                      "Each arc's copies simulated at all 49 points (the tables' own seeds and decks); at the 33 "
                      "points the plan skipped, the carried sigma against the copies' own. Errors relative to "
                      "sigma, and to the nominal value.", "",
                      md_table(study_rows(c["study"])), ""]
        if c.get("check") is not None:
            ch = c["check"]
            lines += ["### Check: fresh Monte Carlo, independent deck family, other seeds", "",
                      f"Reference family (lucor/reference/deck.py `mc_arc_deck`, `mc_seq_deck` for a sequential "
                      f"cell's clock and clear groups), seeds {c['check_seeds']}, "
                      f"{CHECK_COPIES} x {CHECK_SEEDS} samples per output edge, at held-out points (row, column) "
                      f"{c.get('check_points', list(CHECK_POINTS))}. `within`: the table's sigma inside the fresh Monte Carlo's 95 % "
                      f"interval; `f_band`: the 95 % band of sigma_table / sigma_check for two samples of the same "
                      f"sigma ({p.samples} and {CHECK_COPIES * CHECK_SEEDS}). ngspice {ch.attrs.get('sim_time', 0):.0f} s.",
                      "", f"Within the check's interval: {int(ch.within.sum())} of {len(ch)}; within the F band: "
                      f"{int(ch.within_f.sum())} of {len(ch)}; ratio median {ch.ratio.median():.3f}, "
                      f"worst {ch.ratio.iloc[(ch.ratio - 1).abs().argmax()]:.3f}.", "",
                      md_table(check_rows(env, ch)), ""]
    path.write_text("\n".join(lines) + "\n")


def kept_sections(path: Path, run: list) -> list:
    """The lines of the corner sections (`## <corner>` to the next `## `) of
    the report already at `path` for corners not in `run`: a run at some
    corners leaves the others' tables, study and check as last written."""
    if not Path(path).exists():
        return []
    out, keep = [], False
    for line in Path(path).read_text().splitlines():
        if line.startswith("## "):
            name = line[3:].strip()
            keep = name not in run and name != "How"
        if keep:
            out.append(line)
    return out
