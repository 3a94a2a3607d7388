"""CI's fixed, named sample and make check-all's whole set (lucor/spec.py):
the sample is the specification's, chosen by name; a scope that names
nothing is an error; make test runs the sample and make check-all the whole."""
import re

import pytest

from lucor import spec
from lucor.cells.table import CELLS
from tests.conftest import ROOT


def test_the_ci_sample_is_the_specifications():
    """tt: one cell of each kind at one drive (INV, BUF, NAND2, NOR2, AOI21,
    MUX2, the tie cells, the ring's enable NAND, the flip-flop, the reset
    flip-flop, the latch) and the drive-ladder pair INV x1/x4; at ss and ff
    one design cell for which the list leaves the corner out (the enable
    NAND at ss, with INV x1; INV x1 at ff); the paths' lengths and the other
    samples as written."""
    ci = spec.CI
    assert ci.tt_cells == ("lucor_inv_1", "lucor_inv_4", "lucor_buf_1", "lucor_nand2_1", "lucor_nor2_1",
                           "lucor_aoi21_1", "lucor_mux2_1", "lucor_ennand_1", "lucor_tiehi_1", "lucor_tielo_1",
                           "lucor_dfxtp_1", "lucor_dfrtp_1", "lucor_dlxtp_1")
    assert ci.ladder == {"inv": (1, 4)}
    assert ci.corner_cells == {spec.SS: ("lucor_inv_1", "lucor_ennand_1"), spec.FF: ("lucor_inv_1",)}
    assert ci.extracted_corner_cells == ("sky130_fd_sc_hd__inv_1",) and spec.ALL.extracted_corner_cells is None
    assert (ci.tt_pipelines, ci.corner_pipelines, ci.reset_pipelines, ci.latch_pipelines) == (
        (2, 5, 10), {spec.SS: (), spec.FF: ()}, (2, 3), (7,))
    assert ci.path_corners() == ()
    assert ci.playback == ("pipe2", "pipe6", "counter4")
    assert ci.shipped is None and spec.ALL.shipped is None
    assert ci.variation_groups == (("lucor_inv_1", "lucor_inv_1 A->Y"),) and ci.variation_seeds == 2
    assert spec.ALL.variation_groups is None and spec.ALL.variation_seeds == 4
    assert spec.ring_names(ci) == ("ring5", "ring11", "ring21", "ring11_fo2")
    assert ci.montecarlo_samples == 50 and spec.ALL.montecarlo_samples == 100
    assert ci.constraint_corners == (spec.SS,) and spec.ALL.constraint_corners == (spec.SS, spec.FF)
    assert spec.ALL.rings is None and spec.ring_names(spec.ALL) == ("ring5", "ring11", "ring21", "ring51", "ring11_fo2")
    assert ci.ongrid_tt == ((0, 4, 6), (0, 6)) and ci.ongrid_corners == ((4, 6), (0, 3))
    assert len(ci.realpaths) == 50 and {p for p in ci.realpaths if "hold" in p} == {
        f"{d}_{k}hold_{i}" for d, (n, m) in spec.REAL_HOLD_COUNTS.items()
        for k, c in (("", n), ("port_", m)) for i in range(c)}
    # every family at its smallest drive is in the sample (one cell of each kind)
    smallest = {}
    for c in CELLS.values():
        smallest.setdefault(c.footprint, c.name)
    assert set(smallest.values()) <= set(ci.tt_cells)
    # each ladder drive is a sample cell; each corner cell is a tt sample cell
    assert {f"lucor_{f}_{k}" for f, ds in ci.ladder.items() for k in ds} <= set(ci.tt_cells)
    assert all(set(v) <= set(ci.tt_cells) for v in ci.corner_cells.values())


