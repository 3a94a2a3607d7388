"""The numerical settings are converged: a fixed sample of every deck family
(lucor/correlate/convergence.py) rerun with each setting refined on its own
moves no quantity by more than its budget (lucor/sim/numerics.py)."""
from tests._summary import record


def test_refined_settings_move_nothing_beyond_budget(executor):
    from lucor.characterise.flow import make_env
    from lucor.correlate.convergence import FAMILIES, study
    from lucor.sim.numerics import REFINEMENTS
    from lucor.spec import scope
    fams = [f for f in FAMILIES if f.ci or scope().convergence_every_family]
    df = study(make_env(), fams, executor=executor)
    assert set(df.family) == {f.name for f in fams}
    assert set(df.refinement) == set(REFINEMENTS)
    for slot in ("numerics", "edge", "check"):
        assert slot in set(df.slot), f"no family of the {slot} settings in the CI sample"
    record(f"convergence: movement / budget ({scope().name} scope)", df.move / df.allowed, "1.0 (of budget)")
    worst = df.assign(r=df.move / df.allowed).sort_values("r").tail(5)
    print(worst[["family", "refinement", "quantity", "base", "refined", "move", "allowed"]].to_string())
    bad = df[~df.ok]
    print(f"settings not converged:\n{bad[['family', 'refinement', 'quantity', 'base', 'refined', 'move', 'allowed']].to_string()}"
          if len(bad) else "every movement within budget")
    from tests._unmet import assert_exactly_listed
    items = lambda d: {f"{f} {r} {q}" for f, r, q in zip(d.family, d.refinement, d.quantity)}
    assert_exactly_listed("convergence", "tt_025C_1v80", items(bad), within=items(df))
