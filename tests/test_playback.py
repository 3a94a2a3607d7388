"""Verilog/SDF playback against ngspice on the scope's designs (lucor/spec.py):
Icarus with Lucor's generated models and OpenSTA's SDF of the session's
merged library against one ngspice transient of the whole netlist, every
transition of every net a cell drives, per transition from its launching
event.  `make verilog` runs every pipeline (N = 2..10) and the real-logic
designs (reports/verilog.md).  A transition outside the bound, or a window
where the two simulations disagree on the transitions, may only be a row of
tests/unmet.toml (check "verilog playback")."""
import pytest

from lucor.spec import scope
from tests._summary import record

CORNER = "tt_025C_1v80"
CHECK = "verilog playback"
# CI's pipe2, pipe6 and counter4: 3 decks, 40..60 s of ngspice analysis by
# the host's load (measured: 6.4 + 9.4 s for the pipelines on a quiet machine,
# 16.5 + 15.3 + 28.7 s with the other cores busy), ~45 s wall on 3 workers;
# make check-all: every design of `make verilog`
SUBSET = scope().playback


@pytest.fixture(scope="module")
def runs(characterised, executor, tmp_path_factory):
    from lucor.correlate import playback as pb
    env, _, _, merged = characterised
    work = tmp_path_factory.mktemp("playback")
    designs = [pb.named_design(n, merged, work / "synth") for n in SUBSET]
    out = pb.run_playback(env, [merged], designs, work, executor)
    print(f"playback: {len(out)} decks, ngspice analysis {sum(r.sim_time for r in out):.1f} s")
    return out


def items(r) -> set:
    """The rows a design's misses are listed under (one per kind of miss)."""
    from lucor.correlate.playback import passes
    out = set()
    if any(not passes(t) for t in r.transitions):
        out.add(f"{r.top}: transitions outside the bound")
    if r.mismatches:
        out.add(f"{r.top}: pulses one simulation makes and the other does not")
    return out


def test_every_design_was_compared(runs):
    assert [r.top for r in runs] == list(SUBSET)
    for r in runs:
        # every net a cell drives made transitions after the warm-up, in both simulations
        assert len(r.transitions) >= r.cells, r.top
        assert r.start_s > 0


def test_every_transition_within_10_percent_or_listed(runs):
    from lucor.correlate.playback import FLOOR_PS, REL_TOL, figures
    from tests._unmet import assert_exactly_listed
    failing = set().union(*(items(r) for r in runs))
    checked = {f"{r.top}: {k}" for r in runs for k in ("transitions outside the bound",
                                                        "pulses one simulation makes and the other does not")}
    record(CHECK, [t.relative for r in runs for t in r.transitions], f"{100 * REL_TOL:g} % ({FLOOR_PS:g} ps)")
    for r in runs:
        f = figures(r)
        print(f"{r.top}: {f.transitions} transitions, worst {100 * f.worst:+.2f} %, outside {f.failing}, "
              f"pulses {f.pulses}, ngspice {r.sim_time:.1f} s")
    assert_exactly_listed(CHECK, CORNER, failing, within=checked)


def test_pipelines_meet_the_mark_with_no_row(runs):
    """The pipelines carry no row: every transition within the bound, no pulse."""
    from lucor.correlate.playback import passes
    for r in runs:
        if r.top.startswith("pipe"):       # pipe<N> (not the latch pipelines, whose rows are their own)
            assert not r.mismatches and all(passes(t) for t in r.transitions), r.top


def test_no_transition_early_beyond_the_bound(runs):
    """The max view is never optimistic: a transition outside the bound is
    late in Icarus (the SDF's delay above SPICE's), never early."""
    from lucor.correlate.playback import passes
    early = [(r.top, t.net, t.launch, t.relative) for r in runs for t in r.transitions
             if not passes(t) and t.relative < 0]
    assert not early, early
