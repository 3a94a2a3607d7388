"""Variation (LVF) tables: how the kit's mismatch models draw, the LVF deck
family, one cell's tables on a small plan, the Liberty they make (OpenSTA in
both pocv modes, Yosys) and their check against a fresh Monte Carlo of the
independent reference family.  The full set: `make lvf` (reports/lvf-tables.md)."""
from __future__ import annotations

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lucor.characterise.combinational import rule_values
from lucor.characterise import lvf
from lucor.characterise.lvf import Copies, LvfJob, LvfPlan

CENTRE = 3          # the grid's centre index (7 points)


# --- pure ---------------------------------------------------------------------

def test_unroll_multipliers_writes_k_instances():
    text = (".subckt c A Y VPWR VGND\n"
            "XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=4\n"
            "XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1\n.ends c\n")
    out = lvf.unroll_multipliers(text).splitlines()
    assert [x.split()[0] for x in out if x.startswith("X")] == ["XMP_u0", "XMP_u1", "XMP_u2", "XMP_u3", "XMN"]
    assert all(x.endswith("m=1") for x in out if x.startswith("X"))
    assert lvf.unroll_multipliers(text.replace("m=4", "m=1")) == text.replace("m=4", "m=1")


def test_moments_match_scipy():
    from scipy.stats import chi2, skew
    rng = np.random.default_rng(5)
    v = rng.gamma(4.0, size=(3, 200))
    assert np.allclose(lvf.skewness(v, 1), skew(v, axis=1, bias=False), rtol=1e-12)
    lo, hi = lvf.sigma_interval(2.0, 101)
    assert math.isclose(lo, 2.0 * math.sqrt(100 / chi2.ppf(0.975, 100)), rel_tol=1e-12)
    assert math.isclose(hi, 2.0 * math.sqrt(100 / chi2.ppf(0.025, 100)), rel_tol=1e-12)
    assert 0.87 < lo / 2 < 0.88 and 1.16 < hi / 2 < 1.17


def test_interpolate_copies_through_points_and_exact_on_cubics():
    slews = np.geomspace(0.01, 1.5, 7)
    loads = np.geomspace(0.001, 0.18, 7)
    x, y = np.meshgrid(np.log(slews), np.log(loads), indexing="ij")
    f = np.stack([(0.3 * x ** 3 - x * y + 2 * y ** 2 + k).ravel() for k in range(3)], axis=1)
    rows = cols = (0, 2, 4, 6)
    sub = [r * 7 + c for r in rows for c in cols]
    out = lvf.interpolate_copies(slews, loads, rows, cols, f[sub], 3)
    assert np.allclose(out[sub], f[sub], atol=1e-12)
    assert np.allclose(out, f, atol=1e-9)


def test_liberty_variation_groups():
    """The writer's groups for one NLDM table: the names OpenSTA 3.1 reads,
    the table's template and index, sigma twice (ocv_sigma with its
    sigma_type, ocv_std_dev), the mean shift and the skewness."""
    from lucor.liberty.cells import lvf_tables
    from lucor.liberty.model import Group
    t = Group("timing")
    var = lvf.LvfTable("cell_rise", (1e-3, 2e-3, 3e-3, 4e-3), (1e-4, -1e-4, 0.0, 2e-4), (0.1, 0.2, -0.1, 0.0))
    lvf_tables(t, "cell_rise", "del_2_2", [0.01, 0.1], [0.001, 0.01], var)
    text = t.text()
    names = [g.kind for g in t.items]
    assert names == ["ocv_sigma_cell_rise", "ocv_std_dev_cell_rise", "ocv_mean_shift_cell_rise",
                     "ocv_skewness_cell_rise"]
    assert all(g.args == ("del_2_2",) for g in t.items)
    assert text.count("sigma_type : early_and_late;") == 1
    assert '"0.001, 0.002"' in text and '"0.0001, -0.0001"' in text and '"-0.1, 0"' in text


def test_edge_stop_on_whole_ps():
    from lucor.characterise.flow import make_env
    env = make_env()
    tstop, t_end = lvf.edge_stop(env, 0.0531329, 23.7e-12, 11.3e-12)
    assert abs(tstop / 1e-12 - round(tstop / 1e-12)) < 1e-9 and t_end < tstop


