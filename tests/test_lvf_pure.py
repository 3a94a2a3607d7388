"""The LVF proof's pure parts (no ngspice): OpenSTA's statistical-mode
output parsed (golden, on output saved from OpenSTA 3.1 over the SYNTHETIC
LVF test library), the arrival readings on analytic quantiles, the Monte
Carlo statistics and their intervals, the pass marks, and named errors."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from tests.test_golden import STA_OUT, check_golden

ROOT = STA_OUT.parent.parent.parent
SYNTH = ROOT / "tests" / "cases" / "synthetic_lvf_tt.lib"


def _fmt(a) -> str:
    from lucor.sta.pocv import misfit_text
    return (f"{a.mode}: mean {a.mean * 1e12:.4f} ps sigma {a.sigma * 1e12:.4f} ps q3 {a.q3 * 1e12:.4f} ps "
            f"skewness {a.skewness:.4f} misfit {misfit_text(a.misfit)}")


def _stage(st: dict) -> str:
    """A stage's variation fields at the digits OpenSTA printed them (6 decimals, ns)."""
    return " ".join(f"{k}={v:.6f}" if isinstance(v, float) else f"{k}={v}" for k, v in st.items())


def pocv_paths_text(rel: float = 0.0) -> str:
    """OpenSTA's saved statistical output of pipe2 (each number times 1 + rel,
    tests.test_golden.perturb_text) read as arrivals and stage variations."""
    from lucor.sta import pocv
    from tests.test_golden import perturb_text
    lines = []
    for mode in pocv.MODES:
        text = perturb_text((STA_OUT / f"pocv_pipe2_{mode}.txt").read_text(), rel)
        for edge, qs in sorted(pocv.parse_path_quantiles(text).items()):
            lines.append(f"pipe2 {edge} " + _fmt(pocv.arrival(mode, qs)))
            for st in pocv.parse_stage_variation(text, edge):
                lines.append("  " + _stage(st))
    return "\n".join(lines) + "\n"


def test_parse_pocv_paths_golden():
    check_golden("parse_pocv_paths", pocv_paths_text())


def pocv_ring_text(rel: float = 0.0) -> str:
    from lucor.sta import pocv
    from tests.test_golden import perturb_text
    lines = []
    for mode in pocv.MODES:
        laps = pocv.parse_laps(perturb_text((STA_OUT / f"pocv_ring5_{mode}.txt").read_text(), rel))
        for q, (r, f) in sorted(laps.items()):
            lines.append(f"ring5 {mode} q={q:g} rise lap {r * 1e12:.4f} ps fall lap {f * 1e12:.4f} ps")
    return "\n".join(lines) + "\n"


def test_parse_pocv_ring_golden():
    check_golden("parse_pocv_ring", pocv_ring_text())


def test_misfit_is_written_at_its_floor():
    """A misfit under MISFIT_FLOOR_S (OpenSTA's single-precision rounding)
    is written as under it, whatever its digits; one above, at 3 digits."""
    from lucor.sta.pocv import MISFIT_FLOOR_S, PocvError, misfit_text
    assert MISFIT_FLOOR_S == 1e-15
    assert misfit_text(1.03e-25) == misfit_text(2.07e-25) == misfit_text(0.0) == "< 0.001 ps"
    assert misfit_text(0.999e-15) == "< 0.001 ps"
    assert misfit_text(1.0e-15) == "0.001 ps"
    assert misfit_text(2.341e-14) == "0.0234 ps"
    for bad in (-1e-15, float("nan"), float("inf")):
        with pytest.raises(PocvError, match="not a distance"):
            misfit_text(bad)


def test_synthetic_stage_sigmas_are_what_the_library_says():
    """The stage sigmas OpenSTA prints are the synthetic library's 5 % of
    each stage's delay (the runner reads the right groups)."""
    from lucor.sta import pocv
    from scripts.make_synthetic_lvf import SIGMA_FRAC, SKEWNESS
    text = (STA_OUT / "pocv_pipe2_skew_normal.txt").read_text()
    for st in pocv.parse_stage_variation(text, "rise"):
        assert st["std_dev"] == pytest.approx(SIGMA_FRAC * st["mean"], abs=1.5e-6)
        assert st["skewness"] == SKEWNESS


