"""Extraction of the kit's layouts (Magic) and LVS against the kit's
schematics (Netgen): inv_1 and the multi-input a21oi_1 and nand2_1 in CI
(Magic ~0.5 s and Netgen ~0.5 s a cell, no ngspice); the extracted netlists'
median timing error vs the shipped tables -- the kit's-tables gate, judged
per (cell, corner) -- for inv_1, nand2_1 and buf_1 at tt, and at ss and ff
those lucor/spec.py's scope names (CI: inv_1; make check-all: all three)
(`slow`); the whole set at every corner is `make extracted`."""
from pathlib import Path

import pytest

from tests._summary import record
from tests._unmet import assert_gate_listed

CI_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__a21oi_1",
            "sky130_fd_sc_hd__buf_1")
# judged against the shipped tables at tt (CI and make check-all), at ss and
# ff make check-all's (CI: spec.CI.extracted_corner_cells); every extracted
# cell at every corner: make extracted.  Their decks at ss
# and ff, the extracted netlist and the schematic, took 72 s (ss) and 37 s
# (ff) of ngspice as recorded on 2 shared workers, against ~55 s at tt;
# dfxtp_1 alone would add 292 s and 137 s.
JUDGED_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1")
OTHER_CORNERS = ("ss_100C_1v60", "ff_n40C_1v95")


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    from lucor.extract.flow import extract_all
    return {e.cell: (e, r) for e, r in extract_all(CI_CELLS, tmp_path_factory.mktemp("extract"))}


def test_extraction_passes_lvs_with_the_kits_devices(extracted):
    from lucor.extract.netlist import devices, parasitics, subckt_text
    want = {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__nand2_1": 4, "sky130_fd_sc_hd__a21oi_1": 6,
            "sky130_fd_sc_hd__buf_1": 4}
    for cell, (ext, res) in extracted.items():
        assert res.devices == want[cell]
        assert res.report.is_file() and "Circuits match uniquely." in res.report.read_text()
        for kind in ("c", "rc"):
            text = ext.path(kind).read_text()
            ds = devices(subckt_text(text, cell))
            assert {d.model for d in ds} == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
            assert all(d.l == 0.15 for d in ds)
        c = parasitics(ext.c.read_text(), cell)
        rc = parasitics(ext.rc.read_text(), cell)
        assert c.capacitors > 0 and c.resistors == 0 and rc.resistors > 0
        # rc_capacitances makes every net's capacitance the C extraction's
        assert rc.total_cap_ff == pytest.approx(c.total_cap_ff, rel=1e-5)


def test_magic_rc_double_counts_coupling(extracted):
    """The defect the RC correction exists for, measured on inv_1: in
    extresist's netlist the output's substrate capacitances alone equal its
    whole capacitance (substrate + coupling) in the C extraction, while its
    coupling capacitors are kept too."""
    from lucor.extract.netlist import SUBSTRATE, _base, _caps, subckt_text
    ext, _ = extracted["sky130_fd_sc_hd__inv_1"]
    cell = ext.cell
    raw = _caps(subckt_text(ext.rc_magic.read_text(), cell))
    c = _caps(subckt_text(ext.c.read_text(), cell))
    sub_raw = sum(v for a, b, v in raw if SUBSTRATE in (a, b) and "Y" in (_base(a), _base(b)))
    total_c = sum(v for a, b, v in c if "Y" in (a, b))
    coupling_raw = sum(v for a, b, v in raw if SUBSTRATE not in (a, b) and "Y" in (_base(a), _base(b)))
    assert sub_raw == pytest.approx(total_c, rel=1e-3)      # 0.3889 fF both
    assert coupling_raw == pytest.approx(total_c - sum(v for a, b, v in c if {a, b} == {"Y", SUBSTRATE}),
                                         rel=1e-3)          # 0.2928 fF counted again


def test_lvs_failure_is_a_named_error(extracted, tmp_path):
    """A device's width changed in the layout netlist, then a device
    dropped: each is an LvsError naming the cell."""
    import re
    from lucor.extract.lvs import LvsError, lvs
    from lucor.extract.magic import Extraction
    ext, _ = extracted["sky130_fd_sc_hd__nand2_1"]
    for i, change in enumerate((lambda t: t.replace("w=0.65", "w=0.55", 1),
                                lambda t: re.sub(r"^X0 .*\n", "", t, count=1, flags=re.M))):
        bad = tmp_path / f"bad{i}.spice"
        bad.write_text(change(ext.lvs.read_text()))
        with pytest.raises(LvsError, match="sky130_fd_sc_hd__nand2_1"):
            lvs(Extraction(ext.cell, bad, ext.c, ext.rc, ext.rc_twice, ext.rc_magic, 0.0, ext.rc_nolod))


