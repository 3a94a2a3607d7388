"""lucor_dlxtp_1 on paths (lucor/correlate/latchpaths.py): latch pipelines
(lucor/designs/latchpipe.py, tests/cases/lpipe*) timed by OpenSTA over the
session's merged library against Lucor's whole-design deck: the path the
latch launches (clock falling -> clock inverter -> GATE->Q -> inverters ->
D) and the path through the open latch (CLK->Q -> inverters -> D->Q ->
inverters -> D, OpenSTA's time borrowing), both edges at the capturing D.
Same bounds as the pipelines (paths.py).  The scope's designs
(lucor/spec.py: CI's lpipe7_7, make check-all's lpipe7_7..10_10) with the
latch's stage alone (and with its D held, for the GATE stage); `make
latchpaths` every design with every stage alone."""
import pytest

from lucor.spec import scope
from tests.conftest import CASES, ROOT
from tests._summary import record
from tests._unmet import assert_exactly_listed

CORNER = "tt_025C_1v80"
CHECK = "latch path stage"
FIXTURES = ROOT / "tests" / "fixtures" / "opensta"
NS = scope().latch_pipelines


def test_cases_are_what_the_generator_writes():
    from lucor.correlate.latchpaths import N_RANGE
    from lucor.correlate.playback import LATCH_PIPELINES
    from lucor.designs.latchpipe import LatchPipeline
    played = {int(t.split("_")[1]) for t in LATCH_PIPELINES}      # lpipeN_N
    for n in sorted(set(N_RANGE) | played):
        p = LatchPipeline(n, n)
        assert (CASES / f"{p.top}.v").read_text() == p.verilog(), p.top
        assert (CASES / f"{p.top}.spef").read_text() == p.spef(), p.top


def test_latch_pipeline_parts_are_checked():
    from lucor.designs.design import DesignError
    from lucor.designs.latchpipe import LatchPipeline
    with pytest.raises(DesignError, match="0 inverters before"):
        LatchPipeline(0, 2)
    with pytest.raises(DesignError, match="must be a latch"):
        LatchPipeline(2, 2, latch="lucor_dfxtp_1")


def test_path_plans_follow_the_parities():
    """Each kind's stages and edges end at the asked edge; the latch's new
    value and the launching flip-flop's follow the inverter counts."""
    from lucor.correlate.latchpaths import EDGES, KINDS, LatchPathError, path_plan
    from lucor.designs.latchpipe import LatchPipeline
    for b, a in ((5, 5), (4, 3), (3, 4)):
        p = LatchPipeline(b, a)
        for kind in KINDS:
            for e in EDGES:
                pl = path_plan(p, kind, e)
                assert pl.stages[-1][4] == e
                latch = [s for s in pl.stages if s[0] == "u_m"][0]
                assert latch[4] == ("rise" if pl.latch_new else "fall")
                if kind == "launch":
                    assert [s[0] for s in pl.stages[:2]] == ["u_ck", "u_m"] and latch[1] == "GATE"
                else:
                    assert pl.stages[0][:3] == ("u_l", "CLK", "Q") and latch[1] == "D" and latch[3] == latch[4]
                    assert pl.stages[0][4] == ("rise" if pl.launch_q_new else "fall")
    with pytest.raises(LatchPathError, match="kind 'hold'"):
        path_plan(LatchPipeline(5, 5), "hold", "rise")


def test_openstas_latch_reports_are_read():
    """OpenSTA 3.1's reports of lpipe5_5 over the sample library
    (tests/fixtures/opensta, scripts/capture_sta_fixtures.py --latch-only):
    the borrow kind's path out of the latch is launched at the opening edge
    with the time given, and starts where the path into its D ends (Q rises
    at u_c/D through 5 inverters: D falls at the latch)."""
    from lucor.correlate.latchpaths import parse_report
    to_latch = parse_report((FIXTURES / "latch_borrow_to_latch_fall.txt").read_text())
    out = parse_report((FIXTURES / "latch_borrow_checks_rise.txt").read_text())
    assert to_latch.startpoint == "u_l" and to_latch.source_edge == 0.0 and to_latch.borrowed > 0
    assert out.startpoint == "u_m" and out.given == pytest.approx(to_latch.borrowed, abs=1e-6)
    assert out.time_at("u_m/D") == pytest.approx(to_latch.arrival, abs=1e-6)
    assert out.pins[0][:2] == ("u_m/D", "fall") and out.source_edge < out.pins[0][2]
    assert [p for p, _, _ in out.pins][-1] == "u_c/D" and out.arrival == out.pins[-1][2]
    launch = parse_report((FIXTURES / "latch_launch_checks_rise.txt").read_text())
    assert launch.startpoint == "u_m" and launch.given == 0 and launch.pins[0][:2] == ("u_m/GATE", "rise")


@pytest.fixture(scope="module")
def latch(characterised, executor, tmp_path_factory):
    from lucor.correlate.latchpaths import run_latch_paths
    from lucor.designs.latchpipe import LatchPipeline
    env, _, _, merged = characterised
    df = run_latch_paths(env, [merged], tmp_path_factory.mktemp("lpipe"), executor, cases=CASES,
                         pipes=[LatchPipeline(n, n) for n in NS], isolate={"u_m"})
    print(f"latch paths: ngspice analysis {df.attrs['sim_time']:.1f} s")
    return df