def test_output_window_starts_at_the_input_ramp():
    """The edge that made ngspice abort at ss (AOI21 B1 when A1&!A2, input
    transition 0.01 ns, 1.08 fF, input falling: nominal delay 62.27 ps,
    20-80 time 61.03 ps): its window, as wide as the copies need, used to
    start 0.2 fs after t = 0 ("timestep too small; initial timepoint");
    it starts at the input ramp, and no breakpoint of the deck's block lies
    in the quiet stretch before the ramp."""
    import re
    from lucor.cells.table import CELLS
    from lucor.characterise.combinational import edge_pair
    from lucor.characterise.common import Arc
    from lucor.characterise.flow import make_env
    from lucor.kit import read_corner
    env = make_env(read_corner("ss_100C_1v60"))
    arc = Arc("lucor_aoi21_1", "B1", "Y", (("A1", 1), ("A2", 0)))
    point = (0.01, 0.00108)
    job = LvfJob(arc, (point,), (((19.7907e-12, 16.658e-12), (62.2703e-12, 61.0291e-12)),), Copies(2), None)
    e = edge_pair(env, point[0])
    for edge in (1, 2):
        lo, n, h = lvf.nominal_window(env, job, 0, edge)
        assert lo >= e.td and n > 0 and h > 0, (edge, lo, e.td)
    lo2 = lvf.nominal_window(env, job, 0, 2)[0]
    assert lo2 == e.td                  # the nominal window would have begun before the ramp
    deck = lvf.lvf_arc_deck(env, job)
    assert CELLS["lucor_aoi21_1"].name in deck.text and deck.timeout >= 3600
    corners = [float(t) * 1e-12 for line in re.findall(r"alter @vbrk\d+\[pwl\] = \[ (.*?) \]", deck.text)
               for t in line.split()[0::2][1:-1] for t in [t.rstrip("p")]]
    assert corners and min(corners) >= e.td * (1 - 1e-9), min(corners)


# --- the kit's mismatch models: how they draw ----------------------------------

def _nominal(env, cell_name, point, executor):
    """One arc's nominal (delay, 20-80) per edge at `point`, from the nominal deck."""
    from lucor.cells.table import CELLS
    from lucor.characterise.combinational import reduce_arc, run_arc_decks
    from lucor.characterise.common import combinational_arcs
    arc = combinational_arcs(CELLS[cell_name])[0]
    ar = reduce_arc(env, arc, [point], run_arc_decks(env, [(arc, [point], "lvf test")], executor)[0])
    return arc, lvf.nominal_edges(env, ar, [point], lvf.arc_edge_tables(ar))


def test_copies_in_one_deck_draw_independently(executor):
    """INV x1 at the grid's centre: 4 decks (seeds) x 25 copies.  The copies
    of one deck are independent samples (no deck-wide draw: the spread within
    a deck is the spread between decks, one-way ANOVA; neighbouring copies
    uncorrelated), and a seed fixes every copy's draw (a deck of 10 copies
    repeats the first 10 of the deck of 25)."""
    from scipy.stats import f_oneway, pearsonr
    from lucor.characterise.flow import make_env
    env = make_env()
    g = env.corner.transition_grid
    point = (g[CENTRE], 0.01495)
    arc, nom = _nominal(env, "lucor_inv_1", point, executor)
    jobs = [LvfJob(arc, (point,), nom, Copies(25), lvf.CHECK_SEED + 900 + k) for k in range(4)]
    jobs.append(LvfJob(arc, (point,), nom, Copies(10), lvf.CHECK_SEED + 900))
    res = lvf.run_lvf_decks(env, jobs, executor)
    v = [lvf.reduce_lvf(env, j, r)["cell_rise"][0] for j, r in zip(jobs, res)]
    p_anova = f_oneway(*v[:4]).pvalue
    a = np.concatenate([x[:-1] for x in v[:4]])
    b = np.concatenate([x[1:] for x in v[:4]])
    r = pearsonr(a, b).statistic
    rel = np.abs(v[4] / v[0][:10] - 1).max()
    within = np.mean([x.std(ddof=1) for x in v[:4]])
    print(f"ANOVA p {p_anova:.3f}, neighbour correlation {r:+.3f} (n {len(a)}), sigma within a deck "
          f"{within * 1e3:.3f} ps of {v[0].mean() * 1e3:.2f} ps, same seed 10 vs 25 copies: worst {100 * rel:.4f} %")
    assert p_anova > 0.01                       # no deck-wide component
    assert abs(r) < 2.6 / math.sqrt(len(a))     # 99 % band of a zero correlation
    assert within > 0.005 * v[0].mean()         # the copies do differ (mismatch is on)
    assert rel < 1e-4                           # the seed fixes the draw; only the step moves it