def test_extraction_errors_are_named(tmp_path):
    from lucor.extract.magic import ExtractionError, extract_cell
    with pytest.raises(ExtractionError, match="no layout"):
        extract_cell("sky130_fd_sc_hd__no_such_cell", tmp_path)
    with pytest.raises(ExtractionError, match="no layout"):
        extract_cell("lucor_inv_1", tmp_path, layout_dir=tmp_path)


def test_render_as_lucor_cell():
    """The kit's port form rendered in Lucor's: name, port order, wells on
    the rails, a capacitance left on one rail dropped, state nets named."""
    from lucor.cells.table import Cell, Pin
    from lucor.extract.netlist import NetlistError, render, spice_number
    text = (".subckt k A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nR0 Y Y.t0 10\nC0 VGND VNB 0.2f\n"
            "C1 Y.t0 VNB 0.1f\n.ends\n")
    cell = Cell("c", "", (Pin("A", "input"), Pin("Y", "output", "!A")), {})
    out = render(text, "k", cell, {"S": "Y"})
    assert out.splitlines()[1] == ".subckt c A Y VPWR VGND"
    assert "X0 S A VGND VGND sky130_fd_pr__nfet_01v8" in out and "C0 " not in out and "C1 Y.t0 VGND 0.1f" in out
    assert spice_number("650000u") == pytest.approx(0.65) and spice_number("0.1f") == pytest.approx(1e-16)
    with pytest.raises(NetlistError, match="ports"):
        render(text.replace(" Y\n", "\n", 1), "k", cell)
    with pytest.raises(NetlistError, match="no net Q"):
        render(text, "k", cell, {"S": "Q"})


def test_extracted_median_timing_vs_shipped(extracted, executor):
    """inv_1, nand2_1 and buf_1 at tt, the extracted RC netlist (beside the
    kit's schematic, which always runs) at the shipped index points: the
    kit's-tables gate, median |timing error| <= 10 % per cell, its misses
    exactly the left-out rows of tests/unmet.toml.  And the length of diffusion measured: on
    inv_1 (one gate on each diffusion, sa = sb = 0.26 um) it makes the rise
    faster by more than 10 % of the shipped value (median over cell_rise's
    points; reports/extracted.md: -15.9 %; the op measurement: the pfet's
    drive +15.7 %), the fall slower."""
    from lucor.characterise.flow import make_env
    from lucor.correlate.extracted import BOUND_SOURCE, NOLOD, corner_items, medians, run_extracted
    from lucor.gates.verdict import KIT_TABLES
    names = JUDGED_CELLS
    env = make_env()
    res = run_extracted(env, names, {n: extracted[n][0] for n in names}, executor, sources=(BOUND_SOURCE,))
    t = res.timing[res.timing.kind.isin(("delay", "transition"))]
    assert (t.groupby(["cell", "source", "table"]).size() >= 49).all()
    assert set(t.source) == {"schematic", BOUND_SOURCE}            # the schematic always runs beside
    med = medians(res.timing)
    med = med[med.source == BOUND_SOURCE].set_index("cell").median_abs
    items = corner_items(res)
    assert [i.cell for i in items] == sorted(names)
    assert {i.cell: i.error for i in items} == med.to_dict()
    for cell in names:
        record(f"extracted vs shipped: {cell} timing", t[(t.cell == cell) & (t.source == BOUND_SOURCE)].err,
               "median 10%")
    assert_gate_listed(KIT_TABLES, env.corner.name, items, cells=names)
    # pin capacitance of every input and leakage of every state, both netlists
    st = res.static
    assert len(st[st.table == "capacitance"]) == 2 * 4 and len(st[st.table == "leakage_power"]) == 2 * 8
    inv = names[0]
    nolod = run_extracted(env, [inv], {inv: extracted[inv][0]}, executor, sources=(NOLOD,))
    key = ["table", "point"]
    with_lod = t[(t.cell == inv) & (t.source == BOUND_SOURCE)]
    without = nolod.timing[nolod.timing.kind.isin(("delay", "transition")) & (nolod.timing.source == NOLOD)]
    a, b = (x.set_index(key).sort_index() for x in (with_lod, without))
    lod = ((a.ours - b.ours) / a.shipped).groupby("table").median()
    assert lod["cell_rise"] < -0.10 and lod["cell_fall"] > 0


