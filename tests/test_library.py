"""The combinational library: reads clean, maps, and matches SPICE off-grid."""
import re

import numpy as np

from liberty.parser import parse_liberty

import pytest

from tests._summary import record
from tests._tools import opensta_read, yosys_map
from tests._unmet import FIXABLE, assert_exactly_listed, assert_gate_listed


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
    # the ring's enable NAND is dont_use: ABC maps NAND2 onto lucor_nand2_1
    assert "lucor_ennand_1" not in types and "lucor_nand2_1" in types, sorted(set(types))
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
    env, data, paths, _ = characterised
    by = {p.stem: p for p in paths}
    for name, d in data.items():
        if name not in by:
            continue                          # left out by its gates: tests/test_gates.py
        if d.cell.is_sequential:
            continue                          # dfflibmap: tests/test_flipflop.py
        if len(d.cell.inputs) <= 1:
            continue                          # INV/BUF alone build no logic (the merged library maps them);
                                              # tie cells: hilomap, tests/test_ladder.py
        if d.cell.dont_use:
            continue                          # never mapped: test_yosys_maps_with_lucor_cells_only
        support = {by["lucor_inv_1"], by["lucor_buf_1"]}
        if name in NEEDS_TWO_INPUT_GATE:
            support.add(by["lucor_nand2_1"])
        lib = merge(sorted({by[name]} | support), tmp_path / f"{name}.lib", name, env.corner)
        rc, log, types = yosys_map("adder4.v", "adder4", f"abc -liberty {lib}", tmp_path / f"{name}.json")
        assert rc == 0, f"{name}: {log}"
        types = set(types)
        assert types <= {name} | {p.stem for p in support}, (name, types)
        assert name in types, (name, types)


def test_liberty_content(characterised):
    env, data, paths, merged = characterised
    lib = parse_liberty(merged.read_text())
    cells = {str(c.args[0]).strip('"'): c for c in lib.get_groups("cell")}
    assert set(cells) == {p.stem for p in paths} <= set(data)
    nor = cells[next(n for n in sorted(cells) if n.startswith("lucor_nor2_"))]
    y = [p for p in nor.get_groups("pin") if str(p.args[0]).strip('"') == "Y"][0]
    senses = {str(t["related_pin"]).strip('"'): str(t["timing_sense"]) for t in y.get_groups("timing")}
    assert senses == {"A": "negative_unate", "B": "negative_unate"}
    mux = cells["lucor_mux2_1"]
    y = [p for p in mux.get_groups("pin") if str(p.args[0]).strip('"') == "Y"][0]
    s_arcs = [t for t in y.get_groups("timing") if str(t["related_pin"]).strip('"') == "S"]
    assert sorted(str(t["timing_sense"]) for t in s_arcs) == ["negative_unate", "positive_unate"]
    for name, d in data.items():
        if d.cell.is_sequential or name not in cells:      # flip-flops' 8 (D, CLK, Q) states: tests/test_flipflop.py
            continue
        assert len(d.leakage) == 2 ** len(d.cell.inputs), name
        assert len(cells[name].get_groups("leakage_power")) == 2 ** len(d.cell.inputs)
        for pin, (c, rc, fc) in d.pin_cap.items():
            # pF: a sane gate capacitance; a held state's may be a transmission
            # gate's diffusion alone (MUX2 A0 unselected: 0.32 fF, measured)
            assert (0.1e-3 if "@held" in pin else 0.5e-3) < c < 20e-3, (name, pin, c)


@pytest.fixture(scope="module")
def off_grid(gated):
    """The off-grid gate's frame: every characterised cell, through OpenSTA
    on the candidate library (every cell; the written ones' tables are the
    same)."""
    from lucor.gates.verdict import OFF_GRID
    return gated[2].frames[OFF_GRID]