def test_normal_arrival_reads_a_line():
    from lucor.sta.pocv import normal_arrival
    a = normal_arrival([(q, 100e-12 + q * 7e-12) for q in (0, 1, 2, 3)])
    assert a.mean == pytest.approx(100e-12) and a.sigma == pytest.approx(7e-12)
    assert a.q3 == pytest.approx(121e-12) and a.misfit < 1e-20


def test_skew_normal_arrival_reads_cornish_fisher():
    from lucor.sta.pocv import skew_normal_arrival
    mean, sigma, g = 200e-12, 10e-12, 0.4
    qs = [(q, mean + sigma * (q + g / 6 * (q * q - 1))) for q in (0, 1, 2, 3)]
    a = skew_normal_arrival(qs)
    assert a.mean == pytest.approx(mean) and a.sigma == pytest.approx(sigma) and a.skewness == pytest.approx(g)
    assert a.misfit < 1e-20


def test_pocv_errors_are_named():
    from lucor.sta.pocv import PocvError, arrival, parse_laps, parse_path_quantiles
    with pytest.raises(PocvError, match="quantiles"):
        arrival("normal", [(0, 1e-10), (1, 1.1e-10)])
    with pytest.raises(PocvError, match="unknown pocv mode"):
        arrival("lognormal", [(q, 1e-10) for q in (0, 1, 2, 3)])
    with pytest.raises(PocvError, match="LUCOR_POCV"):
        parse_path_quantiles("nothing\n")
    with pytest.raises(PocvError, match="LUCOR_LAP"):
        parse_laps("")


def test_stats_intervals_cover_a_known_population():
    """Normal population, sigma 5: every interval holds the estimate, the
    chi-square interval of sigma has the width the formula gives, and the
    bootstrap's is close to it; a repeated call is identical (fixed seed)."""
    from lucor.correlate.mcpaths import stats
    x = np.random.default_rng(1).normal(100.0, 5.0, 200)
    s = stats(x)
    for k in ("mean", "sigma", "q3", "skew"):
        assert s[f"{k}_lo"] <= s[k] <= s[f"{k}_hi"], k
    assert s["sigma_chi2_lo"] < s["sigma"] < s["sigma_chi2_hi"]
    assert (s["sigma_chi2_hi"] - s["sigma_chi2_lo"]) / 2 / s["sigma"] == pytest.approx(0.098, abs=0.004)
    assert (s["sigma_hi"] - s["sigma_lo"]) / 2 / s["sigma"] == pytest.approx(0.098, abs=0.03)
    assert stats(x) == s
    with pytest.raises(ValueError):
        stats([1.0, 2.0])


def test_pass_marks():
    """Mean 2 %; sigma 10 % or inside the interval, whichever is wider."""
    from lucor.correlate.lvfcheck import compare
    mcs = pd.DataFrame(dict(design=["a", "b", "c"], edge=["rise"] * 3, mean=[100.0] * 3, sigma=[10.0] * 3,
                            sigma_lo=[9.0, 8.0, 9.5], sigma_hi=[11.0, 12.5, 10.5], q3=[130.0] * 3))
    sta = pd.DataFrame(dict(design=["a", "b", "c"], edge=["rise"] * 3, sta_mean=[101.9, 97.9, 100.0],
                            sta_sigma=[10.9, 12.2, 11.2], sta_q3=[133.0] * 3))
    c = compare(mcs, sta).set_index("design")
    assert list(c.ok_mean) == [True, False, True]
    assert list(c.ok_sigma) == [True, True, False]        # b: +22 % but inside its interval; c: outside both
    with pytest.raises(ValueError, match="no Monte Carlo truth"):
        compare(mcs, pd.concat([sta, sta.assign(design="z")]))