def test_multiplier_is_one_draw_fingers_are_k(executor):
    """INV x4 is INV x1 with m = 4 on both devices.  Kept as m = 4, a copy
    draws once with INV x1's sigma (its delay at 4 x load equals INV x1's
    copy for copy: the same draws); written out as 4 instances per device
    (the LVF decks) its sigma is about half of INV x1's (1/sqrt(4))."""
    from lucor.characterise.flow import make_env
    env = make_env()
    g = env.corner.transition_grid
    p1, p4 = (g[CENTRE], 0.01495), (g[CENTRE], 4 * 0.01495)
    arc1, nom1 = _nominal(env, "lucor_inv_1", p1, executor)
    arc4, nom4 = _nominal(env, "lucor_inv_4", p4, executor)
    seed = lvf.CHECK_SEED + 950
    jobs = [LvfJob(arc1, (p1,), nom1, Copies(50), seed), LvfJob(arc4, (p4,), nom4, Copies(50, unroll=False), seed)]
    jobs += [LvfJob(arc4, (p4,), nom4, Copies(50), seed + k) for k in (0, 1)]
    res = lvf.run_lvf_decks(env, jobs, executor)
    x1, kept, *unrolled = [lvf.reduce_lvf(env, j, r)["cell_fall"][0] for j, r in zip(jobs, res)]
    unrolled = np.concatenate(unrolled)
    same = np.abs(kept / x1 - 1).max()
    ratio = unrolled.std(ddof=1) / x1.std(ddof=1)
    from lucor.gates.variation import f_interval
    lo, hi = f_interval(len(unrolled), len(x1))
    print(f"m=4 kept vs INV x1 at 1/4 load: copy for copy within {100 * same:.3f} %; sigma x1 "
          f"{x1.std(ddof=1) * 1e3:.3f} ps, m=4 kept {kept.std(ddof=1) * 1e3:.3f} ps, written out "
          f"{unrolled.std(ddof=1) * 1e3:.3f} ps: ratio {ratio:.3f} (1/2 expected, F band x{lo:.2f}..{hi:.2f})")
    assert same < 0.002                               # one draw per m = 4 device: INV x1's copies
    assert lo * 0.5 <= ratio <= hi * 0.5              # 4 draws per device: sigma / 2
    assert ratio < lo                                 # and not INV x1's (ratio 1 rejected)


# --- one cell's tables on a small plan, the Liberty, the check ------------------

CI_PLAN = LvfPlan(rows=(0, 2, 4, 6), cols=(0, 2, 4, 6), copies=25, seeds=1)
CI_CHECK_COPIES, CI_CHECK_SEEDS = 25, 2