def test_off_grid_within_tolerance(characterised, gated, off_grid, executor):
    """Every arc, >= 10 seeded points per edge and one in every grid interval
    of every load index its tables use, against the independent SPICE
    reference: within 5 % (1 ps under 20 ps), or its cell is left out
    of the library (a left-out row of the list, with its measured figure);
    where some 7x7 table on the header's grid could pass its table
    (tablebound.py), that is a row of the list too (FIXABLE)."""
    from lucor.gates.verdict import OFF_GRID
    from lucor.correlate.corners import bounds_for_misses
    from lucor.gates.offgrid import POINTS_PER_ARC
    env, data, _, _ = characterised
    df = off_grid
    # the clear arc (Q falls only: 2 tables), one per clock level (it differs
    # beyond the table tolerance at tt: tests/test_dfrtp.py)
    clear_arcs = ["lucor_dfrtp_1 RESET_B->Q when !CLK", "lucor_dfrtp_1 RESET_B->Q when CLK"]
    seeded, interval = df[df["sample"] == "seeded"], df[df["sample"] == "interval"]
    assert seeded[~seeded.arc.isin(clear_arcs)].groupby("arc").slew.size().min() >= 4 * POINTS_PER_ARC
    assert POINTS_PER_ARC >= 10
    assert (seeded.arc == "lucor_dfxtp_1 CLK->Q").sum() == 4 * POINTS_PER_ARC
    assert (seeded.arc == "lucor_dfrtp_1 CLK->Q").sum() == 4 * POINTS_PER_ARC
    # a point in each of the 36 intervals of every load index an arc's tables use
    n_int = (len(env.corner.transition_grid) - 1) * (len(next(iter(data.values())).loads) - 1)
    assert set(interval.arc) == set(seeded.arc)
    assert interval[~interval.arc.isin(clear_arcs)].groupby("arc").slew.size().min() >= 4 * n_int == 144
    assert (interval.arc == "lucor_dfxtp_1 CLK->Q").sum() == 4 * n_int
    for arc in clear_arcs:
        assert (seeded.arc == arc).sum() == 2 * POINTS_PER_ARC, arc
        assert (interval.arc == arc).sum() == 2 * n_int, arc
    summary = df.assign(abs_err=df.err.abs()).groupby(["cell", "table"]).abs_err.max()
    print("\nworst |error| per cell and table (off-grid, STA vs SPICE reference):")
    print(summary.map(lambda v: f"{100 * v:.2f}%").to_string())
    vals = df[df.table != "output_level"]
    record("off-grid STA vs SPICE reference (all arcs)", vals.err, "5% (1 ps < 20 ps)")
    record("off-grid output level (timing_sense)", df[df.table == "output_level"].err, "10% VDD")
    bad = vals[~vals.ok]
    verdict = gated[2].verdict
    items = verdict.of(OFF_GRID)
    assert {i.item for i in items if not i.ok} == {f"{a} {t}" for a, t in zip(df[~df.ok].arc, df[~df.ok].table)}
    left = assert_gate_listed(OFF_GRID, env.corner.name, items, cells=data)
    written = {p.stem for p in characterised[2]}
    assert not set(left) & written, f"written though an off-grid item missed: {sorted(set(left) & written)}"
    tb = bounds_for_misses(env, data, df, executor)
    comb = {a.arc.label for d in data.values() for a in d.arcs}
    assert set(zip(tb.arc, tb.table)) == set(zip(bad[bad.arc.isin(comb)].arc, bad[bad.arc.isin(comb)].table))
    # a miss some table on the grid could pass: the fit should have found it (a listed figure)
    judged = vals[vals.arc.isin(comb)]
    assert_exactly_listed(FIXABLE, env.corner.name,
                          {f"{a} {t}" for a, t, x in zip(tb.arc, tb.table, tb.t_best) if x <= 1},
                          within={f"{a} {t}" for a, t in zip(judged.arc, judged.table)})
    assert df[df.table == "output_level"].ok.all()
    assert vals.fidelity.max() < 0.005


def test_every_gate_point_is_off_its_tables_lines_and_unseen_by_the_fit(characterised, off_grid):
    """Checked on the session's own frame, not assumed from the seeds: no
    point the off-grid gate judged lies on a grid line of the table it
    judges (the header's transitions, that table's own load index) or is
    one of the fit's training points of its arc; every interval of every
    combinational table holds an interval point."""
    from lucor.characterise.combinational import table_loads
    from lucor.gates.offgrid import uncovered
    env, data, _, _ = characterised
    grid = np.asarray(env.corner.transition_grid)
    vals = off_grid[off_grid.table != "output_level"]
    n = 0
    for name, d in data.items():
        arcs = {a.arc.label: a for a in d.arcs}
        for (arc, table), g in vals[vals.cell == name].groupby(["arc", "table"]):
            a = arcs.get(arc)
            loads = np.asarray(table_loads(a, table, d.loads) if a is not None else d.loads)
            s, c = g.slew.to_numpy(float), g.load.to_numpy(float)
            assert np.abs(np.log(s[:, None] / grid[None, :])).min() > 1e-3, (arc, table)
            assert np.abs(np.log(c[:, None] / loads[None, :])).min() > 1e-3, (arc, table)
            if a is not None:
                assert not set(zip(s, c)) & set(map(tuple, a.train_points)), (arc, table)
                iv = g[g["sample"] == "interval"]
                assert uncovered(grid, loads, list(zip(iv.slew, iv.load))) == [], (arc, table)
            n += len(g)
    assert n == len(vals)