def test_a_library_without_lvf_is_refused(tmp_path):
    """The sample library carries LVF; the same with its variation groups
    removed is refused by name."""
    import scripts.make_synthetic_lvf as mk
    from lucor.correlate.lvfcheck import LvfLibraryError, require_lvf
    sample = ROOT / "samples" / "lucor_tt_025C_1v80.lib"
    assert require_lvf([sample]).startswith("/* Lucor")
    bare = tmp_path / "bare.lib"
    bare.write_text(mk._OCV.sub("", sample.read_text()))
    with pytest.raises(LvfLibraryError, match="not an LVF library"):
        require_lvf([bare])
    assert "SYNTHETIC" in require_lvf([SYNTH])


def test_synthetic_library_is_what_its_script_writes(tmp_path, monkeypatch):
    import scripts.make_synthetic_lvf as mk
    monkeypatch.setattr(mk, "OUT", tmp_path / "s.lib")
    mk.main()
    assert (tmp_path / "s.lib").read_text() == SYNTH.read_text()


def test_round_sig():
    from lucor.correlate.mcpaths import round_sig
    assert round_sig(2.40953e-10) == 2.4e-10 and round_sig(9.4857e-10) == 9.5e-10


def test_statistical_mode_reads_the_lvf_library_silently(tmp_path):
    """OpenSTA in both modes over the synthetic LVF library: no warning (the
    runner fails on any), and the same arrivals as the saved output, to
    OpenSTA's own single-precision rounding (pocv.MISFIT_FLOOR_S): the last
    bits of its doubles are its build's, not the library's."""
    from lucor.characterise.flow import make_env
    from lucor.designs.design import Pipeline
    from lucor.designs.ring import Ring
    from lucor.sta import pocv
    env = make_env()
    cases = ROOT / "tests" / "cases"
    for mode in pocv.MODES:
        arr, _ = pocv.sta_paths(env, Pipeline(2), [SYNTH], tmp_path, mode, cases)
        saved = pocv.parse_path_quantiles((STA_OUT / f"pocv_pipe2_{mode}.txt").read_text())
        assert sorted(arr) == sorted(saved)
        for edge, a in arr.items():
            b, tol = pocv.arrival(mode, saved[edge]), pocv.MISFIT_FLOOR_S
            qs = [q for q, _ in b.quantiles]
            assert (a.mode, [q for q, _ in a.quantiles]) == (b.mode, qs)
            for x, y in zip(a.quantiles, b.quantiles):
                assert x[1] == pytest.approx(y[1], abs=tol), (mode, edge)
            # what quantiles within tol allow of the readings: the fit is linear
            # in them (normal: mean A(0), sigma A(1) - A(0); skew_normal: the
            # least-squares parabola, coefficients pinv(V) A)
            if mode == "normal":
                d_mean, d_sigma, d_skew = tol, 2 * tol, 0.0
            else:
                P = np.linalg.pinv(np.vander(np.array(qs, dtype=float), 3))      # rows: c2, c1, c0
                d_c2, d_sigma = np.abs(P[0]).sum() * tol, np.abs(P[1]).sum() * tol
                d_mean = np.abs(P[0] + P[2]).sum() * tol
                d_skew = (6 * d_c2 + abs(b.skewness) * d_sigma) / (b.sigma - d_sigma)      # g = 6 c2 / c1
            assert a.mean == pytest.approx(b.mean, abs=d_mean) and a.sigma == pytest.approx(b.sigma, abs=d_sigma)
            assert a.q3 == pytest.approx(b.q3, abs=tol) and a.skewness == pytest.approx(b.skewness, abs=d_skew)
            assert pocv.misfit_text(a.misfit) == pocv.misfit_text(b.misfit), (mode, edge)
        ring, _ = pocv.sta_ring(env, Ring(5), [SYNTH], tmp_path, mode)
        assert ring["period"].mean == pytest.approx(ring["lap_rise"].mean + ring["lap_fall"].mean)
        assert ring["period"].sigma == pytest.approx(np.hypot(ring["lap_rise"].sigma, ring["lap_fall"].sigma))


