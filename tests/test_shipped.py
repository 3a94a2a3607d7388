"""The kit's-tables gate on our plain netlists: INV x1, NAND2 and DFF against
the kit's shipped tables at tt (median |timing error| per cell <= 25 %),
judged through the gate's items (lucor/gates/verdict.py KIT_TABLES): a miss
is exactly a left-out row of tests/unmet.toml.  CI compares the scope's
pairs (lucor/spec.py: INV x1 and NAND2); make check-all every pair.  The
library build judges the same items at ss and ff (lucor/correlate/
lucor/gates/run.py)."""
from tests._summary import record
from tests._unmet import assert_gate_listed


def test_median_timing_error_vs_shipped(characterised, executor):
    from lucor.gates.shipped import PAIRS, medians, run_shipped, shipped_items
    from lucor.gates.verdict import KIT_TABLES
    from lucor.spec import scope
    env, data, _, _ = characterised
    names = scope().shipped
    pairs = {o: k for o, k in PAIRS.items() if names is None or o in names}
    assert pairs and (names is None or set(pairs) == set(names))
    items = shipped_items(env, {n: data[n] for n in pairs}, executor)
    assert [i.cell for i in items] == sorted(pairs) and {i.gate for i in items} == {KIT_TABLES}
    timing, static, _ = run_shipped(env, data, executor, constraints=False, pairs=pairs)
    ours = timing[timing.source == "ours"]
    # every shipped timing table was evaluated at its own index points
    assert ours.groupby("cell").table.nunique().to_dict() == {c: 4 for c in pairs}
    assert (ours.groupby(["cell", "table"]).size() >= 49).all()
    med = medians(timing)
    # the items judge the comparison's own medians (the same decks, served by the cache)
    assert {i.cell: i.error for i in items} == med.to_dict()
    for cell, v in med.items():
        record(f"vs shipped: {cell} timing", ours[ours.cell == cell].err, "median 25%")
        print(f"{cell}: median |timing error| vs shipped {100 * v:.1f}%")
    assert_gate_listed(KIT_TABLES, env.corner.name, items)
    assert set(static.table) == {"capacitance", "leakage_power"}


def _frame(errs, corner="ss_100C_1v60", cell="lucor_nand2_1"):
    """compare_timing's frame, made up: one cell's four tables, the given
    relative errors on each (ours), the kit's netlist at half of them."""
    import pandas as pd
    rows = []
    for src, k in (("ours", 1.0), ("kit netlist", 0.5)):
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            for e in errs:
                rows.append(dict(cell=cell, source=src, related="A", table=table, ours=100 * (1 + k * e),
                                 shipped=100.0, err=k * e, corner=corner))
    return pd.DataFrame(rows)


def test_timing_items_judge_the_median_per_cell():
    """timing_items on made-up frames: a median |error| just inside 25 % is
    met, just past it missed (both signs), whatever the worst value; a value
    that is not a number is an error, never a verdict."""
    import math
    import pytest
    from lucor.gates.shipped import SHIPPED_BOUND, timing_items
    from lucor.gates.verdict import KIT_TABLES
    for errs, ok in (((0.0, 0.2499, 3.0), True), ((0.0, -0.2499, -3.0), True),
                     ((0.0, 0.2501, 0.3), False), ((-0.1, -0.2501, -0.3), False)):
        (it,) = timing_items(_frame(errs))
        assert (it.gate, it.cell, it.ok, it.bound) == (KIT_TABLES, "lucor_nand2_1", ok, SHIPPED_BOUND)
        assert it.error == pytest.approx(abs(errs[1])) and "ss_100C_1v60" in it.measured
        assert it.item == "lucor_nand2_1 vs sky130_fd_sc_hd__nand2_1: median |timing error|"
    with pytest.raises(ValueError, match="not a number"):
        timing_items(_frame((math.nan, math.nan, math.nan)))