def test_fitted_tables_pass_where_sampled_ones_did_not(characterised, off_grid):
    """A fitted table (lucor/characterise/fit.py) was trained on one seeded
    set and is validated here on the off-grid set it never saw; it must do
    no worse than SPICE's grid values there."""
    from lucor.gates.offgrid import fitted_summary
    _, data, _, _ = characterised
    fits = [(a.arc.label, f) for d in data.values() for a in d.arcs for f in a.fits]
    assert fits and all(f.train_points >= 20 for _, f in fits)
    fitted = [(arc, f) for arc, f in fits if f.fitted]
    assert all(f.t_best <= 1 < f.sampled_t for _, f in fitted)
    fs = fitted_summary(off_grid[off_grid.table != "output_level"])
    assert set(zip(fs.arc, fs.table)) == {(arc, f.table) for arc, f in fitted}
    print(fs.to_string())
    record("off-grid fitted tables: sampled worst", fs.sampled_worst, "5%")
    record("off-grid fitted tables: fitted worst", fs.fitted_worst, "5%")
    f = off_grid[off_grid.fitted.fillna(False).astype(bool)]
    assert f.ok.all(), f[~f.ok].to_string()


def test_each_table_is_written_on_its_own_load_index(characterised):
    """Every combinational table carries its own index_2 (lucor/characterise/
    fit.py choose_loads): the rule grid's where its SPICE values met the
    bound at every training point, else the searched one -- spanning the
    same range, never a worse best-table figure than the rule grid's -- and
    the library says so per table; the session's fit trained on none of the
    off-grid gate's points (offgrid.check_unseen, run by the gate)."""
    from lucor.characterise.combinational import table_loads
    from lucor.liberty.read import read
    _, data, paths, _ = characterised
    written = {p.stem: p for p in paths}
    searched = 0
    for name, d in data.items():
        for a in d.arcs:
            assert len(a.train_points) >= 150, a.arc.label
            for f in a.fits:
                loads = table_loads(a, f.table, d.loads)
                assert tuple(f.loads) == loads, (a.arc.label, f.table)
                assert loads[0] == d.loads[0] and loads[-1] == d.loads[-1] and len(loads) == len(d.loads)
                if f.searched:
                    searched += 1
                    assert f.t_chosen <= f.t_rule + 1e-9, (a.arc.label, f.table, f.t_rule, f.t_chosen)
                else:
                    assert loads == tuple(d.loads) and f.sampled_t <= 1
        if name not in written or d.cell.is_sequential:
            continue
        assert [c.name for c in read(written[name]).cells()] == [name]
        text = written[name].read_text()
        for a in d.arcs:
            for f in a.fits:
                want = ", ".join(f"{x:g}" for x in table_loads(a, f.table, d.loads))
                assert want.replace(" ", "") in text.replace(" ", ""), (name, a.arc.label, f.table, want)
    print(f"{searched} tables searched")
    record("load index: tables searched", [float(searched)], "count")


def test_input_capacitance_ranges_span_the_states(characterised):
    """Every input of a combinational cell carries a range: its low end is
    the pin's smallest delay load over its side-input states (the charge up
    to the delay threshold; min analysis, hold), its high end the largest
    whole-edge charge (output held or switching; max analysis); the plain
    value, the mean over the switching states, lies between."""
    _, data, paths, merged = characterised
    text = merged.read_text()
    written = {p.stem for p in paths}
    checked = 0
    for name, d in data.items():
        if d.cell.is_sequential or not d.cell.inputs or name not in written:
            continue
        for pin in d.cell.inputs:
            states = [v for k, v in d.pin_cap.items() if k.startswith(f"{pin}@")]
            if len(d.cell.inputs) > 1:
                held = [v for k, v in d.pin_cap.items() if k.startswith(f"{pin}@held")]
                switching = [v for k, v in d.pin_cap.items() if k.startswith(f"{pin}@switching")]
                assert held and switching, (name, pin)
            charges = [c for c in d.charges if c.pin == pin]
            assert len(charges) == 2 ** (len(d.cell.inputs) - 1), (name, pin)
            cell = text[text.index(f"cell ({name})"):]
            pin_txt = cell[cell.index(f"pin ({pin})"):]
            for i, kind in ((1, "rise_capacitance_range"), (2, "fall_capacitance_range")):
                lo = min(c.capacitance(characterised[0])[i - 1] for c in charges)
                hi = max(v[i] for v in [d.pin_cap[pin]] + states)
                assert lo == pytest.approx(d.delay_load[pin][i - 1], rel=1e-12)
                assert lo < d.pin_cap[pin][i] <= hi * (1 + 1e-9), (name, pin, kind)
                got = [float(x) for x in re.search(kind + r" \(([^)]*)\)", pin_txt).group(1).split(",")]
                assert got == pytest.approx([lo, hi], rel=1e-5), (name, pin, kind, got)
            checked += 1
    # measured (whole edge): NAND2 A 1.50 fF held (B low) vs 2.14 switching; delay loads
    # (to the threshold): held 1.82 rising, 1.28 falling
    nand = data["lucor_nand2_1"]
    assert nand.pin_cap["A@held !B"][0] < 0.85 * nand.pin_cap["A"][0]
    assert nand.delay_load["A"][1] < 0.7 * nand.pin_cap["A"][2]
    assert checked == sum(len(d.cell.inputs) for n, d in data.items() if not d.cell.is_sequential and n in written) >= 15