def test_opensta_doubles_the_variance_behind_a_parasitic_net():
    """What the report says of OpenSTA 3.1's normal mode, on the saved output
    (pipe2 with its SPEF): the arrival's variance is twice the sum of the
    stage variances report_checks prints.  Should a new OpenSTA stop doing
    this, this fails and reports/lvf.md's note is out of date."""
    from lucor.sta import pocv
    text = (STA_OUT / "pocv_pipe2_normal.txt").read_text()
    for edge, qs in pocv.parse_path_quantiles(text).items():
        a = pocv.arrival("normal", qs)
        stage_var = sum((s["sigma"] * 1e-9) ** 2 for s in pocv.parse_stage_variation(text, edge))
        assert a.sigma ** 2 / stage_var == pytest.approx(2.0, abs=0.002), edge


def test_lumped_nets_sum_the_stage_variances(tmp_path):
    """The reading the pass marks take: each net's SPEF capacitance as a
    lumped load (pocv.spef_loads).  OpenSTA's arrival variance is then the
    sum of the stage variances it prints (with the SPEF read: twice, the test
    above), and the mean stays within 0.5 % of the SPEF reading (measured
    0.14 %: the star's 20 ohm branches are all it leaves out)."""
    from lucor.characterise.flow import make_env
    from lucor.designs.design import Pipeline
    from lucor.sta import pocv
    env = make_env()
    cases = ROOT / "tests" / "cases"
    assert pocv.spef_loads((cases / "pipe2.spef").read_text(), env.c)[:2] == ["clk", "0.001"]   # 1 fF, pF units
    spef, _ = pocv.sta_paths(env, Pipeline(2), [SYNTH], tmp_path, "normal", cases, spef=True)
    lumped, text = pocv.sta_paths(env, Pipeline(2), [SYNTH], tmp_path, "normal", cases, spef=False)
    for edge, a in lumped.items():
        stage_var = sum((s["sigma"] * 1e-9) ** 2 for s in pocv.parse_stage_variation(text, edge))
        assert a.sigma ** 2 / stage_var == pytest.approx(1.0, abs=0.01), edge
        assert a.mean == pytest.approx(spef[edge].mean, rel=0.005), edge
    with pytest.raises(pocv.PocvError, match="C_UNIT"):
        pocv.spef_loads("*D_NET a 1\n", env.c)


def test_coupled_pairs_follow_the_edges_round_the_ring():
    """The pairs of stage delays (wave 1's n, then wave 2's) that share an
    edge or a stage: 2n consecutive pairs round the loop in time order and n
    same-stage pairs."""
    from lucor.correlate.mcpaths import coupled_pairs
    p = coupled_pairs(5)
    assert len(p) == 15 and len(set(p)) == 15
    # wave 1: stages 1..4, then the NAND (r0 falls), then wave 2's stage 1; wave 2's NAND, then wave 1's stage 1
    for a, b in ((1, 2), (3, 4), (0, 4), (0, 6), (5, 9), (1, 5), (2, 7)):
        assert (a, b) in p
    assert (1, 3) not in p and (0, 2) not in p


