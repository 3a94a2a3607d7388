"""The combinational library: reads clean, maps, and matches SPICE off-grid."""
from liberty.parser import parse_liberty

from tests._summary import record
from tests._tools import opensta_read, yosys_map


def test_opensta_reads_every_file_silently(characterised, tmp_path):
    _, _, paths, merged = characterised
    for lib in list(paths) + [merged]:
        rc, printed = opensta_read(lib, tmp_path)
        assert rc == 0 and printed == "", f"{lib.name}: OpenSTA printed:\n{printed}"


def test_yosys_maps_with_lucor_cells_only(characterised, tmp_path):
    _, _, _, merged = characterised
    rc, log, types = yosys_map("adder4.v", "adder4", f"abc -liberty {merged}", tmp_path / "mapped.json")
    assert rc == 0, log
    assert len(types) >= 10, f"too few cells mapped: {types}"
    foreign = sorted({t for t in types if not t.startswith("lucor_")})
    assert not foreign, f"non-Lucor cells mapped: {foreign}"
    print(f"mapped {len(types)} cells: {sorted(set(types))}")


# With only INV and BUF beside them, ABC's &nf asserts (giaNf.c: no finite
# delay match) on the AOI21 and MUX2 files (measured, Yosys 0.69 / ABC 1.01);
# with NAND2 beside them as well they map and are used.
NEEDS_TWO_INPUT_GATE = {"lucor_aoi21_1", "lucor_mux2_1"}


def test_yosys_maps_each_cell_file(characterised, tmp_path):
    """Each multi-input per-cell file, merged only with the INV x1 and BUF
    x1 files (ABC needs an inverter and a buffer, and three cell classes, to
    map at all), maps the adder using that cell."""
    from lucor.liberty.merge import merge
    _, data, paths, _ = characterised
    by = {p.stem: p for p in paths}
    for name, d in data.items():
        if d.cell.is_sequential:
            continue                          # dfflibmap: tests/test_flipflop.py
        if len(d.cell.inputs) == 1:
            continue                          # INV/BUF alone build no logic (the merged library maps them)
        support = {by["lucor_inv_1"], by["lucor_buf_1"]}
        if name in NEEDS_TWO_INPUT_GATE:
            support.add(by["lucor_nand2_1"])
        lib = merge(sorted({by[name]} | support), tmp_path / f"{name}.lib", name)
        rc, log, types = yosys_map("adder4.v", "adder4", f"abc -liberty {lib}", tmp_path / f"{name}.json")
        assert rc == 0, f"{name}: {log}"
        types = set(types)
        assert types <= {name} | {p.stem for p in support}, (name, types)
        assert name in types, (name, types)


def test_liberty_content(characterised):
    setup, data, paths, merged = characterised
    lib = parse_liberty(merged.read_text())
    cells = {str(c.args[0]).strip('"'): c for c in lib.get_groups("cell")}
    assert set(cells) == set(data)
    nor = cells["lucor_nor2_1"]
    y = [p for p in nor.get_groups("pin") if str(p.args[0]).strip('"') == "Y"][0]
    senses = {str(t["related_pin"]).strip('"'): str(t["timing_sense"]) for t in y.get_groups("timing")}
    assert senses == {"A": "negative_unate", "B": "negative_unate"}
    mux = cells["lucor_mux2_1"]
    y = [p for p in mux.get_groups("pin") if str(p.args[0]).strip('"') == "Y"][0]
    s_arcs = [t for t in y.get_groups("timing") if str(t["related_pin"]).strip('"') == "S"]
    assert sorted(str(t["timing_sense"]) for t in s_arcs) == ["negative_unate", "positive_unate"]
    for name, d in data.items():
        if d.cell.is_sequential:      # 8 (D, CLK, Q) states: tests/test_flipflop.py
            continue
        assert len(d.leakage) == 2 ** len(d.cell.inputs), name
        assert len(cells[name].get_groups("leakage_power")) == 2 ** len(d.cell.inputs)
        for pin, (c, rc, fc) in d.pin_cap.items():
            assert 0.5e-3 < c < 20e-3, (name, pin, c)       # pF: sane gate capacitance


def test_off_grid_within_tolerance(characterised, executor, tmp_path):
    from lucor.correlate.offgrid import POINTS_PER_ARC, run_off_grid
    setup, data, _, merged = characterised
    df = run_off_grid(setup, data, [merged], tmp_path, executor)
    assert df.groupby("arc").slew.size().min() >= 4 * POINTS_PER_ARC
    assert (df.arc == "lucor_dfxtp_1 CLK->Q").sum() == 4 * POINTS_PER_ARC
    summary = df.assign(abs_err=df.err.abs()).groupby(["cell", "table"]).abs_err.max()
    print("\nworst |error| per cell and table (off-grid, STA vs SPICE):")
    print(summary.map(lambda v: f"{100 * v:.2f}%").to_string())
    vals = df[df.table != "output_level"]
    record("off-grid STA vs SPICE (all arcs)", vals.err, "5% (8% NLDM reason)")
    record("off-grid output level (timing_sense)", df[df.table == "output_level"].err, "10% VDD")
    bad = df[~df.ok]
    assert bad.empty, f"outside tolerance:\n{bad.to_string()}"
    assert df.fidelity.max() < 0.005
