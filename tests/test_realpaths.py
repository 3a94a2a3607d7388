"""Paths through real logic: designs of our own synthesised by
Yosys onto the session's merged library, timed in OpenSTA, exported with
write_path_spice and run in ngspice with each stage at the side-input state
of the arc OpenSTA timed.  The scope's paths (SUBSET, lucor/spec.py); `make
realpaths` runs every chosen path and the per-stage decomposition."""
import pytest

from lucor.spec import scope
from tests._summary import record

CORNER = "tt_025C_1v80"
# The scope's paths (lucor/spec.py): CI's fixed subset -- every hold path of
# the full run (the dangerous direction: hold must never be optimistic), and
# the worst setup and from-port setup path of each design: 50 whole-path
# decks, 70 s of ngspice analysis (measured, the decks' own ngspice time;
# ~35 s on 2 workers) -- or every chosen path (make check-all).  The
# per-stage decomposition runs in `make realpaths`.
SUBSET = scope().realpaths
PATH_CHECK = "real paths"


def test_parse_state_and_path_text():
    from lucor.correlate.realpaths import _stage_pins, parse_path_text, parse_state
    assert parse_state("A1*!A2") == {"A1": 1, "A2": 0}
    assert parse_state("!A0&S") == {"A0": 0, "S": 1}
    text = """Startpoint: u1 (rising edge-triggered flip-flop clocked by clk)
       Slew       Delay        Time   Description
               0.000000    0.000000   clock clk (rise edge)
               0.000321    0.000321   clock network delay (propagated)
   0.122642    0.000000    0.000321 ^ u1/CLK (lucor_dfxtp_1)
   0.177147    0.280583    0.280904 v u1/Q (lucor_dfxtp_1)
   0.177147    0.000464    0.281367 v u9/A (lucor_inv_1)
   0.052460    0.068065    0.349432 ^ u9/Y (lucor_inv_1)
   0.052460    0.000145    0.349577 ^ u3/D (lucor_dfxtp_1)
                           0.349577   data arrival time
"""
    (pins,) = parse_path_text(text)
    assert [(p.pin, p.edge) for p in pins][:2] == [("u1/CLK", "rise"), ("u1/Q", "fall")]
    assert [s[:3] for s in _stage_pins(pins)] == [("u1", "CLK", "Q"), ("u9", "A", "Y")]


def test_side_inputs_set_to_the_arc_opensta_timed():
    from lucor.correlate.realpaths import Stage, deck_state, set_states
    from lucor.cells.table import CELLS
    raw = "\n".join([".subckt stage5 u19/B1 u19/Y u22/A", "* Gate u19 B1 -> Y",
                     "xu19 u19/A1 u19/A2 u19/B1 u19/Y u19/VPWR u19/VGND lucor_aoi21_1",
                     "v1 u19/A1 0 0.000", "v2 u19/A2 0 0.000", "v3 u19/VPWR 0 1.800", "v4 u19/VGND 0 0.000", "",
                     "* Load pins", "v5 u40/B 0 0.000", ".ends"])
    assert deck_state(raw, "u19", CELLS["lucor_aoi21_1"]) == {"A1": 0, "A2": 0}
    st = Stage("u19", "lucor_aoi21_1", "B1", "Y", "rise", "fall", 0.05, 0.04, 0.1, None, 0.005,
               (("A1", 1), ("A2", 0)))
    out = set_states(raw, [st], 1.8)
    assert deck_state(out, "u19", CELLS["lucor_aoi21_1"]) == {"A1": 1, "A2": 0}
    assert "v5 u40/B 0 0.000" in out                     # receivers untouched


@pytest.fixture(scope="module")
def realpaths(characterised, executor, tmp_path_factory):
    from lucor.correlate.realpaths import run_realpaths
    env, _, _, merged = characterised
    df, runs, pl, sim_time = run_realpaths(env, [merged], tmp_path_factory.mktemp("realpaths"), executor,
                                           select=SUBSET, decompose=False, as_exported=False)
    print(f"real paths: {len(pl.decks)} decks, ngspice analysis {sim_time:.0f} s")
    return df


def test_the_subset_was_compared(realpaths):
    p = realpaths[realpaths.what == "path"]
    if SUBSET is not None:
        assert set(p.pid) == SUBSET
    else:                   # every chosen path: every design has its holds and setups
        from lucor.spec import REAL_HOLD_COUNTS
        assert {pid.split("_")[0] for pid in p.pid} == set(REAL_HOLD_COUNTS)
    assert (p.stages >= 1).all()


def _failing(df, rows):
    return {f"{r.pid} ({r.kind})" for r in rows.itertuples()}


def test_whole_paths_within_10_percent_and_hold_never_optimistic(realpaths):
    from tests._unmet import assert_exactly_listed
    from lucor.correlate.realpaths import HOLD_OPTIMISM, PATH_TOL
    p = realpaths[realpaths.what == "path"]
    print(p[["pid", "kind", "stages", "sta", "spice", "err"]].to_string())
    record(f"real-logic path arrival ({scope().name} scope)", p.err, "10%")
    hold = p[p.kind.str.endswith("hold")]
    record(f"real-logic hold optimism ({scope().name} scope)", hold.hold_optimism, "STA <= SPICE + 2%")
    within = {f"{r.pid} ({r.kind})" for r in p.itertuples()}
    bad = p[(p.err.abs() > PATH_TOL) | (p.kind.str.endswith("hold") & (p.hold_optimism > HOLD_OPTIMISM))]
    assert_exactly_listed(PATH_CHECK, CORNER, _failing(p, bad), within=within)
