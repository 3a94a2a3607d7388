"""Shared fixtures: one characterisation of every cell (combinational and
the flip-flop) per test session (decks cached by hash in $LUCOR_CACHE, which .ci/run points at
a fresh empty folder)."""
from __future__ import annotations

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"


def pytest_collection_modifyitems(config, items):
    """`slow`: every test that needs ngspice through the session's pool or
    characterisation (`make test-fast` runs the others: pure, error and
    golden tests)."""
    for item in items:
        if {"executor", "characterised"} & set(getattr(item, "fixturenames", ())):
            item.add_marker(pytest.mark.slow)


@pytest.fixture(scope="session")
def executor():
    """One process pool for the session: $LUCOR_JOBS workers (default: one per core)."""
    from lucor.sim.pool import DeckPool, usable_cores
    with DeckPool(int(os.environ.get("LUCOR_JOBS") or 0) or usable_cores()) as ex:
        yield ex


def pytest_sessionstart(session):
    """What this run covers, printed first (even under -q): CI's fixed, named
    sample or make check-all's whole set (lucor/spec.py)."""
    from lucor.spec import describe
    tr = session.config.pluginmanager.get_plugin("terminalreporter")
    for line in describe():
        (tr.write_line if tr is not None else print)(line)


@pytest.fixture(scope="session")
def gated(executor, tmp_path_factory):
    """The scope's tt cells (lucor/spec.py: CI's sample, or every cell)
    characterised, run through the cell-level gates (lucor/correlate/
    lucor/gates/run.py: off-grid, the scope's on-grid sample, the sequential
    constraints against their direct transients, the scope's shipped-table
    pairs) and written as the library a corner build writes: the cells the
    verdict lets through.  (data, Gated, per-cell paths, merged path or None
    where the corner is left out whole)."""
    from lucor.cells.table import CELLS
    from lucor.characterise.flow import characterise, make_env
    from lucor.gates import verdict as G
    from lucor.gates.run import run_gates, write_library
    from lucor.spec import TT, cell_names, scope
    env = make_env()
    assert env.corner.name == TT, env.corner.name
    data = characterise(env, [CELLS[n] for n in cell_names(TT)], executor)
    out = tmp_path_factory.mktemp("lib")
    sc = scope()
    g = run_gates(env, data, executor, out / "gates", ongrid=sc.ongrid_tt,
                  kit=sc.shipped, lvf=False, intervals=sc.offgrid_intervals)
    g.verdict.not_judged[G.LVF] = "the session's library is characterised without variation"
    paths, merged = write_library(env, data, g.verdict, out / "cells", out / "lucor_test.lib",
                                  candidate=g.candidate.parent / "cells")
    return env, data, g, paths, merged


@pytest.fixture(scope="session")
def characterised(gated):
    """(setup, data, per-cell Liberty paths, merged Liberty path): every
    characterised cell's data, the files of the cells the gates let through
    (tests/test_gates.py shows which are left out, and why)."""
    env, data, g, paths, merged = gated
    assert merged is not None, (f"corner {env.corner.name} left out whole: "
                                f"{g.verdict.corner_left_out()} miss their gates")
    return env, data, paths, merged


# --- the run's summary (printed at the end; .ci/run's log shows it) --------
# The registries live in tests/_summary.py: pytest imports this conftest under
# its own name, so tests importing `tests.conftest` would get another copy.
from tests._summary import FAULTS, SUMMARY, T0  # noqa: E402


_COST: dict = {}       # test id -> ngspice analysis time of the decks it simulated afresh
_DETAIL: dict = {}     # test id -> (ngspice s, decks simulated afresh, wall s)


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    import time
    from lucor.sim.runner import TOTALS
    before, n_before, t0 = TOTALS["sim_time"], TOTALS["simulated"], time.perf_counter()
    yield
    _COST[item.nodeid] = TOTALS["sim_time"] - before
    _DETAIL[item.nodeid] = (round(_COST[item.nodeid], 1), TOTALS["simulated"] - n_before,
                            round(time.perf_counter() - t0, 1))


def _write_costs() -> None:
    """Every test's cost (ngspice s, decks simulated afresh, wall s) into
    build/test-costs.json: the figures behind the CI sample's choice."""
    import json
    out = ROOT / "build" / "test-costs.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(_DETAIL, indent=1, sort_keys=True) + "\n")


def pytest_terminal_summary(terminalreporter):
    import time
    from lucor.sim.runner import TOTALS
    tr = terminalreporter
    tr.section("Lucor summary")
    tr.write_line(f"decks asked {TOTALS['decks']}, simulated afresh {TOTALS['simulated']} "
                  f"(ngspice analysis {TOTALS['sim_time']:.0f} s), wall {time.perf_counter() - T0:.0f} s")
    for check, n, worst, median, bound in SUMMARY:
        tr.write_line(f"  {check:46s} {n:5d} values  worst {100 * worst:8.3f}%  median {100 * median:7.3f}%  "
                      f"bound {bound}")
    _write_costs()
    top = sorted(_COST.items(), key=lambda kv: -kv[1])[:8]
    if top and top[0][1] > 0:
        tr.write_line("  ngspice time by test (set-up included; session fixtures count where first used):")
        for nodeid, t in top:
            tr.write_line(f"    {t:8.0f} s  {nodeid}")
    for fault, where, size in FAULTS:
        tr.write_line(f"  fault caught: {fault:38s} on {where}: {size}")
    from tests._unmet import UNMET, rows
    listed = rows()
    tr.section(f"Figures not yet met ({len(listed)} rows, {UNMET.name}; no release while it holds one)")
    for r in listed:
        tr.write_line(f"  [{r['check']} @ {r['corner']}] {r['item']}")
        tr.write_line(f"      measured {r['measured']}; bound {r['bound']}")
        tr.write_line(f"      reason: {r['reason']}")