@pytest.fixture(scope="module")
def inv_lvf(gated, executor, tmp_path_factory):
    """INV x1's variation tables on CI_PLAN (16 points x 25 copies), judged
    by the variation gate (lucor/gates/run.py gate_variation) on the scope's
    sample (lucor/spec.py: CI judges INV x1's group at the gate's points,
    2 x 25 fresh copies each) and written, as lib writes a cell, with the
    session's other cells' files into a merged library: only the groups the
    gate judged and passed carry ocv_* tables."""
    from dataclasses import replace
    from lucor.gates import verdict as G
    from lucor.gates.run import Gated, gate_variation, write_library
    from lucor.gates.variation import VariationSample
    from lucor.liberty.merge import merge
    from lucor.spec import scope
    env, data, g, paths, _ = gated
    d = replace(data["lucor_inv_1"], lvf={})        # the session's data stays without variation
    records = lvf.characterise_lvf(env, {"lucor_inv_1": d}, executor, plan=CI_PLAN)
    v = G.Verdict(env.corner.name, ("lucor_inv_1",), [i for i in g.verdict.items if i.cell == "lucor_inv_1"])
    gi = Gated(v, {}, g.candidate)
    sc = scope()
    gate_variation(env, {"lucor_inv_1": d}, gi, executor,
                   VariationSample(seeds=sc.variation_seeds, groups=sc.variation_groups))
    out = tmp_path_factory.mktemp("lvf")
    (inv,), _ = write_library(env, {"lucor_inv_1": d}, v, out / "cells", None, candidate=g.candidate.parent / "cells")
    others = [p for p in paths if p.stem != "lucor_inv_1"]
    merged = merge(sorted(others + [inv]), out / "lucor_lvf.lib", "lucor_lvf", env.corner, notes=v.header_lines())
    return env, d, records, inv, merged, gi


def test_lvf_deck_family_reproduces_the_nominal_tables(inv_lvf, executor):
    """The nominal copy (the LVF decks with the kit's nominal models) against
    the nominal characterisation at the plan's points: within the numerical
    settings' budget (MOVE_TIMING of the value, numerics.py)."""
    from lucor.sim.numerics import MOVE_TIMING
    env, d, *_ = inv_lvf
    ar = d.arcs[0]
    job = lvf.arc_jobs(env, ar, d.loads, CI_PLAN, lvf.seed_base("lucor_inv_1"))[0]
    got = lvf.reduce_lvf(env, job, lvf.run_lvf_decks(env, [job], executor)[0])
    sub = [r * 7 + c for r in CI_PLAN.rows for c in CI_PLAN.cols]
    worst = max(np.abs(got[q][:, 0] / rule_values(ar, q)[sub] - 1).max()
                for q in lvf.QUANTITIES)
    print(f"nominal copy vs nominal tables: worst {100 * worst:.4f} % (budget {100 * MOVE_TIMING:.1f} %)")
    assert worst < MOVE_TIMING


def test_lvf_tables_cover_every_point(inv_lvf):
    env, d, records, *_ = inv_lvf
    (rec,) = records
    tabs = d.lvf[d.arcs[0].arc]
    assert set(tabs) == set(lvf.QUANTITIES) and rec.samples == CI_PLAN.samples
    slews = np.repeat(env.corner.transition_grid, len(d.loads))
    for q, t in tabs.items():
        nom = rule_values(d.arcs[0], q)
        rel = np.asarray(t.sigma) / lvf.deviation_scale(env, q, nom, slews)
        assert len(t.sigma) == 49 and np.all(np.isfinite(t.sigma)) and np.all(np.asarray(t.sigma) > 0), q
        # mismatch spreads every delay and transition by ~0.1 .. 30 % of its scale (a delay's: |nominal| +
        # input transition, as a delay crosses zero at slow ramps and light loads; reports/lvf-tables.md)
        assert 1e-4 < rel.min() and rel.max() < 0.3, (q, rel.min(), rel.max())
        assert np.all(np.isfinite(t.mean_shift)) and np.all(np.isfinite(t.skewness)), q


def _sta(tcl: str, tmp) -> tuple:
    f = tmp / "t.tcl"
    f.write_text(tcl)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(f)], capture_output=True, text=True,
                       timeout=120)
    return p.returncode, (p.stdout + p.stderr).strip()


POCV_TCL = """sta::set_pocv_mode {mode}
read_liberty {lib}
read_verilog {v}
link_design top
create_clock -name clk -period 10
set_input_delay 0 -clock clk [get_ports a]
set_output_delay 0 -clock clk [get_ports y]
set_input_transition 0.1 [get_ports a]
set_load 0.01 [get_ports y]
report_checks -digits 6
"""


def _arrival(text: str) -> float:
    """The data arrival time of report_checks' text (in pocv mode: at the
    pocv quantile; its json gives the mean)."""
    import re
    return float(re.search(r"^\s*([-0-9.]+)\s+data arrival time", text, re.M).group(1))


