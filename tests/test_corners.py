"""The slow and fast corners: the same flow with the corner as its
only parameter.  Each corner's merged library reads clean in OpenSTA, maps in
Yosys (logic and the flip-flop), its off-grid values match SPICE and its
pipeline paths arrive within 10% of their SPICE decks."""
import pytest

from lucor.spec import OTHER_CORNERS, cell_names, scope
from tests._summary import record
from tests._tools import opensta_read, yosys_map
from tests._unmet import assert_exactly_listed, assert_gate_listed, rows

# The list's row of a corner left out whole (lucor/gates/verdict.py
# DESIGN_CELLS): its library is not offered, its design-level checks not run.
CORNER_CHECK = "corner left out"


@pytest.fixture(scope="module", params=OTHER_CORNERS)
def corner(request, executor, tmp_path_factory):
    """The corner's cells and pipeline lengths of the scope (lucor/spec.py:
    CI's corner sample, or every cell and N = 2..10 -- make check-all;
    `make corners` writes reports/corners.md)."""
    from lucor.correlate.corners import run_corner
    sc = scope()
    return request.param, run_corner(request.param, tmp_path_factory.mktemp(request.param), executor,
                                     cells=cell_names(request.param),
                                     path_ns=sc.corner_pipelines[request.param], ongrid=sc.ongrid_corners,
                                     kit=sc.shipped, intervals=sc.offgrid_intervals)


def offered(name: str, r: dict) -> bool:
    """Whether the corner's library is offered.  A corner left out whole (a
    cell its checks' designs are built from misses its gates) is one row of
    the list naming those cells (`cells`), strictly within the cells this
    run judged: every judged design cell left out is named, every named one
    judged is left out; with no row, no judged design cell is left out.  A
    corner the list leaves out has no design-level checks run."""
    from lucor.gates.verdict import DESIGN_CELLS
    listed = [x for x in rows() if x["check"] == CORNER_CHECK and x["corner"] == name]
    assert len(listed) <= 1, f"{name}: {len(listed)} rows '{CORNER_CHECK}'"
    v = r["verdict"]
    need = set(v.corner_left_out())
    if not listed:
        assert not need, f"{name} left out whole (its designs need {sorted(need)}), not a row of the list"
        assert r["merged"] is not None, name
        return True
    named = set(listed[0].get("cells", []))
    assert named and named <= set(DESIGN_CELLS), (name, named)
    judged = named & set(v.checked)
    assert need == judged, (f"{name}: the list leaves the corner out for {sorted(named)}; of those judged here "
                            f"{sorted(judged)} should miss, and {sorted(need)} do")
    if need:
        assert r["merged"] is None and not r["libs"], name
    return False


def test_corner_left_out_whole_or_offered(corner):
    """The corner's verdict: offered, or left out whole and listed so."""
    name, r = corner
    print(f"{name}: written {r['verdict'].written()}; left out {sorted(r['verdict'].left_out())}; "
          f"offered {offered(name, r)}")


# the corners whose pipelines the scope times (CI: none, its paths run at tt;
# make check-all: ss and ff)
PATH_CORNERS = scope().path_corners()


def test_corner_reads_its_own_header(corner):
    from lucor.kit import read_corner
    name, r = corner
    c = r["env"].corner
    hdr = read_corner(name)
    assert (c.voltage, c.temperature, c.model_section) == (hdr.voltage, hdr.temperature, hdr.model_section)
    assert c.model_section == name.split("_")[0]
    offered(name, r)
    if r["merged"] is not None:
        assert r["merged"].read_text().count(f"nom_voltage : {c.voltage:g}") == 1