def latch_items(st) -> set:
    """The latch stages outside their bound, as tests/unmet.toml names them."""
    return {item(r.path, r.latch_q) for r in st[~st.ok].itertuples()}


def item(path: str, q_edge: str) -> str:
    return f"lucor_dlxtp_1 {'GATE' if path == 'launch' else 'D'}->Q in latch pipelines, Q {q_edge}"


def test_latch_paths_within_bounds(latch):
    """Both kinds, both edges: OpenSTA's whole-path arrival (the launch path
    from the clock's falling edge, the borrow path from its rising edge
    through the time given to the latch) within 10 % of SPICE; the latch's
    stage within the stage bound or listed with its measured reason."""
    from lucor.correlate.paths import PATH_TOL
    arr = latch[latch.kind == "path_arrival"]
    assert sorted(zip(arr.path, arr.edge, arr.top)) == sorted(
        (k, e, f"lpipe{n}_{n}") for k in ("borrow", "launch") for e in ("fall", "rise") for n in NS)
    assert (arr[arr.path == "borrow"].borrowed_ps > 0).all() and (arr[arr.path == "launch"].borrowed_ps == 0).all()
    print(arr[["top", "path", "edge", "high_ps", "borrowed_ps", "sta", "spice", "err"]].to_string())
    record(f"latch pipeline path arrival ({', '.join(f'lpipe{n}_{n}' for n in NS)})", arr.err, "10%")
    assert arr.err.abs().max() <= PATH_TOL
    st = latch[(latch.kind == "stage_delay") & (latch.stage == "u_m")]
    assert len(st) == 4 * len(NS) and st.isolated.notna().all()
    print(st[["path", "edge", "sta", "spice", "isolated", "held_d", "err", "table_err", "d_driver"]].to_string())
    record("latch stage delay in pipelines (GATE->Q, D->Q)", st.err, "5% (10% waveform reason)")
    assert_exactly_listed(CHECK, CORNER, latch_items(st),
                          within={item(p, q) for p in ("launch", "borrow") for q in ("rise", "fall")})


def test_latch_gate_table_against_held_d(latch):
    """The GATE->Q table itself: the latch alone with its D held by an ideal
    source (as characterised) at OpenSTA's GATE transition and the real
    receivers, within the stage bound; `d_driver` (D driven by its real
    inverter, against held) is the part no NLDM arc carries."""
    from lucor.correlate.paths import STAGE_TOL
    g = latch[(latch.kind == "stage_delay") & (latch.path == "launch") & (latch.stage == "u_m")]
    assert len(g) == 2 * len(NS) and g.held_d.notna().all()
    record("latch GATE->Q in situ, D held: STA vs SPICE", g.table_err, "5%")
    assert g.table_err.abs().max() <= STAGE_TOL
    assert (g.d_driver > 0).all()        # a real driver only slows the latch's write


def test_playback_stimulus_with_a_high_phase(tmp_path):
    """The latch designs' playback stimuli: the clock falls `high_ns` after
    each rising edge and that edge is a launching event; inputs still change
    while the clock is low; a high phase past half the period is refused."""
    from lucor.correlate.playback import STIMULI, PlaybackError, read_stimulus
    st = read_stimulus(STIMULI / "lpipe5_5.stim")
    assert st.high == 2.0 and st.falling_launch
    clk = st.clock()
    assert [t for t, v in clk if v == 0][:2] == [st.edge_ns(0) + 2.0, st.edge_ns(1) + 2.0]
    falls = [t for t, k in st.launches() if k == "falling clock"]
    assert falls == [(st.edge_ns(k) + 2.0) * 1e-9 for k in range(len(st.rows))]
    for t, _ in st.changes("d_in"):           # after the falling edge, before the next rising one
        k = max(i for i in range(len(st.rows)) if st.edge_ns(i) < t)
        assert st.edge_ns(k) + st.high < t < st.edge_ns(k + 1)
    assert not read_stimulus(STIMULI / "pipe.stim").falling_launch
    bad = tmp_path / "bad.stim"
    bad.write_text("period_ns 6\nhigh_ns 4\nports d_in\n0\n1\n")
    with pytest.raises(PlaybackError, match="high_ns 4 outside"):
        read_stimulus(bad)


@pytest.fixture(scope="module")
def playback(characterised, executor, tmp_path_factory):
    from lucor.correlate import playback as pb
    env, _, _, merged = characterised
    return pb.run_playback(env, [merged], [pb.latch_pipeline_design(5, 5)], tmp_path_factory.mktemp("lplay"),
                           executor)


def test_latch_pipeline_playback_within_10_percent(playback):
    """lpipe5_5 played back (Icarus, OpenSTA's SDF) against ngspice: every
    transition within 10 % of SPICE from its launching event -- the latch's Q
    and the inverters after it from the falling clock edge (GATE->Q) -- and
    no pulse either simulation alone makes."""
    from lucor.correlate.playback import FLOOR_PS, REL_TOL, figures, passes
    (r,) = playback
    f = figures(r)
    print(f"{r.top}: {f.transitions} transitions, worst {100 * f.worst:+.2f} %, ngspice {r.sim_time:.1f} s")
    kinds = {t.launch_kind for t in r.transitions if t.net == "m"}
    assert kinds == {"falling clock"}, kinds
    record("verilog playback lpipe5_5", [t.relative for t in r.transitions], f"{100 * REL_TOL:g} % ({FLOOR_PS:g} ps)")
    assert not r.mismatches and all(passes(t) for t in r.transitions)