def _two_inverters(tmp_path: Path) -> Path:
    """The pocv checks' design: two INV x1 in a row (Verilog)."""
    v = tmp_path / "top.v"
    v.write_text("module top (a, y);\n  input a; output y;\n  wire n1;\n"
                 "  lucor_inv_1 u1 (.A(a), .Y(n1));\n  lucor_inv_1 u2 (.A(n1), .Y(y));\nendmodule\n")
    return v


@pytest.mark.parametrize("mode", ["normal", "skew_normal"])
def test_opensta_reads_lvf_silently_and_uses_it(inv_lvf, characterised, tmp_path, mode):
    """OpenSTA 3.1 reads the library with the variation groups without a
    word in both pocv modes, and uses them: the arrival at its pocv quantile
    through two INV x1 is later with them than without."""
    env, d, records, inv, merged, _ = inv_lvf
    v = _two_inverters(tmp_path)
    rc, printed = _sta(f"sta::set_pocv_mode {mode}\nread_liberty {merged}\n", tmp_path)
    assert rc == 0 and printed == "", printed
    rc, with_lvf = _sta(POCV_TCL.format(mode=mode, lib=merged, v=v), tmp_path)
    assert rc == 0, with_lvf
    rc, without = _sta(POCV_TCL.format(mode=mode, lib=characterised[3], v=v), tmp_path)
    assert rc == 0, without
    a1, a0 = _arrival(with_lvf), _arrival(without)
    print(f"{mode}: arrival {a0:.6g} without variation, {a1:.6g} with")
    assert a1 > a0 * 1.005


SAMPLES = sorted((Path(__file__).resolve().parent.parent / "samples").glob("lucor_*.lib"))


def _with_lvf(lib: Path) -> bool:
    return "ocv_sigma_cell_rise" in lib.read_text()


@pytest.mark.parametrize("lib", [p for p in SAMPLES if _with_lvf(p)], ids=lambda p: p.stem)
@pytest.mark.parametrize("mode", ["normal", "skew_normal"])
def test_sample_library_with_lvf_read_in_pocv_mode(lib, mode, tmp_path):
    """Each committed library with variation tables (samples/, one per corner
    `make lib` ran with LVF): OpenSTA 3.1 reads it without a word in both
    pocv modes and uses the tables -- through two INV x1 the arrival at
    quantile 3 is later than at quantile 0 (the mean) -- and Yosys maps
    with it."""
    v = _two_inverters(tmp_path)
    rc, printed = _sta(f"sta::set_pocv_mode {mode}\nread_liberty {lib}\n", tmp_path)
    assert rc == 0 and printed == "", printed
    arrivals = []
    for q in (0, 3):
        rc, out = _sta(POCV_TCL.format(mode=mode, lib=lib, v=v).replace(
            "report_checks", f"sta::set_pocv_quantile {q}\nreport_checks"), tmp_path)
        assert rc == 0, out
        arrivals.append(_arrival(out))
    print(f"{lib.stem} {mode}: arrival {arrivals[0]:.6g} at the mean, {arrivals[1]:.6g} at 3 sigma")
    assert arrivals[1] > arrivals[0] * 1.005
    if mode == "normal":
        from tests._tools import yosys_map
        rc, log, types = yosys_map("adder4.v", "adder4", f"abc -liberty {lib}", tmp_path / "mapped.json")
        assert rc == 0, log
        assert "lucor_inv_1" in types or "lucor_nand2_1" in types, sorted(set(types))


def test_yosys_reads_and_maps_with_lvf(inv_lvf, tmp_path):
    from tests._tools import yosys_map
    merged = inv_lvf[4]
    rc, log, types = yosys_map("adder4.v", "adder4", f"abc -liberty {merged}", tmp_path / "mapped.json")
    assert rc == 0, log
    assert "lucor_inv_1" in types, sorted(set(types))


