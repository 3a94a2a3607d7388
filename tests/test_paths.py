"""Pipeline paths DFF -> N FO-2 inverters -> DFF: OpenSTA (over the
session's merged library and the SPEF in tests/cases) against ngspice runs
of the decks write_path_spice exports, for the scope's lengths N
(lucor/spec.py: CI's 2, 5, 10; make check-all's 2..10)."""
import pytest

from lucor.spec import scope

from tests.conftest import CASES
from tests._summary import record


def test_cases_are_what_the_generator_writes():
    from lucor.designs.design import Pipeline
    for n in range(2, 11):
        p = Pipeline(n)
        assert (CASES / f"{p.top}.v").read_text() == p.verilog(), p.top
        assert (CASES / f"{p.top}.spef").read_text() == p.spef(), p.top


@pytest.fixture(scope="module")
def paths(characterised, executor, tmp_path_factory):
    from lucor.correlate.paths import run_paths
    env, _, _, merged = characterised
    return run_paths(env, [merged], tmp_path_factory.mktemp("paths"), executor, cases=CASES,
                     ns=scope().tt_pipelines)


def test_every_path_and_stage_was_compared(paths):
    ns = scope().tt_pipelines
    arr = paths[paths.kind == "path_arrival"]
    assert sorted(set(zip(arr.n, arr.edge))) == [(n, e) for n in ns for e in ("fall", "rise")]
    delays = paths[paths.kind == "stage_delay"]
    assert len(delays) == sum(n + 1 for n in ns) * 2


def test_path_arrival_within_10_percent(paths):
    from lucor.correlate.paths import PATH_TOL
    arr = paths[paths.kind == "path_arrival"]
    print(arr[["n", "edge", "sta", "spice", "err"]].to_string())
    record(f"pipeline path arrival (N={', '.join(map(str, scope().tt_pipelines))})", arr.err, "10%")
    assert arr.err.abs().max() <= PATH_TOL


def test_stage_delays_within_tolerance(paths):
    from lucor.correlate.paths import STAGE_TOL, WAVE_DELAY_TOL
    d = paths[paths.kind == "stage_delay"]
    bad = d[~d.ok]
    record("pipeline stage delay", d.err, "5% (10% waveform reason)")
    assert bad.empty, bad.to_string()
    # the wider bound only where the measured waveform effect exceeds STAGE_TOL
    wide = d[d.err.abs() > STAGE_TOL]
    assert (wide.waveform.abs() > STAGE_TOL).all()
    assert wide.err.abs().max() <= WAVE_DELAY_TOL
    print(f"stage delays: worst {100 * d.err.abs().max():.2f}%, {len(wide)} under the waveform bound")


STAGE_SLEW_ITEM = "pipeline stage transitions (N=2..10, both edges)"


def test_stage_transitions_within_5_percent_or_listed(paths):
    """Stage transitions against 5 % (1 ps under 20 ps): their misses are a
    row of the list of figures not yet met, strictly."""
    from tests._unmet import assert_exactly_listed
    s = paths[paths.kind == "stage_slew"]
    assert len(s) == sum(n + 1 for n in scope().tt_pipelines) * 2
    bad = s[~s.ok]
    record("pipeline stage transition", s.err, f"5%; {len(bad)} outside (listed)")
    from lucor.correlate.corners import stage_split
    print(f"stage transitions: {stage_split(s)}")
    assert_exactly_listed("path stage", "tt_025C_1v80", {STAGE_SLEW_ITEM} if len(bad) else set(),
                          within={STAGE_SLEW_ITEM})
