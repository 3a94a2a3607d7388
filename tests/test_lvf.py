"""The Monte Carlo machinery of the LVF proof, cheaply (the full set --
N = 2..10, the rings, 200 samples -- is `make lvf-check`): pipe2's path
decks with the kit's mismatch models at CI_SAMPLES seeds, and the
independence deck.  Asserted: a seed gives the same numbers when simulated
again, different seeds give different ones, and the devices of one deck
draw independently (copies in a deck spread as one copy does across seeds,
uncorrelated)."""
from __future__ import annotations

from dataclasses import replace

import numpy as np
import pytest

from tests._summary import record
from tests.conftest import CASES

CI_SAMPLES = 20
# Within-deck vs across-deck spread of the independence deck: with 16 copies
# and 20 seeds each spread pools ~300 degrees of freedom (relative standard
# error ~4 % each, ~6 % for their ratio), so 20 % is over 3 standard errors;
# copies sharing one draw would make the within-deck spread zero.
SPREAD_RATIO_TOL = 0.20
# Mean correlation between copies over the seeds: ~0.02 standard error for
# independent copies at 20 seeds; shared draws would give 1.
CORR_TOL = 0.10


@pytest.fixture(scope="module")
def pipe2(executor, tmp_path_factory):
    from lucor.characterise.flow import make_env
    from lucor.correlate import mcpaths as mc
    env = make_env()
    cases = mc.path_cases(env, [CASES / "synthetic_lvf_tt.lib"], tmp_path_factory.mktemp("lvf"), [2], CASES)
    return env, cases, mc.run_path_samples(env, cases, mc.seeds(CI_SAMPLES), executor)


def test_a_seed_gives_the_same_arrival_again(pipe2, executor, tmp_path):
    """One sample's deck simulated afresh (a comment changes its key; an empty
    cache of its own, so a warm developer cache cannot serve it) gives the
    same arrival to the last digit; other seeds give other arrivals."""
    from lucor.correlate import mcpaths as mc
    from lucor.sim.runner import run_decks
    env, cases, df = pipe2
    case = cases[0]
    seed = mc.seeds(1)[0]
    deck = mc.sample_path_deck(env, case, seed, mc.round_sig(df[(df.seed == -1) & (df.edge == case.edge)]
                                                             .value_ps.iloc[0] * 1e-12))
    again = replace(deck, text=deck.text.replace("* Lucor path deck", "* (again) Lucor path deck", 1))
    res = run_decks([again], executor, str(tmp_path / "cache"))[0]
    assert not res.cached
    first = df[(df.seed == seed) & (df.edge == case.edge)].value_ps.iloc[0]
    assert mc.arrival_of(case, res) * 1e12 == first
    vals = df[(df.seed != -1) & (df.edge == case.edge)].value_ps
    assert vals.nunique() == len(vals)


def test_devices_of_one_deck_draw_independently(executor):
    from lucor.characterise.flow import make_env
    from lucor.correlate import mcpaths as mc
    ind = mc.independence(make_env(), mc.seeds(CI_SAMPLES), executor)
    ratio = ind["within_sigma_ps"] / ind["across_sigma_ps"]
    print(f"within {ind['within_sigma_ps']:.3f} ps, across {ind['across_sigma_ps']:.3f} ps, "
          f"mean corr {ind['corr_mean']:+.4f}, max |corr| {ind['corr_max']:.3f}")
    assert ind["repeat_identical"]
    assert ind["across_sigma_ps"] > 0
    assert abs(ratio - 1) <= SPREAD_RATIO_TOL
    assert abs(ind["corr_mean"]) <= CORR_TOL


def test_pipe2_statistics_have_their_intervals(pipe2):
    """Mean, sigma, mean + 3 sigma and skewness of both edges, each inside
    its own bootstrap interval; sigma's interval as wide as chi-square says
    for the sample count (within a factor 2)."""
    from lucor.correlate import mcpaths as mc
    env, cases, df = pipe2
    s = mc.summarise(df)
    assert sorted(s.edge) == ["fall", "rise"] and (s.samples == CI_SAMPLES).all()
    for _, r in s.iterrows():
        for k in mc.STATS:
            assert r[f"{k}_lo"] <= r[k] <= r[f"{k}_hi"], (r.edge, k)
        boot = (r.sigma_hi - r.sigma_lo) / r.sigma
        chi = (r.sigma_chi2_hi - r.sigma_chi2_lo) / r.sigma
        assert 0.5 * chi <= boot <= 2 * chi, (r.edge, boot, chi)
        assert r.sigma > 0
    record("pipe2 Monte Carlo mean vs nominal (20 samples)", (s["mean"] - s.nominal) / s.nominal, "measured")
