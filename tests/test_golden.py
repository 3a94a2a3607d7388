"""Golden tests at the text boundaries (OpenSTA `.ok` style): what Lucor
writes (an arc deck, a Liberty header and cell group, vars.tcl) and what it
parses (OpenSTA 3.1's report_dcalc, report_power, report_checks -format
json, saved in tests/fixtures/opensta by scripts/capture_sta_fixtures.py).

Each output is compared with tests/golden/<name>.ok after the ignore
pattern (absolute paths, content hashes, the Lucor commit and the ngspice
version of a Liberty's provenance line).  A difference fails and shows the
diff; when a change is intended, rerun with LUCOR_GOLDEN_UPDATE=1 and review
the .ok diff in the commit.  No ngspice, no characterisation.

A golden holds only what the project decides: every number in it is written
at the digits its quantity has (the writer's own format, or the digits
OpenSTA printed), never a residual at machine precision.  Each producer below
takes `rel`, a relative change of every numeric input that is Lucor's own or
a tool's output; tests/test_golden_stability.py recomputes each golden with
rel = +-1e-12 (it must come out unchanged) and with rel = 1e-3 (it must not).

The kit header's numbers (supply, temperature, trip points, the transition
grid, the driver waveform, max_transition) are not changed: they are the
kit's decimal text, which every machine reads to the same double.  Two values
of these goldens sit on a decimal tie of the format that writes them, so one
part in 1e12 of a kit number would move them: the grid's 0.1224745, written
0.122475 at 6 digits; and the arc deck's second point's end of the first edge,
t_after = td + tramp + settle = 6612.37245000000075 ps, written 6612.3725p at
0.1 fs (a sum of the kit's numbers in Lucor's own order: IEEE addition gives
the same bits on every machine, another order of the sum would write
6612.3724p).  Neither is a residual of a library or a processor; a timeline
on a grid of its own is not built yet."""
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
    the Lucor commit and the ngspice version of a Liberty's provenance line."""
    pdk = os.environ.get("PDK_ROOT")
    if pdk:
        text = text.replace(str(Path(pdk).resolve()), "$PDK_ROOT").replace(pdk, "$PDK_ROOT")
    text = re.sub(r"(?<![\w$])/[^\s\"'{}]*/([^/\s\"'{}]+)", r"<path>/\1", text)
    text = re.sub(r"(Lucor commit )[^;]+;", r"\1<commit>;", text)   # the provenance line (also "not a git checkout")
    text = re.sub(r"(; )ngspice-[^;\s]+;", r"\1ngspice-<version>;", text)   # the same line
    return re.sub(r"\b[0-9a-f]{16,64}\b", "<hash>", text)


def golden_diff(name: str, text: str) -> str:
    """'' when `text` (after the ignore pattern) is the golden file's text,
    else the unified diff."""
    path = GOLDEN / f"{name}.ok"
    assert path.exists(), f"{path} missing: run with LUCOR_GOLDEN_UPDATE=1 and review it"
    got, want = _ignore(text), path.read_text()
    if got == want:
        return ""
    return "".join(difflib.unified_diff(want.splitlines(True), got.splitlines(True),
                                        f"{name}.ok", f"{name} (now)", n=2))


def check_golden(name: str, text: str):
    if os.environ.get("LUCOR_GOLDEN_UPDATE"):
        (GOLDEN / f"{name}.ok").write_text(_ignore(text))
    diff = golden_diff(name, text)
    if diff:
        pytest.fail(f"{name} differs from its golden file:\n{diff[:6000]}")


_NUMBER = re.compile(r"(?<![\w.])[-+]?(?:\d+\.\d*|\.\d+|\d+(?=[eE]))(?:[eE][-+]?\d+)?(?![\w.])")


def perturb_text(text: str, rel: float) -> str:
    """Every decimal number of a tool's saved output (one with a point or an
    exponent; integers, which are counts, indices and names' parts, stay)
    times 1 + rel, written in full and in the notation it had (positional or
    with an exponent), so that a parser reads it as it read the original."""
    if rel == 0:
        return text

    def one(m):
        x, v = m.group(0), float(m.group(0)) * (1.0 + rel)
        if "e" in x.lower():
            return np.format_float_scientific(v, unique=True, trim="0")
        return np.format_float_positional(v, unique=True, trim="0")
    return _NUMBER.sub(one, text)


@pytest.fixture(scope="module")
def env():
    from lucor.characterise.flow import make_env
    return make_env()


def arc_deck_texts(env, rel: float = 0.0) -> dict:
    """The INV A->Y deck at two grid points (corner smallest / centre
    transition and load), first run (ramp rule) and refined run (with edge
    breakpoints), as ngspice reads them: the runner's trimmed model include
    (lucor/sim/trim.py) in the include line."""
    from lucor.cells.table import get_cell
    from lucor.characterise.combinational import arc_deck
    from lucor.characterise.common import combinational_arcs
    from lucor.sim.trim import trim_deck
    k = 1.0 + rel
    (arc,) = combinational_arcs(get_cell("lucor_inv_1"))
    tg = env.corner.transition_grid
    points = [(tg[0], 0.0005 * k), (tg[3], 0.004 * k)]
    d = arc_deck(env, arc, points)
    edges = [[(0.2e-9 * k, 5e-12 * k), (0.5e-9 * k, 8e-12 * k)], [(0.3e-9 * k, 30e-12 * k), (0.9e-9 * k, 40e-12 * k)]]
    d2 = arc_deck(env, arc, points, tag="refined", edges=edges)
    return {"arc_deck_inv_1": trim_deck(d).text, "arc_deck_inv_1_refined": trim_deck(d2).text}