def test_pin_charge_against_a_real_driver(characterised, executor, tmp_path):
    """lucor/correlate/pincap.py on the CI cases (INV A; NAND2 A and NOR2 A,
    each held and switching; both edges): a real driver into the receiver's
    pin against lumped capacitors, the check settings.  The input charge up
    to the delay threshold is the driver's delay load (within 5 %; measured
    at tt -2.0 .. +1.6 %); the whole edge's charge / VDD, which the library's
    pin capacitance and ranges are (checked against the Liberty's per-state
    values), is off by up to 20 % (measured -17.0 .. +19.7 %; README, Pin
    capacitance, says why the library keeps it)."""
    from lucor.correlate.pincap import TOL, run_pincap_check
    env, data, _, _ = characterised
    df = run_pincap_check(env, data, tmp_path, executor)
    print(df.to_string())
    record("pin charge to the delay threshold vs a real driver's delay load", df.err_th, "5%")
    record("library pin capacitance (whole edge) vs a real driver's delay load", df.err_whole, "(reported)")
    assert len(df) == 10 and set(df.state) == {"held", "switching"}
    assert (df.err_th.abs() < TOL).all(), df.to_string()
    assert df.err_whole.abs().max() > 2 * df.err_th.abs().max()
    # the whole-edge charge of each state is the library's value of that state (a held
    # state's from its hidden-power deck, whose falling edge follows the rising one in one
    # transient and carries its history: measured within 1.6 %, NOR2 A with B high)
    for r in df.itertuples():
        caps = data[r.cell].pin_cap
        key = r.pin if len(data[r.cell].cell.inputs) == 1 else f"{r.pin}@{r.state} {r.when}"
        want = caps[key][1 if r.edge == "rise" else 2]
        print(f"{r.cell} {r.pin} {r.when or '-'} {r.edge}: charge deck {1e3 * r.c_whole:.4f} fF, "
              f"library {1e3 * want:.4f} fF ({100 * (r.c_whole / want - 1):+.2f} %)")
        assert r.c_whole == pytest.approx(want, rel=0.02), (r.cell, r.pin, r.when, r.edge, r.c_whole, want)


def test_min_analysis_low_end_never_above_a_real_net(characterised, executor, tmp_path):
    """The capacitance range's low end is what min analysis (hold) loads a
    net with.  lucor_inv_1 into one receiver on the path (NAND2 A, NOR2 A
    switching) and 0, 1, 3, 7 more of the same pin whose side inputs hold
    their outputs, against the same driver into (n + 1) x the low end: the
    library's (the smallest delay load) never gives a later delay than the
    real net (measured at tt: worst -0.50 %); the smallest whole-edge charge
    (Lucor's earlier low end) did, by up to +6.86 % (NAND2 A falling, 7 held)."""
    from lucor.correlate.pincap import run_fanout_check
    env, data, _, _ = characterised
    fan = run_fanout_check(env, data, tmp_path, executor)
    print(fan.to_string())
    record("min-analysis low end vs a real net (driver delay)", fan.err_th, "<= 0 (hold never optimistic)")
    assert len(fan) == 16
    assert (fan.err_th <= 0).all(), fan.to_string()
    assert fan.err_whole.max() > 0.03         # the earlier low end: optimistic on a fanned-out net
