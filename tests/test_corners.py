"""The slow and fast corners (issue 10): the same flow with the corner as its
only parameter.  Each corner's merged library reads clean in OpenSTA, maps in
Yosys (logic and the flip-flop), its off-grid values match SPICE and its
pipeline paths arrive within 10% of their SPICE decks."""
import pytest

from tests._summary import record
from tests._tools import opensta_read, yosys_map

OTHER_CORNERS = ("ss_100C_1v60", "ff_n40C_1v95")


@pytest.fixture(scope="module", params=OTHER_CORNERS)
def corner(request, executor, tmp_path_factory):
    from lucor.correlate.corners import run_corner
    return request.param, run_corner(request.param, tmp_path_factory.mktemp(request.param), executor)


def test_corner_reads_its_own_header(corner):
    from lucor.kit import read_corner
    name, r = corner
    c = r["setup"].corner
    hdr = read_corner(name)
    assert (c.voltage, c.temperature, c.model_section) == (hdr.voltage, hdr.temperature, hdr.model_section)
    assert c.model_section == name.split("_")[0]
    assert r["merged"].read_text().count(f"nom_voltage : {c.voltage:g}") == 1


def test_corner_library_reads_clean_and_maps(corner, tmp_path):
    name, r = corner
    for lib in list(r["libs"]) + [r["merged"]]:
        rc, printed = opensta_read(lib, tmp_path)
        assert rc == 0 and printed == "", f"{name} {lib.name}: OpenSTA printed:\n{printed}"
    for design, top, cmd in (("adder4.v", "adder4", f"abc -liberty {r['merged']}"),
                             ("dff.v", "dff_top", f"dfflibmap -liberty {r['merged']}")):
        rc, log, types = yosys_map(design, top, cmd, tmp_path / f"{top}.json")
        assert rc == 0, f"{name} {design}: {log}"
        assert types and all(t.startswith("lucor_") for t in types), (name, design, types)


def test_corner_paths_arrive_within_10_percent(corner):
    from lucor.correlate.paths import PATH_TOL
    name, r = corner
    p = r["paths"]
    arr = p[p.kind == "path_arrival"]
    assert len(arr) == 18
    record(f"{name} path arrival (N=2..10)", arr.err, "10%")
    # stage delays are reported at the corners (reports/corners.md), not gated
    record(f"{name} stage delay (reported)", p[p.kind == "stage_delay"].err, "reported")
    assert arr.err.abs().max() <= PATH_TOL, arr.to_string()


def test_corner_tables_are_what_opensta_interpolates(corner):
    """Table fidelity at every off-grid point: OpenSTA's value equals the
    bilinear interpolation of our SPICE grid values (so a miss is the NLDM
    format's, not a wrong table entry)."""
    from lucor.correlate.offgrid import FIDELITY_TOL
    name, r = corner
    og = r["offgrid"]
    vals = og[og.table != "output_level"]
    assert len(vals) == 840
    assert vals.fidelity.max() < FIDELITY_TOL
    assert og[og.table == "output_level"].ok.all()


def test_corner_off_grid_within_tolerance(corner, request):
    name, r = corner
    if name == "ff_n40C_1v95":
        # Known and measured (reports/corners.md): 6 of 210 ff cell_fall
        # values at slow inputs miss by 2.5..6.6 ps (8..46%), all of it the
        # bilinear interpolation of SPICE's own grid values (fidelity
        # <= 1.3e-4, unchanged with a 1 ps or 0.25 ps step), and no 7x7
        # table on this grid could pass there (best possible 1.07..1.72x
        # the bound; test_corner_misses_are_the_grids_not_the_tables).
        # The bound is not widened.  Strict: the test fails the day it
        # passes, so the mark cannot go stale.
        request.applymarker(pytest.mark.xfail(strict=True, reason="ff: NLDM grid too coarse at slow inputs"))
    og = r["offgrid"]
    vals = og[og.table != "output_level"]
    bad = og[~og.ok]
    record(f"{name} off-grid STA vs SPICE", vals.err, f"5% (8% NLDM reason); {len(bad)} outside")
    assert bad.empty, f"{name} outside tolerance:\n{bad.to_string()}"


def test_corner_misses_are_the_grids_not_the_tables(corner):
    """Every arc and table with an off-grid value outside tolerance is one
    that no 7x7 table on the header's grid could pass (tablebound.py:
    minimax over dense SPICE points, t_best > 1); where some table could,
    ours is the defect and this fails."""
    name, r = corner
    og, tb = r["offgrid"], r["table_bounds"]
    bad = og[~og.ok & (og.table != "output_level")]
    assert set(zip(bad.arc, bad.table)) == set(zip(tb.arc, tb.table))
    assert (tb.t_best > 1).all(), tb.to_string()
    print(f"{name}: {len(bad)} off-grid values outside, on {len(tb)} tables; best possible t "
          f"{tb.t_best.min() if len(tb) else float('nan'):.2f}..{tb.t_best.max() if len(tb) else float('nan'):.2f}")