@pytest.mark.parametrize("corner", OTHER_CORNERS)
def test_extracted_median_timing_vs_shipped_at_corner(extracted, executor, corner):
    """The kit's-tables gate at ss and ff: inv_1, nand2_1 and buf_1 (CI:
    inv_1 alone, lucor/spec.py extracted_corner_cells), the extracted RC
    netlist (the kit's schematic beside) at the shipped index points of that
    corner's shipped library, median |timing error| <= 10 % per cell, its
    misses exactly the left-out rows of tests/unmet.toml."""
    from lucor.characterise.flow import make_env
    from lucor.correlate.extracted import extracted_items
    from lucor.kit import read_corner
    from lucor.gates.verdict import KIT_TABLES
    from lucor.spec import extracted_corner_names
    names = extracted_corner_names(JUDGED_CELLS)        # a name not judged here is a ScopeError
    assert names, "no extracted cell judged at this corner"
    items = extracted_items(make_env(read_corner(corner)), names, {n: extracted[n][0] for n in names}, executor)
    assert [i.cell for i in items] == sorted(names) and {i.gate for i in items} == {KIT_TABLES}
    for i in items:
        print(f"{i.cell} at {corner}: {i.measured}")
    assert_gate_listed(KIT_TABLES, corner, items, cells=names)


def test_own_cell_input_path(tmp_path):
    """The input path for Lucor's own cells once they have layouts, walked
    with a stand-in: the kit's inv_1 layout copied (at run time, outside
    the repository) as lucor_inv_1.mag, and its schematic under that name;
    extracted, LVS-checked and rendered as Lucor's lucor_inv_1."""
    from lucor.cells.table import CELLS
    from lucor.characterise.flow import make_env
    from lucor.gates.shipped import kit_netlist_path
    from lucor.extract.flow import extract_all, extracted_env
    from lucor.extract.magic import kit_layout
    from lucor.extract.netlist import subckt_text
    layouts = tmp_path / "mag"
    layouts.mkdir()
    (layouts / "lucor_inv_1.mag").write_text(kit_layout("sky130_fd_sc_hd__inv_1").read_text())
    schematic = tmp_path / "ours.spice"
    schematic.write_text(subckt_text(kit_netlist_path().read_text(), "sky130_fd_sc_hd__inv_1")
                         .replace("sky130_fd_sc_hd__inv_1", "lucor_inv_1") + "\n")
    ((ext, res),) = extract_all(["lucor_inv_1"], tmp_path / "out", layouts, schematic)
    assert res.devices == 2
    env = extracted_env(make_env(), [CELLS["lucor_inv_1"]], {"lucor_inv_1": ext})
    text = env.subckt(CELLS["lucor_inv_1"])
    assert ".subckt lucor_inv_1 A Y VPWR VGND" in text and "\nR0 " in text
    assert text.count(" sa=0.26 sb=0.26") == 2          # LOD measured on the layout given


def test_split_takes_the_difference_apart():
    """split() on a made-up 2x2 table: shipped 100 everywhere, schematic 90
    (110 at point 1), extracted C 100, RC without LOD 110, extracted RC 105
    (worst state; best 102): device -10 %, capacitance +10 %, resistance
    +10 %, LOD -5 %, total +5 %, state +3 %; the heavy-load point is the
    fastest input's heaviest load (point 1), the light-load one point 0.
    Without extracted C (ss, ff) capacitance and resistance come as one."""
    import pandas as pd
    from lucor.correlate.extracted import split
    rows = []
    for src, v in (("schematic", 90.0), ("extracted C", 100.0), ("RC without LOD", 110.0),
                   ("extracted RC", 105.0)):
        for i in range(4):
            ours = v + (20.0 if (src == "schematic" and i == 1) else 0.0)
            rows.append(dict(cell="k", related="A", sense="negative_unate", table="cell_rise", kind="delay",
                             point=i, ours=ours, best_state=102.0, shipped=100.0, source=src))
    df = pd.DataFrame(rows)
    s = split(df).iloc[0]
    assert (s.device, s.capacitance, s.resistance, s.LOD, s.total, s.state) == pytest.approx(
        (-0.1, 0.1, 0.1, -0.05, 0.05, 0.03))
    assert (s.device_at_heavy_load, s.total_at_heavy_load, s.total_at_light_load) == pytest.approx(
        (0.1, 0.05, 0.05))
    s2 = split(df[df.source != "extracted C"]).iloc[0]
    assert s2["capacitance + resistance"] == pytest.approx(0.2) and "capacitance" not in s2