def test_check_all_covers_every_cell_and_every_design():
    a = spec.ALL
    assert spec.cell_names(spec.TT, a) == spec.cell_names(spec.SS, a) == tuple(CELLS)
    assert a.tt_pipelines == a.reset_pipelines == tuple(range(2, 11))
    assert a.corner_pipelines == {spec.SS: tuple(range(2, 11)), spec.FF: tuple(range(2, 11))}
    assert a.path_corners() == spec.OTHER_CORNERS
    assert a.latch_pipelines == (7, 8, 9, 10) and a.realpaths is None and a.ongrid_tt is None
    assert a.convergence_every_family and not spec.CI.convergence_every_family
    assert a.ladder == {f: (1, 2, 4) for f in ("inv", "buf", "nand2", "nor2")}
    for f in ("tt_pipelines", "reset_pipelines", "latch_pipelines", "playback"):
        assert set(getattr(spec.CI, f)) <= set(getattr(a, f)), f
    for c in spec.OTHER_CORNERS:
        assert set(spec.CI.corner_pipelines[c]) <= set(a.corner_pipelines[c])
    assert set(spec.CI.ladder["inv"]) <= set(a.ladder["inv"])


def test_scope_comes_from_the_environment_and_a_wrong_name_is_an_error():
    assert spec.scope({}) is spec.CI and spec.scope({"LUCOR_SCOPE": ""}) is spec.CI
    assert spec.scope({"LUCOR_SCOPE": "ci"}) is spec.CI and spec.scope({"LUCOR_SCOPE": "all"}) is spec.ALL
    for bad in ("ALL", "full", "ci "):
        with pytest.raises(spec.ScopeError, match=re.escape(repr(bad))):
            spec.scope({"LUCOR_SCOPE": bad})


def test_cells_in_the_cell_tables_order_and_unknown_names_refused():
    from dataclasses import replace
    assert spec.cell_names(spec.TT, spec.CI) == tuple(n for n in CELLS if n in spec.CI.tt_cells)
    bad = replace(spec.CI, tt_cells=("lucor_inv_1", "lucor_nokit_1"))
    with pytest.raises(spec.ScopeError, match="lucor_nokit_1"):
        spec.cell_names(spec.TT, bad)
    # rings likewise: in RINGS' order whatever the scope's, an unknown name refused
    assert spec.ring_names(replace(spec.CI, rings=("ring21", "ring5"))) == ("ring5", "ring21")
    with pytest.raises(spec.ScopeError, match="ring7"):
        spec.ring_names(replace(spec.CI, rings=("ring5", "ring7")))


def test_the_off_grid_gate_judges_every_interval_of_every_cell_in_both_scopes():
    """CI and make check-all alike judge every characterised cell at a point in
    every grid interval (lucor/gates/offgrid.py); the line says so."""
    assert spec.CI.offgrid_intervals is None and spec.ALL.offgrid_intervals is None
    assert "  off-grid interval sample: every cell" in spec.describe(spec.CI)


def test_the_sample_is_printed_first():
    lines = spec.describe(spec.CI)
    assert lines[0].startswith("scope 'ci'") and "inv_4" in lines[1] and "dlxtp_1" in lines[1]
    assert "N = 2, 5, 10 (tt)" in "\n".join(lines)
    assert "rings: ring5, ring11, ring21, ring11_fo2" in lines[-2] and "every ring" in spec.describe(spec.ALL)[-2]
    assert lines[-1] == ("  Monte Carlo: 50 samples; constraint checks at ss (beside tt); "
                         "extracted vs shipped at ss and ff: sky130_fd_sc_hd__inv_1")
    assert spec.describe(spec.ALL)[-1] == ("  Monte Carlo: 100 samples; constraint checks at ss, ff (beside tt); "
                                           "extracted vs shipped at ss and ff: every judged cell")
    assert "  ss cells 2: inv_1 ennand_1" in lines and "  ff cells 1: inv_1" in lines
    assert spec.describe(spec.ALL)[1].endswith(f"every cell ({len(CELLS)})")


def test_make_test_runs_the_sample_and_check_all_everything():
    mk = (ROOT / "Makefile").read_text()
    rules = dict(re.findall(r"^([\w-]+): [^\n]*\n\t([^\n]+)", mk, re.M))
    assert "LUCOR_SCOPE=ci " in rules["test"] and "pytest" in rules["test"]
    assert "LUCOR_SCOPE=all " in rules["check-all"] and "pytest" in rules["check-all"]
    release = mk[mk.index("\nrelease:"):]
    release = release[:release.index("\n\n")]
    assert "tests._unmet" in release and "$(MAKE) check-all" in release
    assert release.index("tests._unmet") < release.index("check-all")     # refuses first