def test_lvf_sigma_against_fresh_monte_carlo(inv_lvf):
    """The variation gate's items on INV x1 (inv_lvf): at each of the gate's
    held-out points the table's sigma against a fresh Monte Carlo of the
    reference family (other seeds, own deck text, Gear and the check
    tolerances), within the 95 % band of the ratio of two samples' sigmas
    (F; the table's 25 and the check's 50 per output edge).  make lib judges
    every group of every cell (4 x 25 fresh copies per point)."""
    from lucor.gates import verdict as G
    *_, inv, merged, gi = inv_lvf
    df = gi.frames[G.LVF]
    for _, r in df.iterrows():
        print(f"{r.quantity} at {r.slew:g} ns / {r.load:g} pF: table {r.sigma_table * 1e3:.3f} ps, check "
              f"{r.sigma_check * 1e3:.3f} ps, ratio {r.ratio:.3f} (band {r.f_low:.2f}..{r.f_high:.2f})")
    items = gi.verdict.of(G.LVF)
    assert len(df) == 12 and len(items) == 4 and set(df.n_check) == {50}
    assert all(i.ok for i in items), [i.measured for i in items if not i.ok]
    assert "ocv_sigma_cell_rise" in inv.read_text()


def test_lvf_step_rule_refined(characterised, executor):
    """The LVF decks' step rule (lvf.py: the ramp rule across the input ramp,
    the edge rule across the copies' output window, the coarser elsewhere;
    the transient's length) refined on its own -- step/4, and Gear -- on 10
    copies of NAND2 x1 at four corner points of the plan: every copy's delay
    and transition moves by less than the numerical settings' budget
    (MOVE_TIMING of the value, MOVE_TIMING_ABS_S under it), the budget the
    nominal decks are held to."""
    from dataclasses import replace
    from lucor.sim.numerics import MOVE_TIMING, MOVE_TIMING_ABS_S
    env, data, *_ = characterised
    d = data["lucor_nand2_1"]
    ar = d.arcs[0]
    g = env.corner.transition_grid
    pts = tuple((g[r], d.loads[c]) for r in (0, 6) for c in (0, 6))
    nom = lvf.nominal_edges(env, ar, pts, lvf.arc_edge_tables(ar))
    job = LvfJob(ar.arc, pts, nom, Copies(10), lvf.CHECK_SEED + 970)
    base = lvf.reduce_lvf(env, job, lvf.run_lvf_decks(env, [job], executor)[0])
    for what in ("step/4", "method"):
        e2 = replace(env, numerics=env.numerics.refined(what))
        got = lvf.reduce_lvf(e2, job, lvf.run_lvf_decks(e2, [job], executor)[0])
        worst = 0.0
        for q in lvf.QUANTITIES:
            budget = np.maximum(MOVE_TIMING * np.abs(base[q]), MOVE_TIMING_ABS_S / env.t)
            worst = max(worst, float((np.abs(got[q] - base[q]) / budget).max()))
        print(f"{what}: worst movement {worst:.2f} of the budget")
        assert worst < 1.0, what


# --- the sequential cells' edge groups: the latch's GATE->Q, the clear with the clock high

def test_every_edge_group_of_the_sequential_cells_has_its_decks(characterised):
    """lvf.flipflop_jobs gives the latch its GATE->Q decks (the enable
    rising on copies holding !D, .ic on S, the enable's ramp at the nominal
    decks' finer latch rule) and the reset flip-flop its clear decks at both
    clock levels (the clock high: .ic on the master node M too), each as
    the nominal copy and the plan's seeds.  No ngspice."""
    from lucor.characterise.combinational import edge_pair, edge_step
    from lucor.characterise.sequential import LATCH_RAMP_SPAN
    env, data, *_ = characterised
    latch = lvf.flipflop_jobs(env, data["lucor_dlxtp_1"], CI_PLAN, 1)
    assert set(latch) == {"clkq"} and len(latch["clkq"]) == 2 * (1 + CI_PLAN.seeds)
    for j in latch["clkq"]:
        new = dict(j.arc.state)["D"]
        assert j.arc.pin == "GATE" and j.edges == (1,) and j.levels == ((1 - new, new),) and j.ic == new
    slow = env.corner.transition_grid[-1]
    job = latch["clkq"][0]
    e = edge_pair(env, slow)
    lo, n, h = lvf.ramp_window(env, job, e, 1)
    assert h == pytest.approx(edge_step(LATCH_RAMP_SPAN * e.tramp, env.numerics.step_scale)) and h < e.tstep
    assert n * h == pytest.approx(e.tramp, rel=1e-3)
    ff = lvf.flipflop_jobs(env, data["lucor_dfrtp_1"], CI_PLAN, 1)
    assert set(ff) == {"clkq", "clear", "clear_high"}
    for key, clock in (("clear", 0), ("clear_high", 1)):
        j = ff[key][1]
        assert dict(j.arc.state) == {"D": 1, "CLK": clock} and j.arc.pin == "RESET_B" and j.edges == (2,)
        text = lvf.lvf_arc_deck(env, j).text
        assert (".ic v(x0.m)=" in text) == bool(clock), key
    # a flip-flop's clock ramp keeps the ramp rule
    j = lvf.flipflop_jobs(env, data["lucor_dfxtp_1"], CI_PLAN, 1)["clkq"][0]
    assert lvf.ramp_window(env, j, e, 1)[2] == e.tstep


