"""Ring oscillators: STA period (loop cut, lap x 2) vs an ngspice transient
of the closed loop; disabled-state leakage; a ring that cannot oscillate."""
import pytest

from tests._summary import record


@pytest.fixture(scope="module")
def rings(characterised, executor, tmp_path_factory):
    from lucor.correlate.ring import run_rings
    from lucor.designs.ring import RINGS
    from lucor.spec import ring_names
    env, _, _, merged = characterised
    chosen = tuple(r for r in RINGS if r.name in ring_names())
    return run_rings(env, [merged], tmp_path_factory.mktemp("ring"), executor, rings=chosen)


def test_every_length_is_timed(rings):
    """Every ring of the scope (lucor/spec.py): CI's 5, 11 and 21 stages and
    the FO-2 ring; make check-all's every ring, the 51 stages too."""
    from lucor.spec import ring_names
    df, _, _ = rings
    assert tuple(df.ring) == ring_names()
    assert {5, 11, 21} <= set(df.stages) and (df.fanout == 2).any()
    assert (df.iterations <= 30).all()


def test_period_within_10_percent(rings):
    from lucor.correlate.ring import PERIOD_TOL
    df, _, _ = rings
    print(df[["ring", "sta_ps", "spice_ps", "spread_ps", "err"]].to_string())
    record("ring period (STA lap x 2 vs transient)", df.err, "10%")
    assert df.err.abs().max() <= PERIOD_TOL
    # the transient is settled: cycle-to-cycle spread well under the error bound
    assert (df.spread_ps <= 0.01 * df.spice_ps).all()


def test_disabled_leakage_within_5_percent(rings):
    from lucor.correlate.ring import LEAK_TOL
    _, lk, _ = rings
    record("ring disabled leakage", lk.err, "5%")
    assert lk.err.abs().max() <= LEAK_TOL


def test_enable_low_is_reported_not_oscillating(rings):
    _, _, dead = rings
    assert dead["oscillates"] is False and dead["amplitude_v"] < 0.1
    assert dead["period_s"] != dead["period_s"]      # NaN: no period is given