def test_ring_breakdown_splits_the_period_variance():
    """On synthetic stage delays where only consecutive edges correlate (each
    delay carries 0.3 of the one before it round the loop): the period's
    variance is the stages' own + the coupled pairs' + the rest exactly, the
    rest is near zero, the laps add up to the period and the consecutive
    correlation is read back."""
    from lucor.correlate.mcpaths import RingStages, ring_breakdown
    n, m = 5, 40000
    rng = np.random.default_rng(11)
    e = rng.normal(size=(m, 2 * n))
    order = [w * n + k for w in (0, 1) for k in list(range(1, n)) + [0]]
    x = np.empty_like(e)
    for i, k in enumerate(order):
        x[:, k] = 20 + e[:, k] + 0.3 * e[:, order[i - 1]]
    st = RingStages("ringx", tuple(range(m)), x[:, :n], x[:, n:])
    b = ring_breakdown(st)
    assert np.allclose(st.lap_rise + st.lap_fall, st.period)
    assert b["var_own"] + b["var_coupled"] + b["var_rest"] == pytest.approx(b["sigma_period"] ** 2)
    assert abs(b["var_rest"]) < 0.03 * b["sigma_period"] ** 2
    assert b["corr_next_median"] == pytest.approx(0.3 / np.sqrt(1.09), abs=0.02)
    assert abs(b["corr_same_median"]) < 0.02
    # the truth: 2n stages of variance 1.09, 2n consecutive covariances of 0.3
    assert b["sigma_physical"] ** 2 == pytest.approx(2 * n * 1.09 + 2 * 2 * n * 0.3, rel=0.03)


def test_lvf_check_design_selection():
    from lucor.correlate import lvfcheck
    ns, rings, real = lvfcheck.select(["ring11", "pipe3", "fsm"])
    assert ns == (3,) and [r.name for r in rings] == ["ring11"] and real == ("fsm",)
    assert lvfcheck.select(None)[0] == lvfcheck.PIPES
    with pytest.raises(ValueError, match="ring7"):
        lvfcheck.select(["ring7"])


CONSTRAINT_SIGMA_NS = 0.05       # an invented setup sigma, large enough to see (the SYNTHETIC library)


@pytest.mark.parametrize("mode", ["normal", "skew_normal"])
def test_opensta_reads_constraint_sigma_only_under_its_misspelt_name(tmp_path, mode):
    """What OpenSTA 3.1 does with setup sigma (measured here on the SYNTHETIC
    library's flip-flop, an invented 0.05 ns in its setup_rising group):
    under the Liberty names `ocv_sigma_rise/fall_constraint` it says nothing
    and uses nothing (the library setup time at quantile 3 is the one without
    them); under the names its reader looks up, `ocv_sigma_rise/fall_
    constraiint` (sic: liberty/LibertyReader.cc), the setup requirement grows
    by 3 sigma at `sta_pocv_quantile` 3 (in normal mode; skew_normal mode
    reads no ocv_sigma_* group at all)."""
    import re
    import subprocess
    anchor = "        timing_type : setup_rising;\n"
    src = SYNTH.read_text()
    assert src.count(anchor) == 1

    def setup_time(names) -> tuple:
        groups = "".join(f"        {n} (vio_3_3_1) {{\n          sigma_type : early_and_late;\n"
                         f'          index_1 ("0.01, 0.122475, 1.5");\n          index_2 ("0.01, 0.122475, 1.5");\n'
                         f'          values ("{", ".join([str(CONSTRAINT_SIGMA_NS)] * 3)}", '
                         f'"{", ".join([str(CONSTRAINT_SIGMA_NS)] * 3)}", "{", ".join([str(CONSTRAINT_SIGMA_NS)] * 3)}");\n'
                         "        }\n" for n in names)
        lib = tmp_path / f"lib{len(names)}{names[0][-5:] if names else ''}.lib"
        lib.write_text(src.replace(anchor, anchor + groups))
        tcl = tmp_path / "t.tcl"
        tcl.write_text(f"sta::set_pocv_mode {mode}\nread_liberty {lib}\nread_verilog {ROOT / 'tests/cases/pipe2.v'}\n"
                       "link_design pipe2\ncreate_clock -name clk -period 2 [get_ports clk]\n"
                       "set_input_transition 0.1 [all_inputs]\nreport_checks -path_delay max -digits 6\n")
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                           timeout=120)
        assert p.returncode == 0, p.stderr
        printed = p.stdout + p.stderr
        return float(re.search(r"^\s*([-0-9.]+)\s+[-0-9.]+\s+library setup time", printed, re.M).group(1)), \
            "Warning" in printed
    none, w0 = setup_time(())
    std, w1 = setup_time(("ocv_sigma_rise_constraint", "ocv_sigma_fall_constraint"))
    sic, w2 = setup_time(("ocv_sigma_rise_constraiint", "ocv_sigma_fall_constraiint"))
    print(f"{mode}: library setup time {none} ns without, {std} with the Liberty names, {sic} with the misspelt ones")
    assert not (w0 or w1 or w2)
    assert std == none
    # OpenSTA prints the setup time as the required time's offset (negative: later required)
    assert sic == pytest.approx(none - (3 * CONSTRAINT_SIGMA_NS if mode == "normal" else 0.0), abs=1e-6)


