"""lucor_dfrtp_1 on paths: pipelines where it launches and captures through
FO-2 inverters (lucor/designs/design.py, tests/cases/rpipe*, rstpipe*),
OpenSTA over the session's merged library against ngspice
(lucor/correlate/resetpaths.py): the CLK-launched paths of rpipe<N> (RESET_B
tied by a TIEHI) through the pipeline path correlation, the clear path of
rstpipe<N> (rst_n -> RESET_B->Q -> inverters -> D) through Lucor's
whole-design deck, and OpenSTA's recovery/removal of RESET_B against a
direct transient of the design.  Same bounds as the pipelines (paths.py).
The scope's N (lucor/spec.py): CI's 2, 3 (both parities, so both edges at
D); make check-all's and `make resetpaths`' 2..10."""
import pytest

from lucor.spec import scope
from tests.conftest import CASES
from tests._summary import record
from tests._unmet import assert_exactly_listed

NS = scope().reset_pipelines
CORNER = "tt_025C_1v80"
# the rows of tests/unmet.toml these tests may leave outside their bounds
LAST_STAGE_ITEM = "last inverter rising into lucor_dfrtp_1 D (stage delay, rpipe and rstpipe)"
SLEW_ITEM = "reset pipeline stage transitions (rpipe, rstpipe)"
RECOVERY_ITEM = "rstpipe2 u_l/RESET_B recovery at OpenSTA's zero slack"


def test_cases_are_what_the_generator_writes():
    from lucor.correlate.resetpaths import N_RANGE, reset_pipes
    for reset in ("tie", "port"):
        for p in reset_pipes(N_RANGE, reset):
            assert (CASES / f"{p.top}.v").read_text() == p.verilog(), p.top
            assert (CASES / f"{p.top}.spef").read_text() == p.spef(), p.top


def test_pipeline_reset_kinds_are_checked():
    """A reset flip-flop needs a reset kind, a plain one none."""
    from lucor.designs.design import DesignError, Pipeline
    with pytest.raises(DesignError, match="lucor_dfrtp_1: reset None"):
        Pipeline(2, dff="lucor_dfrtp_1")
    with pytest.raises(DesignError, match="lucor_dfxtp_1: reset 'tie'"):
        Pipeline(2, reset="tie")
    with pytest.raises(DesignError, match="reset 'wire'"):
        Pipeline(2, dff="lucor_dfrtp_1", reset="wire")


def _check_json(path, margin, slack, clk=7.144e-14, arrival=1.465e-13):
    import json
    path.write_text(json.dumps({"checks": [{
        "source_path": [{"pin": "rst_n", "arrival": 0.0}, {"pin": "u_l/RESET_B", "arrival": arrival}],
        "target_clock_path": [{"pin": "clk", "arrival": 0.0}, {"pin": "u_l/CLK", "arrival": clk}],
        "data_arrival_time": arrival, "crpr": 0.0, "margin": margin, "slack": slack}]}))
    return path


def test_release_slack_from_margin_not_the_rounded_slack(tmp_path):
    """OpenSTA's json writes 4 significant digits: a recovery slack near the
    10 ns period comes rounded to 10 ps (measured: 1.002e-08 for
    10016.02 ps), so the slack is recomputed from the margin and the
    arrivals (as OpenSTA's report printed them, rstpipe2 at tt) and checked
    against the rounded one; removal as a hold-like check."""
    from lucor.correlate.resetpaths import _release_check
    from lucor.sta.runner import StaError
    rec = _release_check(_check_json(tmp_path / "r.json", -1.610e-11, 1.002e-08), "recovery", "u_l/RESET_B",
                         0.0, 10e-9)
    assert rec.slack == pytest.approx(10e-9 + 7.144e-14 + 1.610e-11 - 1.465e-13, abs=1e-18)
    assert rec.zero_slack_delay == pytest.approx(10016.02494e-12, abs=1e-18) and rec.clock_edge == 10e-9
    rem = _release_check(_check_json(tmp_path / "m.json", 7.006e-11, -6.998e-11), "removal", "u_l/RESET_B",
                         0.0, 10e-9)
    assert rem.slack == pytest.approx(1.465e-13 - 7.144e-14 - 7.006e-11, abs=1e-18) and rem.clock_edge == 0.0
    with pytest.raises(StaError, match="disagrees"):
        _release_check(_check_json(tmp_path / "x.json", -1.610e-11, 1.003e-08), "recovery", "u_l/RESET_B", 0.0,
                       10e-9)
    with pytest.raises(StaError, match="ends at u_l/RESET_B, not u_c/RESET_B"):
        _release_check(tmp_path / "r.json", "recovery", "u_c/RESET_B", 0.0, 10e-9)


@pytest.fixture(scope="module")
def tied(characterised, executor, tmp_path_factory):
    from lucor.correlate.resetpaths import run_tied_paths
    env, _, _, merged = characterised
    return run_tied_paths(env, [merged], tmp_path_factory.mktemp("rpipe"), executor, ns=NS, cases=CASES)