def test_arc_deck_text_inv_two_points(env):
    for name, text in arc_deck_texts(env).items():
        check_golden(name, text)


def _synthetic_inv(env, rel: float = 0.0):
    """CellData of INV x1 with made-up, recognisable numbers (no SPICE),
    each times 1 + rel."""
    from lucor.cells.table import get_cell
    from lucor.characterise.combinational import ArcResult, HiddenResult
    from lucor.characterise.common import combinational_arcs
    from lucor.characterise.flow import CellData
    from lucor.characterise.leakage import StateLeakage
    k = 1.0 + rel
    cell = get_cell("lucor_inv_1")
    (arc,) = combinational_arcs(cell)
    tg = env.corner.transition_grid
    loads = tuple(0.0005 * 2 ** n * k for n in range(7))
    pts = [(s, c) for s in tg for c in loads]
    i, j = np.meshgrid(np.arange(7), np.arange(7), indexing="ij")
    base = (0.01 * (i + 1) + 0.001 * (j + 1)).ravel()
    ar = ArcResult(arc, "negative_unate", pts, (base + 0.1) * k, (base + 0.2) * k, (base + 0.3) * k,
                   (base + 0.4) * k, np.full(49, 2e-15 * k), np.full(49, 2.2e-15 * k), base * 1e-3 * k,
                   base * 2e-3 * k)
    leak = [StateLeakage({"A": 0}, "!A", 1.25e-3 * k, {"Y": 1}), StateLeakage({"A": 1}, "A", 2.5e-3 * k, {"Y": 0})]
    return CellData(cell, loads, loads[-1], arcs=[ar], leakage=leak,
                    pin_cap={"A": (0.0021 * k, 0.002 * k, 0.0022 * k)},
                    hidden=[HiddenResult("A", "", tuple(tg), np.arange(7) * 1e-4 * k, np.arange(7) * 2e-4 * k)])


def liberty_text(env, rel: float = 0.0) -> str:
    from lucor.liberty.cells import cell_group, library_text
    return library_text(env, "lucor_golden", [cell_group(env, _synthetic_inv(env, rel))])


def test_liberty_header_and_cell_group(env):
    text = liberty_text(env)
    check_golden("liberty_inv_1_synthetic", text)
    from liberty.parser import parse_liberty
    parse_liberty(text)      # and it is Liberty


def vars_tcl_text(tmp_path, rel: float = 0.0) -> str:
    from lucor.sta.runner import write_vars
    k = 1.0 + rel
    p = write_vars(tmp_path / "vars.tcl", libs=["/a/b.lib", "/c d/e.lib"], top="pipe2", period=5.0 * k,
                   slew=0.122475 * k, stages=[["u_l", "CLK", "Q"], ["u_s1", "A", "Y"]], empty="",
                   tricky="a[1] $x;\"q\"", edges=("rise", "fall"))
    return p.read_text()


def test_vars_tcl(tmp_path):
    check_golden("vars_tcl", vars_tcl_text(tmp_path))


# The parsers' goldens write each parsed number at the digits OpenSTA 3.1
# printed it with (report_dcalc: 6 decimals in ns and pF; report_power: %e
# with 7 significant digits; report_checks -format json: 4 significant
# digits), never as the float's repr.
def _field(v, fmt: str) -> str:
    return format(v, fmt) if isinstance(v, float) else str(v)


def dcalc_text(rel: float = 0.0) -> str:
    from lucor.sta.dcalc import parse_dcalc
    out = parse_dcalc(perturb_text((STA_OUT / "report_dcalc.txt").read_text(), rel))
    assert [len(v) for v in out.values()] == [2, 2]
    lines = []
    for point, arcs in out.items():
        for a in arcs:
            lines.append(f"{point} " + " ".join(f"{k}={_field(a[k], '.6f')}" for k in sorted(a)))
    return "\n".join(lines) + "\n"


def test_parse_report_dcalc():
    check_golden("parse_report_dcalc", dcalc_text())


def power_text(rel: float = 0.0) -> str:
    from lucor.sta.power import instance_power
    out = instance_power(perturb_text((STA_OUT / "report_power.txt").read_text(), rel))
    assert len(out) == 6
    return "".join(f"{k} " + " ".join(format(x, ".6e") for x in v) + "\n" for k, v in sorted(out.items()))


def test_parse_report_power():
    check_golden("parse_report_power", power_text())


def checks_text(rel: float = 0.0) -> str:
    from lucor.sta.checks import path_end
    end = path_end(perturb_text((STA_OUT / "report_checks.json").read_text(), rel), "u_c/D")
    return "".join(f"{k}={_field(end[k], '.4g')}\n" for k in sorted(end))


def test_parse_report_checks_json():
    from lucor.sta.checks import path_end
    from lucor.sta.runner import StaError
    text = (STA_OUT / "report_checks.json").read_text()
    check_golden("parse_report_checks", checks_text())
    with pytest.raises(StaError, match="ends at u_c/D, not u_x/D"):
        path_end(text, "u_x/D")
    with pytest.raises(StaError, match="no path"):
        path_end('{"checks": []}', "u_c/D")