def test_corner_library_reads_clean_and_maps(corner, tmp_path):
    """Every Liberty written at the corner (the sample's, where the list
    leaves the corner out on cells this sample does not hold) reads clean
    and maps; a corner its verdict leaves out wrote none."""
    name, r = corner
    if r["merged"] is None:
        assert not offered(name, r)
        return                              # nothing written: the list's row says so
    for lib in list(r["libs"]) + [r["merged"]]:
        rc, printed = opensta_read(lib, tmp_path)
        assert rc == 0 and printed == "", f"{name} {lib.name}: OpenSTA printed:\n{printed}"
    maps = [("adder4.v", "adder4", f"abc -liberty {r['merged']}")]
    if any(d.cell.ff for d in r["data"].values()):       # a flip-flop in the corner's sample
        maps.append(("dff.v", "dff_top", f"dfflibmap -liberty {r['merged']}"))
    for design, top, cmd in maps:
        rc, log, types = yosys_map(design, top, cmd, tmp_path / f"{top}.json")
        assert rc == 0, f"{name} {design}: {log}"
        assert types and all(t.startswith("lucor_") for t in types), (name, design, types)


def test_corner_paths_arrive_within_10_percent(corner):
    """The pipelines the scope times at this corner arrive within 10 % of
    their SPICE decks; a corner whose pipelines the scope leaves to make
    check-all ran none (and its sample holds no flip-flop)."""
    from lucor.correlate.paths import PATH_TOL
    name, r = corner
    p = r["paths"]
    ns = scope().corner_pipelines[name]
    if not offered(name, r):
        assert p.empty, name
        return                              # not run: the list's row says so
    if name not in PATH_CORNERS:
        assert p.empty and not ns and not any(d.cell.ff for d in r["data"].values()), name
        return
    arr = p[p.kind == "path_arrival"]
    assert sorted(set(arr.n)) == list(ns) and len(arr) == 2 * len(ns)
    record(f"{name} path arrival (N={ns})", arr.err, "10%")
    assert arr.err.abs().max() <= PATH_TOL, arr.to_string()


def test_corner_stages_within_bound_or_listed(corner):
    """Stage delays (5 %, 10 % with the waveform reason) and transitions
    (5 %) at the corner: their misses are rows of the list, strictly (a
    corner without timed pipelines: none checked, its rows are make
    check-all's)."""
    from lucor.correlate.corners import stage_split
    from tests.test_paths import STAGE_SLEW_ITEM
    name, r = corner
    p = r["paths"]
    if name not in PATH_CORNERS or not offered(name, r):
        assert p.empty, name
        return
    failing = set()
    for kind, item, label in (("stage_delay", "pipeline stage delays (N=2..10, both edges)", "stage delay"),
                              ("stage_slew", STAGE_SLEW_ITEM, "stage transition")):
        s = p[p.kind == kind]
        assert len(s) == sum(n + 1 for n in scope().corner_pipelines[name]) * 2
        bad = s[~s.ok]
        record(f"{name} {label}", s.err, f"5%; {len(bad)} outside (listed)")
        print(f"{name} {label}: {stage_split(s)}")
        if len(bad):
            failing.add(item)
    assert_exactly_listed("path stage", name, failing)


def test_corner_tables_are_what_opensta_interpolates(corner):
    """Table fidelity at every off-grid point (the seeded ones counted per
    arc): OpenSTA's value equals the bilinear interpolation of the table as
    written."""
    from lucor.gates.offgrid import FIDELITY_TOL, POINTS_PER_ARC
    name, r = corner
    og = r["offgrid"]
    vals = og[og.table != "output_level"]
    n_arcs = sum(len(d.arcs) + d.cell.is_sequential for d in r["data"].values())
    per_arc = vals[vals["sample"] == "seeded"].groupby("arc").size()
    # the reset flip-flop's clear arc, one per clock level: Q falls only (2 tables)
    clear = [a for a in per_arc.index if "RESET_B->Q" in a]
    assert (per_arc.drop(clear) == 4 * POINTS_PER_ARC).all(), per_arc.to_string()
    assert (per_arc[clear] == 2 * POINTS_PER_ARC).all(), per_arc[clear].to_string()
    assert len(clear) == 2 * sum(d.cell.name == "lucor_dfrtp_1" for d in r["data"].values())
    assert per_arc.size == n_arcs + len(clear), (per_arc.size, n_arcs, clear)
    assert vals.fidelity.max() < FIDELITY_TOL
    assert og[og.table == "output_level"].ok.all()


