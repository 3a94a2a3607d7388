"""Characterisation against the independent SPICE reference family on the
tables' own grid points (lucor/gates/ongrid.py): delay within 0.5 %,
transition within 1 % (0.1 ps under 20 ps) for every cell and arc at tt, on
the scope's grid points (lucor/spec.py: CI's fixed sample, make check-all's
whole grid); the slow and fast corners in tests/test_corners.py."""
from tests._summary import record


def test_characterisation_matches_the_reference_on_grid(gated):
    """The on-grid gate's frame (the session's gate run, on the scope's
    sample): a miss leaves its cell out of the library, a left-out row."""
    from lucor.gates.verdict import ON_GRID
    from tests._unmet import assert_gate_listed
    env, data, gate_run, paths, _ = gated
    df = gate_run.frames[ON_GRID]
    from lucor.liberty.cells import clear_states
    n_arcs = sum(len(d.arcs) for d in data.values()) + sum(d.cell.is_sequential for d in data.values())
    n_arcs += sum(len(clear_states(d)) for d in data.values() if d.flipflop)      # the clear arcs
    assert df.arc.nunique() == n_arcs
    for kind, g in (("delay", df[df.table.str.startswith("cell_")]),
                    ("transition", df[~df.table.str.startswith("cell_")])):
        record(f"on-grid characterisation vs reference ({kind})", g.err,
               ("0.5%" if kind == "delay" else "1%") + " (0.1 ps < 20 ps)")
    worst = df.assign(r=(df.diff_ps.abs() / df.bound_ps)).sort_values("r").tail(8)
    print(worst[["arc", "table", "slew", "load", "char", "reference", "err", "diff_ps", "bound_ps"]].to_string())
    left = assert_gate_listed(ON_GRID, env.corner.name, gate_run.verdict.of(ON_GRID), cells=data)
    assert not set(left) & {p.stem for p in paths}, sorted(left)