def test_lod_from_the_layout(extracted):
    """Each transistor of the RC netlist carries sa/sb measured on the kit's
    layout, and nothing else differs from the netlist without them.  inv_1
    by hand from its .mag (internal unit 0.005 um): the nfet gate spans
    x 120..150, its ndiff 68..202 -> sa = sb = 52 units = 0.26 um; the pfet
    the same.  a21oi_1: six devices on two shared diffusions, three gates
    each -> the outer gates 0.265/1.14 um, the middle 0.695/0.71 um."""
    import re
    from lucor.extract.netlist import subckt_text
    want = {"sky130_fd_sc_hd__inv_1": [(0.26, 0.26)] * 2,
            "sky130_fd_sc_hd__a21oi_1": sorted([(0.265, 1.14), (1.14, 0.265), (0.695, 0.71)] * 2)}
    for cell, lods in want.items():
        ext, _ = extracted[cell]
        rc = subckt_text(ext.rc.read_text(), cell)
        got = sorted((float(a), float(b)) for a, b in re.findall(r" sa=(\S+) sb=(\S+)$", rc, re.M))
        assert [v for p in got for v in p] == pytest.approx([v for p in sorted(lods) for v in p])
        assert re.sub(r" sa=\S+ sb=\S+$", "", rc, flags=re.M) == subckt_text(ext.rc_nolod.read_text(), cell)
        assert " sa=" not in ext.c.read_text() and " sa=" not in ext.rc_twice.read_text()


def test_lod_geometry_rule():
    """gate_lod on drawn rects (unit 0.01 um, L = 0.2 um): a plain
    diffusion, one whose right side is longer over half the width (BSIM4's
    1/(SA+L/2) average), a channel along y, a shared diffusion across a
    neighbouring gate, and a gate with no side L (a named error)."""
    from lucor.extract.lod import LodError, Rect, gate_lod
    g = Rect(100, 0, 120, 100)
    plain = [Rect(60, 0, 100, 100), g, Rect(120, 0, 150, 100)]
    assert (gate_lod(g, plain, 20, 0.01).sa, gate_lod(g, plain, 20, 0.01).sb) == pytest.approx((0.4, 0.3))
    jog = plain + [Rect(150, 50, 250, 100)]
    sb = 1 / (0.5 / (0.3 + 0.1) + 0.5 / (1.3 + 0.1)) - 0.1
    assert gate_lod(g, jog, 20, 0.01).sb == pytest.approx(sb, abs=1e-4)
    turned = [Rect(r.y1, r.x1, r.y2, r.x2) for r in plain]
    got = gate_lod(Rect(0, 100, 100, 120), turned, 20, 0.01)
    assert (got.sa, got.sb) == pytest.approx((0.4, 0.3))
    shared = plain + [Rect(150, 0, 170, 100), Rect(170, 0, 200, 100)]
    assert gate_lod(g, shared, 20, 0.01).sb == pytest.approx(0.8)
    with pytest.raises(LodError, match="no side"):
        gate_lod(Rect(100, 0, 125, 100), plain, 20, 0.01)


def test_lod_errors_are_named(extracted, tmp_path):
    """A netlist transistor no Magic device matches (its width changed), a
    layout without the device's gate rect, and a netlist already carrying
    sa/sb: each an LodError naming the cell."""
    from lucor.extract.lod import LodError, with_lod
    from lucor.extract.magic import kit_layout
    ext, _ = extracted["sky130_fd_sc_hd__nand2_1"]
    cell, work = ext.cell, ext.c.parent
    e = (work / f"{cell}.ext").read_text()
    with pytest.raises(LodError, match=f"{cell}: no Magic device"):
        with_lod(ext.c.read_text().replace("w=0.65", "w=0.64", 1), e, kit_layout(cell), cell)
    bare = tmp_path / "bare.mag"
    bare.write_text("\n".join(ln for ln in kit_layout(cell).read_text().splitlines() if not ln.startswith("rect")))
    with pytest.raises(LodError, match=f"{cell}: no transistor rect"):
        with_lod(ext.c.read_text(), e, bare, cell)
    with pytest.raises(LodError, match="already carries"):
        with_lod(ext.rc.read_text(), e, kit_layout(cell), cell, (work / f"{cell}.res.ext").read_text())


