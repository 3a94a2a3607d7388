"""Golden tests at the text boundaries (OpenSTA `.ok` style): what Lucor
writes (an arc deck, a Liberty header and cell group, vars.tcl) and what it
parses (OpenSTA 3.1's report_dcalc, report_power, report_checks -format
json, saved in tests/fixtures/opensta by scripts/capture_sta_fixtures.py).

Each output is compared with tests/golden/<name>.ok after the ignore
pattern (absolute paths and content hashes).  A difference fails and shows
the diff; when a change is intended, rerun with LUCOR_GOLDEN_UPDATE=1 and
review the .ok diff in the commit.  No ngspice, no characterisation."""
from __future__ import annotations

import difflib
import os
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
GOLDEN = ROOT / "tests" / "golden"
STA_OUT = ROOT / "tests" / "fixtures" / "opensta"


def _ignore(text: str) -> str:
    """Paths and hashes that differ between machines and kits' locations, and
    the Lucor commit of a Liberty's provenance line."""
    pdk = os.environ.get("PDK_ROOT")
    if pdk:
        text = text.replace(str(Path(pdk).resolve()), "$PDK_ROOT").replace(pdk, "$PDK_ROOT")
    text = re.sub(r"(?<![\w$])/[^\s\"'{}]*/([^/\s\"'{}]+)", r"<path>/\1", text)
    text = re.sub(r"(Lucor commit )\S+;", r"\1<commit>;", text)     # the provenance line
    return re.sub(r"\b[0-9a-f]{16,64}\b", "<hash>", text)


def check_golden(name: str, text: str):
    path = GOLDEN / f"{name}.ok"
    got = _ignore(text)
    if os.environ.get("LUCOR_GOLDEN_UPDATE"):
        path.write_text(got)
    assert path.exists(), f"{path} missing: run with LUCOR_GOLDEN_UPDATE=1 and review it"
    want = path.read_text()
    if got != want:
        diff = "".join(difflib.unified_diff(want.splitlines(True), got.splitlines(True),
                                            f"{name}.ok", f"{name} (now)", n=2))
        pytest.fail(f"{name} differs from its golden file:\n{diff[:6000]}")


@pytest.fixture(scope="module")
def env():
    from lucor.characterise.flow import make_env
    return make_env()


def test_arc_deck_text_inv_two_points(env):
    """The INV A->Y deck at two grid points (corner smallest / centre
    transition and load), first run (ramp rule) and refined run (with edge
    breakpoints), as ngspice reads them: the runner's trimmed model include
    (lucor/sim/trim.py) in the include line."""
    from lucor.cells.table import get_cell
    from lucor.characterise.combinational import arc_deck
    from lucor.characterise.common import combinational_arcs
    from lucor.sim.trim import trim_deck
    (arc,) = combinational_arcs(get_cell("lucor_inv_1"))
    tg = env.corner.transition_grid
    points = [(tg[0], 0.0005), (tg[3], 0.004)]
    d = arc_deck(env, arc, points)
    check_golden("arc_deck_inv_1", trim_deck(d).text)
    edges = [[(0.2e-9, 5e-12), (0.5e-9, 8e-12)], [(0.3e-9, 30e-12), (0.9e-9, 40e-12)]]
    d2 = arc_deck(env, arc, points, tag="refined", edges=edges)
    check_golden("arc_deck_inv_1_refined", trim_deck(d2).text)


def _synthetic_inv(env):
    """CellData of INV x1 with made-up, recognisable numbers (no SPICE)."""
    from lucor.cells.table import get_cell
    from lucor.characterise.combinational import ArcResult, HiddenResult
    from lucor.characterise.common import combinational_arcs
    from lucor.characterise.flow import CellData
    from lucor.characterise.leakage import StateLeakage
    cell = get_cell("lucor_inv_1")
    (arc,) = combinational_arcs(cell)
    tg = env.corner.transition_grid
    loads = tuple(0.0005 * 2 ** k for k in range(7))
    pts = [(s, c) for s in tg for c in loads]
    i, j = np.meshgrid(np.arange(7), np.arange(7), indexing="ij")
    base = (0.01 * (i + 1) + 0.001 * (j + 1)).ravel()
    ar = ArcResult(arc, "negative_unate", pts, base + 0.1, base + 0.2, base + 0.3, base + 0.4,
                   np.full(49, 2e-15), np.full(49, 2.2e-15), base * 1e-3, base * 2e-3)
    leak = [StateLeakage({"A": 0}, "!A", 1.25e-3, {"Y": 1}), StateLeakage({"A": 1}, "A", 2.5e-3, {"Y": 0})]
    return CellData(cell, loads, loads[-1], arcs=[ar], leakage=leak, pin_cap={"A": (0.0021, 0.002, 0.0022)},
                    hidden=[HiddenResult("A", "", tuple(tg), np.arange(7) * 1e-4, np.arange(7) * 2e-4)])


def test_liberty_header_and_cell_group(env):
    from lucor.liberty.cells import cell_group, library_text
    text = library_text(env, "lucor_golden", [cell_group(env, _synthetic_inv(env))])
    check_golden("liberty_inv_1_synthetic", text)
    from liberty.parser import parse_liberty
    parse_liberty(text)      # and it is Liberty


def test_vars_tcl(tmp_path):
    from lucor.sta.runner import write_vars
    p = write_vars(tmp_path / "vars.tcl", libs=["/a/b.lib", "/c d/e.lib"], top="pipe2", period=5.0,
                   slew=0.122475, stages=[["u_l", "CLK", "Q"], ["u_s1", "A", "Y"]], empty="",
                   tricky="a[1] $x;\"q\"", edges=("rise", "fall"))
    check_golden("vars_tcl", p.read_text())


def test_parse_report_dcalc():
    from lucor.sta.dcalc import parse_dcalc
    out = parse_dcalc((STA_OUT / "report_dcalc.txt").read_text())
    lines = []
    for point, arcs in out.items():
        for a in arcs:
            lines.append(f"{point} " + " ".join(f"{k}={a[k]}" for k in sorted(a)))
    check_golden("parse_report_dcalc", "\n".join(lines) + "\n")
    assert [len(v) for v in out.values()] == [2, 2]


def test_parse_report_power():
    from lucor.sta.power import instance_power
    out = instance_power((STA_OUT / "report_power.txt").read_text())
    check_golden("parse_report_power", "".join(f"{k} {v}\n" for k, v in sorted(out.items())))
    assert len(out) == 6


def test_parse_report_checks_json():
    from lucor.sta.checks import path_end
    from lucor.sta.runner import StaError
    text = (STA_OUT / "report_checks.json").read_text()
    end = path_end(text, "u_c/D")
    check_golden("parse_report_checks", "".join(f"{k}={end[k]}\n" for k in sorted(end)))
    with pytest.raises(StaError, match="ends at u_c/D, not u_x/D"):
        path_end(text, "u_x/D")
    with pytest.raises(StaError, match="no path"):
        path_end('{"checks": []}', "u_c/D")