def test_every_timing_arc_of_the_sample_carries_its_variation():
    """The committed tt sample: every timing group with a delay table (every
    combinational arc, CLK->Q, the latch's GATE->Q, the clear arc at both
    clock levels) carries ocv_sigma_* and ocv_std_dev_* / ocv_mean_shift_* /
    ocv_skewness_* of each of its NLDM tables -- but for the groups its
    header names as written without them (the variation gate's misses,
    lucor/gates/verdict.py), which carry none; those are the list's
    left-out variation rows at tt of the cells it holds."""
    import re
    from lucor.gates.verdict import LVF
    from tests._unmet import left_out_rows
    text = (ROOT / "samples" / "lucor_tt_025C_1v80.lib").read_text()
    dropped = {c: {g.strip() for g in gs.split(";")}
               for c, gs in re.findall(r"^ \* No ocv_\* groups on (\w+): (.*?) \(sigma outside", text, re.M)}
    cells = re.split(r"^  cell \(", text, flags=re.M)[1:]
    # the rows of cells the sample holds (a cell another gate leaves out keeps
    # its variation rows, not judged by the run that left it out)
    held = {body[:body.index(")")] for body in cells}
    listed = {r["cell"] for r in left_out_rows("tt_025C_1v80", LVF).values() if r["cell"] in held}
    assert set(dropped) == listed, (dropped, listed)
    timed, missing, bare = 0, [], []
    for body in cells:
        name = body[:body.index(")")]
        for g in re.findall(r"^      timing \(\) \{\n(.*?)^      \}", body, re.S | re.M):
            if not re.search(r"^        cell_(rise|fall) \(", g, re.M):
                continue
            timed += 1
            pin, ttype = re.search(r'related_pin : "(\w+)"', g).group(1), re.search(r"timing_type : (\w+)", g).group(1)
            when = re.search(r'^        when : "([^"]*)"', g, re.M)
            # the group's name as the gate gives it: an arc's label, or clkq / clear / clear_high
            label = (("clear" if not when or when.group(1).startswith("!") else "clear_high") if ttype == "clear"
                     else "clkq" if ttype in ("rising_edge", "falling_edge") else None)
            is_dropped = label in dropped.get(name, ()) or any(
                lab.startswith(f"{name} {pin}->") and (not when or lab.endswith(f"when {when.group(1)}") or
                                                        "when" not in lab)
                for lab in dropped.get(name, ()))
            kinds = re.findall(r"^        ((?:cell|rise|fall)_(?:rise|fall|transition)) \(", g, re.M)
            has = [k for k in kinds for m in ("ocv_sigma", "ocv_std_dev", "ocv_mean_shift", "ocv_skewness")
                   if f"        {m}_{k} (" in g]
            if is_dropped:
                if has:
                    bare.append((name, pin, ttype))
                continue
            missing += [(name, pin, ttype, f"{m}_{k}") for k in kinds
                        for m in ("ocv_sigma", "ocv_std_dev", "ocv_mean_shift", "ocv_skewness")
                        if f"        {m}_{k} (" not in g]
    assert timed >= 30, timed
    assert not missing, missing[:5]
    assert not bare, f"groups the header drops still carry ocv_* tables: {bare}"
    # every cell carrying ocv_* tables was judged by the variation gate: its
    # header line counts at least one item per ocv_sigma_* table it carries
    for body in cells:
        name = body[:body.index(")")]
        n_sigma = len(re.findall(r"^        ocv_sigma_\w+ \(", body, re.M))
        judged = re.search(rf"^ \* {name} judged by: .*{re.escape(LVF)} \((\d+)\)", text, re.M)
        if n_sigma:
            assert judged and int(judged.group(1)) >= n_sigma, (name, n_sigma)