def test_drive_ratio_reads_the_larger_cell_at_m_times_the_load():
    """drive_ratio on made-up affine tables: the small cell 10 + 2 C, the
    large one 10 + 2 C / 4 (four times the drive), shipped 5 % slower on the
    small one -> ours 1.000 at every table, shipped 1.05; the point is the
    fastest input's heaviest small-cell load whose 4-fold lies in the large
    cell's index."""
    import pandas as pd
    from lucor.correlate.extracted import drive_ratio
    rows = []
    for cell, loads, div in (("s", (1.0, 2.0, 3.0), 1.0), ("b", (4.0, 8.0, 10.0), 4.0)):
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            for slew in (0.1, 0.2):
                for c in loads:
                    v = 10 + 2 * c / div
                    rows.append(dict(cell=cell, source="x", table=table, slew=slew, load=c, ours=v,
                                     shipped=v * (1.05 if cell == "s" else 1.0),
                                     kind="delay" if table.startswith("cell") else "transition"))
    d = drive_ratio(pd.DataFrame(rows), "s", "b", 4)
    assert set(d.load) == {2.0} and set(d.slew) == {0.1}
    assert list(d[d.source == "x"].ratio) == pytest.approx([1.0] * 4)
    assert list(d[d.source == "shipped"].ratio) == pytest.approx([1.05] * 4)


def test_corner_movement_compares_each_corners_move():
    """corner_movement on made-up tables on different grids: the shipped
    values 1.5x at the other corner, ours 1.2x (both sources) -> ratio 0.8
    at the heavy and the light point, read where both grids overlap."""
    import pandas as pd
    from lucor.correlate.extracted import BOUND_SOURCE, corner_movement
    frames = []
    for grid, ship, ours in (((1.0, 2.0, 4.0), 1.0, 1.0), ((0.5, 2.0, 3.0), 1.5, 1.2)):
        rows = []
        for src in ("schematic", BOUND_SOURCE):
            for slew in (0.1, 0.3):
                for c in grid:
                    v = 10 + 2 * c + slew
                    rows.append(dict(cell="k", table="cell_rise", kind="delay", source=src, slew=slew, load=c,
                                     ours=ours * v, shipped=ship * v))
        frames.append(pd.DataFrame(rows))
    mv = corner_movement(*frames)
    assert len(mv) == 4 and set(mv["at"]) == {"heavy", "light"}
    assert list(mv.ratio) == pytest.approx([0.8] * 4) and list(mv.shipped_move) == pytest.approx([1.5] * 4)


def test_corner_items_judge_the_median_per_cell():
    """corner_items on a made-up frame: the extracted RC netlist's median
    |timing error| just inside 10 % is met, just past it missed (both signs),
    the schematic's value never judged; a value that is not a number is an
    error, never a verdict."""
    import math
    import pandas as pd
    from lucor.correlate.extracted import BOUND_SOURCE, EXTRACTED_BOUND, CornerResult, corner_items
    from lucor.gates.verdict import KIT_TABLES

    def frame(errs):
        rows = []
        for src, k in (("schematic", 5.0), (BOUND_SOURCE, 1.0)):
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                for i, e in enumerate(errs):
                    rows.append(dict(cell="sky130_fd_sc_hd__inv_1", source=src, table=table, point=i,
                                     kind="delay" if table.startswith("cell") else "transition", err=k * e))
                rows.append(dict(cell="sky130_fd_sc_hd__inv_1", source=src, table="rise_power", point=0,
                                 kind="internal_power", err=9.0))        # not a timing value: not judged
        return CornerResult("ff_n40C_1v95", pd.DataFrame(rows), pd.DataFrame())

    for errs, ok in (((0.0, 0.0999, 2.0), True), ((0.0, -0.0999, -2.0), True),
                     ((0.0, 0.1001, 0.2), False), ((-0.05, -0.1001, -0.2), False)):
        (it,) = corner_items(frame(errs))
        assert (it.gate, it.cell, it.ok, it.bound) == (KIT_TABLES, "sky130_fd_sc_hd__inv_1", ok, EXTRACTED_BOUND)
        assert it.error == pytest.approx(abs(errs[1])) and "ff_n40C_1v95" in it.measured
        assert it.item == "sky130_fd_sc_hd__inv_1 extracted RC: median |timing error|"
    with pytest.raises(ValueError, match="not a number"):
        corner_items(frame((math.nan, math.nan, math.nan)))