def test_corner_off_grid_within_tolerance(corner):
    """>= 10 seeded points per arc and edge against the SPICE reference:
    within 5 % (1 ps under 20 ps), or the cell is left out of the corner's
    library (a left-out row of the list, with its measured figure)."""
    from lucor.gates.verdict import OFF_GRID
    name, r = corner
    og = r["offgrid"]
    vals = og[og.table != "output_level"]
    bad = vals[~vals.ok]
    record(f"{name} off-grid STA vs SPICE reference", vals.err, f"5% (1 ps < 20 ps); {len(bad)} outside")
    left = assert_gate_listed(OFF_GRID, name, r["verdict"].of(OFF_GRID), cells=r["data"])
    assert not set(left) & {p.stem for p in r["libs"]}, sorted(left)


def test_corner_misses_are_the_grids_not_the_tables(corner):
    """Every combinational arc and table with an off-grid value outside
    tolerance is one that no 7x7 table on the header's grid could pass
    (tablebound.py: minimax over dense SPICE points, t_best > 1); where some
    table could, the fit (fit.py) should have found it: a figure not yet met,
    a row of the list (FIXABLE) or this fails."""
    from tests._unmet import FIXABLE
    name, r = corner
    og, tb = r["offgrid"], r["table_bounds"]
    comb = {a.arc.label for d in r["data"].values() for a in d.arcs}
    bad = og[~og.ok & (og.table != "output_level") & og.arc.isin(comb)]
    assert set(zip(bad.arc, bad.table)) == set(zip(tb.arc, tb.table))
    judged = og[og.arc.isin(comb)]
    assert_exactly_listed(FIXABLE, name, {f"{a} {t}" for a, t, x in zip(tb.arc, tb.table, tb.t_best) if x <= 1},
                          within={f"{a} {t}" for a, t in zip(judged.arc, judged.table)})
    print(f"{name}: {len(bad)} off-grid values outside, on {len(tb)} tables; best possible t "
          f"{tb.t_best.min() if len(tb) else float('nan'):.2f}..{tb.t_best.max() if len(tb) else float('nan'):.2f}")


def test_corner_characterisation_matches_the_reference_on_grid(corner, executor):
    """A fixed sample of grid points (slow and centre-slow input, lightest
    and centre load) of every arc: characterisation vs the reference family,
    delay 0.5 %, transition 1 % (0.1 ps under 20 ps)."""
    from lucor.gates.verdict import ON_GRID
    name, r = corner
    df = r["gated"].frames[ON_GRID]
    record(f"{name} on-grid characterisation vs reference", df.err, "0.5% delay, 1% transition")
    left = assert_gate_listed(ON_GRID, name, r["verdict"].of(ON_GRID), cells=r["data"])
    assert not set(left) & {p.stem for p in r["libs"]}, sorted(left)


def test_corner_outputs_stay_within_max_transition(corner):
    """As at tt (tests/test_ladder.py): every transition table, read at input
    transitions up to max_transition (ss: the grid runs to 5 ns) and loads
    up to max_capacitance, stays within max_transition."""
    from liberty.parser import parse_liberty
    from tests.test_ladder import _tables, _worst_within
    name, r = corner
    # a corner left out whole: the candidate library the gates read (every cell)
    lib, cells = (r["merged"], r["libs"]) if r["merged"] is not None else (r["gated"].candidate, r["data"])
    n = 0
    for c in parse_liberty(lib.read_text()).get_groups("cell"):
        for p in c.get_groups("pin"):
            if str(p["direction"]) != "output":
                continue
            mt, mc = float(p["max_transition"]), float(p["max_capacitance"])
            worst = max([_worst_within(s, ld, v, mt, mc) for s, ld, v in _tables(p)], default=0.0)
            assert worst <= mt * (1 + 1e-9), (name, str(c.args[0]), worst, mt, mc)
            n += 1
    assert n == len(cells)