def _lvf_env(cache: Path | None = None):
    """tt with its models named in `cache` (a mismatch sample's file is
    written beside them: lucor.characterise.common.mismatch_env)."""
    from lucor.characterise.common import SimEnv
    from lucor.kit import read_corner
    return SimEnv(read_corner("tt_025C_1v80"), str((cache or Path("unused")) / "models" / "tt.inc"), {})


def _job(cell: str, copies: int = 50, edges=(1, 2), points: int = 16):
    from lucor.cells.table import CELLS
    from lucor.characterise.common import Arc
    from lucor.characterise.lvf import Copies, LvfJob
    from lucor.characterise.common import combinational_arcs
    c = CELLS[cell]
    arc = Arc(cell, c.clock_pin, c.outputs[0], ((c.data_pin, 1),)) if c.is_sequential else combinational_arcs(c)[0]
    pts = tuple((0.01 * (1 + i // 4), 0.001 * (1 + i % 4)) for i in range(points))
    nom = tuple(tuple((20e-12 + i * 1e-12, 10e-12 + e * 1e-12) for e in edges) for i in range(points))
    if c.is_sequential:                 # CLK->Q, Q rising from a stored 0 (as lvf.flipflop_jobs)
        return LvfJob(arc, pts, nom, Copies(copies), 1, tuple(edges), tuple((0, 1) for _ in edges), 1.0)
    return LvfJob(arc, pts, nom, Copies(copies), 1, tuple(edges))


@pytest.mark.parametrize("cell,edges", [("lucor_inv_1", (1, 2)), ("lucor_nand2_4", (1, 2)),
                                        ("lucor_mux2_1", (1, 2)), ("lucor_dfrtp_1", (1,)), ("lucor_dfxtp_1", (2,))])
def test_lvf_job_parts_cover_every_point_once_within_the_limit(cell, edges):
    from lucor.characterise import lvf
    env = _lvf_env()
    job = _job(cell, edges=edges)
    parts = lvf.job_parts(env, job)
    got = sorted((i, e) for pts, es in parts for i in pts for e in es)
    assert got == sorted((i, e) for i in range(16) for e in edges)         # every (point, edge) once
    for pts, es in parts:
        sub = lvf._subset(job, [job.points[i] for i in pts], es)
        assert lvf.deck_cost(env, sub) * lvf.LVF_SECONDS_PER_UNIT <= lvf.LVF_DECK_SECONDS or len(pts) == len(es) == 1
    sizes = [len(p) for p, es in parts if es == tuple(edges)]
    assert not sizes or max(sizes) - min(sizes) <= 1                        # dealt out evenly
    assert lvf.job_parts(env, job, seconds=float("inf")) == [(tuple(range(16)), tuple(edges))]
    tiny = _job(cell, copies=1, edges=edges)                                 # the nominal copy: one deck
    assert lvf.job_parts(env, tiny) == [(tuple(range(16)), tuple(edges))]
    huge = lvf.job_parts(env, _job(cell, copies=5000, edges=edges))         # one (point, edge) per deck
    assert len(huge) == 16 * len(edges) and all(len(p) == len(e) == 1 for p, e in huge)


def test_lvf_split_decks_come_back_under_the_job_s_own_keys(tmp_path, monkeypatch):
    """run_lvf_decks with a stand-in executor (no ngspice): every value comes
    back under the job's own point index, whatever part ran it; the decks go
    out costliest first; seconds=inf runs each job as one deck."""
    import concurrent.futures as cf
    import re
    from lucor.characterise import lvf
    from lucor.sim.runner import Result, TOTALS
    monkeypatch.setenv("LUCOR_CACHE", str(tmp_path))
    # The stand-in's results carry made-up analysis times: the session's totals
    # (printed by make test) get their values back when the test ends.
    for k, v in list(TOTALS.items()):
        monkeypatch.setitem(TOTALS, k, v)
    env = _lvf_env(tmp_path)
    jobs = [_job("lucor_inv_1", copies=3), _job("lucor_nand2_4"), _job("lucor_dfxtp_1", edges=(1,))]

    class Stand:
        _max_workers = 4

        def __init__(self):
            self.decks = []

        def submit(self, fn, deck, *args):
            self.decks.append(deck)
            where = {k: tuple(float(x) for x in re.findall(r"[\d.e-]+", lbl)) for k, lbl in deck.labels}
            job = next(j for j in jobs if j.arc.label in deck.name and f"x{j.copies.n} " in deck.name + " ")
            vals = {}
            for key, _ in deck.expect:
                p, e, n = re.fullmatch(r"(p\d+)e(\d)n(\d+)", key).groups()
                i = job.points.index(where[p])
                d, r = job.nominal[i][job.edges.index(int(e))]
                late = 10 * d if (i, int(n)) == (5, 1) else 0.0     # a copy outside its window: rerun
                vals[key] = [where[p][0], where[p][1] + int(n), d + late, r / env.corner.trip.slew_derate]
            f = cf.Future()
            f.set_result(Result(deck.name, vals, deck.cost, deck.cost, False))
            return f

    for seconds, n_decks in ((None, sum(len(lvf.job_parts(env, j)) for j in jobs)), (float("inf"), len(jobs))):
        ex = Stand()
        times = []
        out = lvf.run_lvf_decks(env, jobs, ex, times=times, seconds=seconds)
        refined = [d for d in ex.decks if "edge-refined" in d.name]
        assert len(ex.decks) == n_decks + len(refined) and len(refined) == len(jobs)   # p5 copy 1 of each job
        assert all(len(d.labels) == 1 for d in refined)
        costs = [d.cost for d in ex.decks if d not in refined]
        assert costs == sorted(costs, reverse=True) and all(c > 0 for c in costs)
        for job, res in zip(jobs, out):
            assert len(res) == len(job.points) * len(job.edges) * job.copies.n
            for i, (slew, load) in enumerate(job.points):
                for e in job.edges:
                    for n in range(job.copies.n):
                        assert res[f"p{i}e{e}n{n}"][:2] == [slew, load + n]
        assert sum(times) == pytest.approx(sum(d.cost for d in ex.decks))


def test_the_variation_gates_points_are_held_out_of_every_plan():
    """The gate's stated points (lucor/gates/variation.py CHECK_POINTS) share
    no row and no column with the plan's sampled ones (LVF_PLAN, FF_PLAN), so
    the table's sigma there is interpolated, never a sampled value; a point
    on a sampled row or column, or a table without its plan, is refused."""
    from lucor.characterise.lvf import FF_PLAN, LVF_PLAN
    from lucor.gates.variation import CHECK_POINTS, LIBRARY_SAMPLE, NotHeldOut, held_out_points
    assert CHECK_POINTS == ((1, 1), (3, 3), (5, 5)) and LIBRARY_SAMPLE.points == CHECK_POINTS
    assert (LIBRARY_SAMPLE.copies, LIBRARY_SAMPLE.seeds, LIBRARY_SAMPLE.groups) == (25, 4, None)
    for plan in (LVF_PLAN, FF_PLAN):
        assert held_out_points(CHECK_POINTS, plan) == list(CHECK_POINTS)
        assert not {r for r, _ in CHECK_POINTS} & set(plan.rows) and not {c for _, c in CHECK_POINTS} & set(plan.cols)
    for bad in ((1, 2), (2, 1), (0, 0)):
        with pytest.raises(NotHeldOut, match="share a row or column"):
            held_out_points(CHECK_POINTS + (bad,), LVF_PLAN)
    with pytest.raises(NotHeldOut, match="without its plan"):
        held_out_points(CHECK_POINTS, None)
