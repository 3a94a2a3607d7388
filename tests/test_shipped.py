"""Report check: our INV x1, NAND2 and DFF against the kit's shipped tables
(median |timing error| per cell <= 25%; plain netlists).  CI compares the
scope's pairs (lucor/spec.py: INV x1 and NAND2); make check-all every pair."""
from tests._summary import record


def test_median_timing_error_vs_shipped(characterised, executor):
    from lucor.correlate.shipped import PAIRS, SHIPPED_MEDIAN_TOL, medians, run_shipped
    from lucor.spec import scope
    env, data, _, _ = characterised
    names = scope().shipped
    pairs = {o: k for o, k in PAIRS.items() if names is None or o in names}
    assert pairs and (names is None or set(pairs) == set(names))
    timing, static, _ = run_shipped(env, data, executor, constraints=False, pairs=pairs)
    ours = timing[timing.source == "ours"]
    # every shipped timing table was evaluated at its own index points
    assert ours.groupby("cell").table.nunique().to_dict() == {c: 4 for c in pairs}
    assert (ours.groupby(["cell", "table"]).size() >= 49).all()
    med = medians(timing)
    for cell, v in med.items():
        record(f"vs shipped: {cell} timing", ours[ours.cell == cell].err, "median 25%")
        print(f"{cell}: median |timing error| vs shipped {100 * v:.1f}%")
    assert (med <= SHIPPED_MEDIAN_TOL).all(), med.to_dict()
    assert set(static.table) == {"capacitance", "leakage_power"}