def test_sequential_lvf_deck_family_reproduces_the_nominal_tables(characterised, executor):
    """The nominal copy of the latch's GATE->Q decks and of the clear-with-
    the-clock-high decks (the LVF family with the kit's nominal models)
    against the nominal characterisation at the plan's corner points: within
    the numerical settings' budget (MOVE_TIMING of the value)."""
    from lucor.sim.numerics import MOVE_TIMING
    env, data, *_ = characterised
    g = env.corner.transition_grid
    for name, key, res in (("lucor_dlxtp_1", "clkq", data["lucor_dlxtp_1"].flipflop.clkq),
                           ("lucor_dfrtp_1", "clear_high", data["lucor_dfrtp_1"].flipflop.clear_high)):
        d = data[name]
        pts = tuple((g[r], d.loads[c]) for r in (0, 6) for c in (0, 6))
        idx = [r * len(d.loads) + c for r in (0, 6) for c in (0, 6)]
        jobs = [lvf._subset(j, pts) for j in lvf.flipflop_jobs(env, d, CI_PLAN, 1)[key] if j.seed is None]
        got = {}
        for j, r in zip(jobs, lvf.run_lvf_decks(env, jobs, executor)):
            got.update(lvf.reduce_lvf(env, j, r))
        worst = max(np.abs(got[q][:, 0] / np.asarray(getattr(res, q))[idx] - 1).max() for q in got)
        print(f"{name} {key}: nominal copy vs nominal tables, worst {100 * worst:.4f} % "
              f"(budget {100 * MOVE_TIMING:.1f} %)")
        assert worst < MOVE_TIMING, (name, key)


@pytest.mark.parametrize("passes", [True, False])
def test_a_missed_variation_group_loses_only_its_ocv_tables(inv_lvf, tmp_path, passes):
    """The variation gate's verdict (lucor/gates/verdict.py): a group whose
    sigma misses its fresh Monte Carlo keeps its nominal tables and loses its
    ocv_* groups, named in the merged header; one that passes keeps them."""
    from lucor.gates.run import write_library
    from lucor.gates import verdict as G
    env, d, *_ = inv_lvf
    label = d.arcs[0].arc.label
    item = G.GateItem(G.LVF, "lucor_inv_1", f"{label} cell_rise sigma", passes, "ratio", 0.3, "F band", group=label)
    v = G.Verdict(env.corner.name, ("lucor_inv_1",), [item])
    v.groups = {"lucor_inv_1": [label]}
    (path,), merged = write_library(env, {"lucor_inv_1": d}, v, tmp_path / "cells", tmp_path / "lucor_v.lib")
    text = path.read_text()
    assert "cell_rise (" in text and "fall_transition (" in text
    assert ("ocv_sigma_cell_rise" in text) == passes and ("ocv_std_dev_fall_transition" in text) == passes
    assert (f"No ocv_* groups on lucor_inv_1: {label}" in merged.read_text()) != passes
    assert d.lvf, "the characterised data keeps its tables (the written copy drops them)"
