"""Report check: our INV x1, NAND2 and DFF against the kit's shipped tables
(median |timing error| per cell <= 25%; plain netlists)."""
from tests._summary import record


def test_median_timing_error_vs_shipped(characterised, executor):
    from lucor.correlate.shipped import PAIRS, SHIPPED_MEDIAN_TOL, medians, run_shipped
    env, data, _, _ = characterised
    timing, static, _ = run_shipped(env, data, executor, constraints=False)
    ours = timing[timing.source == "ours"]
    # every shipped timing table was evaluated at its own index points
    assert ours.groupby("cell").table.nunique().to_dict() == {c: 4 for c in PAIRS}
    assert (ours.groupby(["cell", "table"]).size() >= 49).all()
    med = medians(timing)
    for cell, v in med.items():
        record(f"vs shipped: {cell} timing", ours[ours.cell == cell].err, "median 25%")
        print(f"{cell}: median |timing error| vs shipped {100 * v:.1f}%")
    assert (med <= SHIPPED_MEDIAN_TOL).all(), med.to_dict()
    assert set(static.table) == {"capacitance", "leakage_power"}
