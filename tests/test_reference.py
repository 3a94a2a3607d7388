"""Characterisation against the independent SPICE reference family on the
tables' own grid points (lucor/correlate/ongrid.py): delay within 0.5 %,
transition within 1 % (0.1 ps under 20 ps) for every cell and arc at tt, on
the scope's grid points (lucor/spec.py: CI's fixed sample, make check-all's
whole grid); the slow and fast corners in tests/test_corners.py."""
from tests._summary import record


def test_characterisation_matches_the_reference_on_grid(characterised, executor):
    from lucor.correlate.ongrid import run_on_grid
    env, data, _, _ = characterised
    from lucor.spec import scope
    sample = scope().ongrid_tt
    df = run_on_grid(env, data, executor, sample=sample if sample is not None else False)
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
    bad = df[~df.ok]
    assert bad.empty, bad.to_string()