@pytest.fixture(scope="module")
def clear(characterised, executor, tmp_path_factory):
    from lucor.correlate.resetpaths import run_clear_paths
    env, _, _, merged = characterised
    return run_clear_paths(env, [merged], tmp_path_factory.mktemp("rstpipe"), executor, ns=NS, cases=CASES)


def _stage_items(df) -> set:
    """Stage-delay misses as the list names them: the last inverter with a
    rising output (into the capturing D) has its row; any other is itself."""
    out = set()
    for r in df[(df.kind == "stage_delay") & ~df.ok].itertuples():
        last = r.stage == f"u_s{r.n}" and (r.edge == "rise")
        out.add(LAST_STAGE_ITEM if last else f"{r.top} {r.edge} {r.stage}")
    return out


def test_tied_paths_within_bounds(tied):
    """rpipe<N>: DFF(R) CLK->Q -> N FO-2 inverters -> DFF(R) D, both edges:
    whole path within 10 %, every stage delay within 5 % (10 % where the
    waveform effect exceeds 5 %) or the listed last stage."""
    from lucor.correlate.paths import PATH_TOL
    arr = tied[tied.kind == "path_arrival"]
    assert sorted(set(zip(arr.n, arr.edge))) == [(n, e) for n in NS for e in ("fall", "rise")]
    assert set(tied.launch) == {"CLK"}
    print(arr[["top", "edge", "sta", "spice", "err"]].to_string())
    record("dfrtp pipeline (rpipe) path arrival", arr.err, "10%")
    assert arr.err.abs().max() <= PATH_TOL
    d = tied[tied.kind == "stage_delay"]
    assert len(d) == sum(n + 1 for n in NS) * 2
    record("dfrtp pipeline (rpipe) stage delay", d.err, "5% (10% waveform reason)")
    assert_exactly_listed("reset path stage", CORNER, _stage_items(tied), within={LAST_STAGE_ITEM})


def test_clear_paths_within_bounds(clear):
    """rstpipe<N>: rst_n -> RESET_B->Q (Q falls) -> N inverters -> D: the
    arrival within 10 % as OpenSTA times it by default (the slew at Q merged
    over CLK->Q and the clear arc) and with the clear arc's own slew; every
    stage as for the pipelines."""
    from lucor.correlate.paths import PATH_TOL
    df, designs = clear
    assert set(designs) == {f"rstpipe{n}" for n in NS}
    for kind in ("path_arrival", "path_arrival_merged"):
        arr = df[df.kind == kind]
        assert len(arr) == len(NS) and set(arr.launch) == {"RESET_B"}
        print(arr[["top", "edge", "sta", "spice", "err"]].to_string())
        record(f"dfrtp clear path ({kind.replace('path_arrival', 'arrival')})", arr.err, "10%")
        assert arr.err.abs().max() <= PATH_TOL, kind
    # the clear arc itself (the launching stage) against the design's SPICE
    cl = df[(df.kind == "stage_delay") & (df.stage == "u_l")]
    record("dfrtp clear path RESET_B->Q stage", cl.err, "5%")
    assert_exactly_listed("reset path stage", CORNER, _stage_items(df), within={LAST_STAGE_ITEM})


def test_reset_path_stage_transitions_or_listed(tied, clear):
    import pandas as pd
    s = pd.concat([tied, clear[0]])
    s = s[s.kind == "stage_slew"]
    bad = s[~s.ok]
    record("dfrtp pipelines stage transition", s.err, f"5%; {len(bad)} outside (listed)")
    assert_exactly_listed("reset path stage", CORNER, {SLEW_ITEM} if len(bad) else set(), within={SLEW_ITEM})


def test_recovery_removal_slack_against_direct_transient(characterised, clear, executor, tmp_path):
    """OpenSTA's recovery and removal of rstpipe2's u_l/RESET_B: at the
    input delay that makes each slack zero, copies of the whole design
    released there and around it in one transient; SPICE's limit (where the
    characterisation's criterion crosses) within the characterised value's
    own margin (resolution + 2 tolerances) of OpenSTA's."""
    from lucor.correlate.resetpaths import run_release_checks
    env, data, _, _ = characterised
    _, designs = clear
    ff = data["lucor_dfrtp_1"].flipflop
    mid = ff.constraint_slews[1]
    rel = ff.releases[(mid, mid)]
    df = run_release_checks(env, designs["rstpipe2"], rel, mid, tmp_path, executor)
    print(df.drop(columns=["deck"]).to_string())
    assert set(df.kind) == {"recovery", "removal"}
    record("dfrtp recovery/removal: |SPICE - STA limit| / margin", df.spice_limit_ps / df.margin_ps,
           "1.0 (of margin)")
    rem = df[df.kind == "removal"].iloc[0]
    assert rem.ok and rem.passes_at_sta_limit, rem.to_dict()
    rec = df[df.kind == "recovery"].iloc[0]
    assert_exactly_listed("reset path release", CORNER, set() if rec.ok else {RECOVERY_ITEM}, within={RECOVERY_ITEM})
