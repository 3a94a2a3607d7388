"""Monte Carlo with the kit's mismatch models: reproducible draws, the FO4
chain's mean against nominal, 99% capture with the written margin, and a
leakage spread for every state of every cell."""
import numpy as np
import pytest

from tests._summary import record


def _samples() -> int:
    """The scope's Monte Carlo samples (lucor/spec.py: CI 50, make check-all 100)."""
    from lucor.spec import scope
    return scope().montecarlo_samples


@pytest.fixture(scope="module")
def mc(characterised, executor):
    from lucor.correlate.montecarlo import run_montecarlo
    env, data, _, _ = characterised
    return env, run_montecarlo(env, data["lucor_dfxtp_1"], executor, n=_samples(),
                               leakage_cells=_leakage_cells())


def _leakage_cells() -> list:
    """The leakage spread's cells (lucor/spec.py): one cell per footprint, its
    smallest drive (CI), or every cell (make check-all, make montecarlo)."""
    from lucor.cells.table import CELLS
    from lucor.correlate.montecarlo import smallest_drives
    from lucor.spec import scope
    return smallest_drives() if scope().montecarlo_leakage == "smallest drives" else list(CELLS.values())


def test_same_seed_same_numbers(mc, executor, tmp_path):
    """A sample re-simulated into an empty cache repeats to the last digit;
    another seed does not."""
    from lucor.correlate.montecarlo import run_fo4
    env, r = mc
    s = r["seeds"][7]
    _, again = run_fo4(env, [s, s + 10_000], executor, cache=tmp_path)
    first = r["fo4"][r["fo4"].seed == s].iloc[0]
    assert again.iloc[0].delay_ps == first.delay_ps and again.iloc[0].power_uw == first.power_uw
    assert again.iloc[1].delay_ps != first.delay_ps


def test_fo4_mean_delay_near_nominal(mc):
    from lucor.correlate.montecarlo import MEAN_DELAY_TOL, spread
    env, r = mc
    assert len(r["fo4"]) == _samples()
    rel = r["fo4"].delay_ps.mean() / r["fo4_nominal"].delay_ps - 1
    record("MC: FO4 mean delay vs nominal", [rel], "3%")
    print(f"FO4: nominal {r['fo4_nominal'].delay_ps:.2f} ps, mean {r['fo4'].delay_ps.mean():.2f} ps, "
          f"+-2 sigma spread {100 * spread(r['fo4'].delay_ps):.1f}%")
    assert abs(rel) <= MEAN_DELAY_TOL
    assert r["fo4"].delay_ps.std() > 0          # the draws do vary


def test_margin_gives_99_percent_capture(mc):
    """>= 99 % of the samples capture with the margin (99 of 100; all of 50)."""
    import math
    from lucor.correlate.montecarlo import CAPTURE_QUANTILE
    env, r = mc
    n = sum(r["captured"])
    print(f"margin {r['margin_ps']:.2f} ps: {n}/{len(r['captured'])} capture")
    assert len(r["captured"]) == _samples() and n >= math.ceil(CAPTURE_QUANTILE * _samples() - 1e-9)


def test_leakage_spread_for_every_state(mc):
    from lucor.cells.table import CELLS
    _, r = mc
    ls = r["leakage_spread"]
    from lucor.characterise.sequential import leakage_states
    cells = _leakage_cells()
    assert {c.footprint for c in cells} == {c.footprint for c in CELLS.values()}
    # every state of every sampled cell has a spread, but those below the
    # operating point's resolution (leakage.LEAK_FLOOR_W): the tie cells,
    # whose every sample is then written at the floor
    leak = r["leakage"]
    unresolved = set(leak[~leak.resolved].cell)
    assert unresolved == {c.name for c in cells if not c.inputs}, unresolved
    assert (leak[leak.cell.isin(unresolved)].resolved == False).all()     # noqa: E712
    assert set(ls.cell) == {c.name for c in cells} - unresolved
    expected = sum(len(leakage_states(c)) if c.is_sequential else 2 ** len(c.inputs) for c in cells if c.name not in unresolved)
    assert len(ls) == expected and (ls.samples == _samples()).all()
    assert np.isfinite(ls.spread_4sigma).all() and (ls.spread_4sigma > 0).all()
