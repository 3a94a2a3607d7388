"""Pure tests of the Verilog side (no simulator): the Liberty-expression
translator on every cell's function, the model generator (a synthetic
flip-flop with an asynchronous clear), the SDF split for Icarus and the
event matcher."""
from __future__ import annotations

import itertools

import numpy as np
import pytest

from lucor.cells.table import CELLS, Cell, Pin, evaluate
from lucor.verilog import events as ev
from lucor.verilog import expr
from lucor.verilog.models import ModelError, module_text, spec_paths
from lucor.verilog.sdf import SdfError, defparam_lines, for_icarus, triple

CLEAR_FF = Cell("lucor_test_dfrtp", "dff.spice",
                (Pin("D", "input"), Pin("CLK", "input", clock=True), Pin("RESET_B", "input"),
                 Pin("Q", "output", "IQ")), {},
                ff={"iq": "IQ", "iqn": "IQN", "next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"})


def _all_states(names):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def _verilog_value(text: str, values: dict) -> bool:
    """Evaluate the translator's Verilog text with Python's operators (the
    text uses only ~ & | ^, parentheses, names and 1'b0/1'b1)."""
    py = text.replace("1'b0", "False").replace("1'b1", "True").replace("~", " not ")
    py = py.replace("&", " and ").replace("|", " or ").replace("^", " != ")
    return bool(eval(py, {}, {k: bool(v) for k, v in values.items()}))


@pytest.mark.parametrize("cell", [c for c in CELLS.values() if not c.is_sequential], ids=lambda c: c.name)
def test_translator_on_every_cell_function(cell):
    for out in cell.outputs:
        fn = cell.pin(out).function
        tree, text = expr.parse(fn), expr.to_verilog(fn)
        for s in _all_states(cell.inputs):
            assert expr.value(tree, s) == evaluate(fn, s), (fn, s)
            assert _verilog_value(text, s) == evaluate(fn, s), (fn, text, s)


@pytest.mark.parametrize("fn, want", [
    ("!((A1&A2)|B1)", "~((A1 & A2) | B1)"), ("(A0&!S)|(A1&S)", "(A0 & ~S) | (A1 & S)"),
    ("A B + C'", "(A & B) | ~C"), ("A^B*C", "A ^ (B & C)"), ("!(A|1)", "~(A | 1'b1)"), ("IQ", "IQ")])
def test_translator_text(fn, want):
    assert expr.to_verilog(fn) == want
    names = expr.variables(expr.parse(fn))
    for s in _all_states(names):
        assert _verilog_value(want, s) == expr.value(expr.parse(fn), s)


@pytest.mark.parametrize("bad", ["", "A&", "(A|B", "A|B)", "A$B", "&A"])
def test_translator_refuses_bad_input(bad):
    with pytest.raises(expr.ExpressionError, match="Liberty expression"):
        expr.parse(bad)


def test_literal():
    assert expr.literal("CLK") == ("CLK", 1)
    assert expr.literal("!RESET_B") == ("RESET_B", 0)
    assert expr.literal("RESET_B'") == ("RESET_B", 0)
    with pytest.raises(expr.ExpressionError, match="single pin"):
        expr.literal("A&B")


def test_paths_follow_the_liberty_groups():
    """One path per timing group of the merged sample Liberty (same pins,
    senses and when states)."""
    from pathlib import Path
    lib = Path(__file__).resolve().parent.parent / "samples" / "lucor_tt_025C_1v80.lib"
    from liberty.parser import parse_liberty
    groups = {}
    lib_cells = parse_liberty(lib.read_text()).get_groups("cell")
    for c in lib_cells:
        name = str(c.args[0]).strip('"')
        for p in c.get_groups("pin"):
            for t in p.get_groups("timing"):
                ttype = str(t["timing_type"])
                if ttype in ("combinational", "rising_edge", "falling_edge", "clear", "preset"):
                    when = str(t["when"]).strip('"') if t["when"] is not None else ""
                    groups.setdefault(name, set()).add((str(t["related_pin"]).strip('"'), str(p.args[0]).strip('"'),
                                                        when, str(t["timing_sense"])))
    sense = {"+": "positive_unate", "-": "negative_unate"}
    # the sample holds the cells its gates let through: the others are the
    # list's left-out cells at tt
    from lucor.gates.verdict import NOMINAL_GATES
    from tests._unmet import left_out_rows
    held = {str(c.args[0]).strip('"') for c in lib_cells}
    assert set(CELLS) - held == {r["cell"] for g in NOMINAL_GATES for r in left_out_rows("tt_025C_1v80", g).values()}
    for name, cell in CELLS.items():
        if name not in held:
            continue
        got = set()
        for p in spec_paths(cell):
            when = "&".join(k if v else f"!{k}" for k, v in p.state)
            clock_path = p.edge and not p.data.startswith("1'b")       # an async control's path has a constant
            got.add((p.pin, p.output, when, "non_unate" if clock_path else sense[p.sense]))
        assert got == groups.get(name, set()), name     # a tie cell has no timing group


def test_clear_flip_flop_model():
    text = module_text(CLEAR_FF)
    assert "always @(posedge CLK or negedge RESET_B)" in text
    assert "if (~RESET_B) IQ <= 1'b0;" in text
    assert "(posedge CLK => (Q +: D)) = (0, 0);" in text
    # the clear's path once per clock level (the Liberty's two clear groups)
    for cond, lvl in (("~CLK", 0), ("CLK", 1)):
        assert (f"if ({cond}) (negedge RESET_B => (Q +: 1'b0)) = (tpd_RESET_B_Q_CLK_{lvl}_rise, "
                f"tpd_RESET_B_Q_CLK_{lvl}_fall);") in text, text
    assert "$setuphold(posedge CLK, D, 0, 0, notifier);" in text
    assert "$recrem(posedge RESET_B, posedge CLK, 0, 0, notifier);" in text
    assert "$width(negedge RESET_B, 0, 0, notifier);" in text
    assert "IQN" not in text.split("specify")[0].split("reg IQ;")[1]     # unused IQN not declared


def test_model_refuses_two_async_controls_and_a_gated_clock():
    two = Cell("x", "dff.spice", CLEAR_FF.pins, {}, ff=dict(CLEAR_FF.ff, preset="!D"))
    with pytest.raises(ModelError, match="both clear and preset"):
        module_text(two)
    gated = Cell("y", "dff.spice", CLEAR_FF.pins, {}, ff=dict(CLEAR_FF.ff, clocked_on="CLK&D"))
    with pytest.raises(ModelError, match="clocked_on"):
        module_text(gated)


SDF = """(DELAYFILE (SDFVERSION "3.0") (DESIGN "t") (DIVIDER /) (TIMESCALE 1ns)
 (CELL (CELLTYPE "t") (INSTANCE)
  (DELAY (ABSOLUTE
    (INTERCONNECT a u1/B1 (0.000121::0.000162) (0.000121::0.000160))
    (INTERCONNECT u1/Y u2/A (0.000100::0.000200) (0.000100::0.000200))
    (INTERCONNECT u2/Y y (0.000020::0.000020)))))
 (CELL (CELLTYPE "lucor_aoi21_1") (INSTANCE u1)
  (DELAY (ABSOLUTE
    (IOPATH A1 Y (0.053950::0.089045) (0.034684::0.054874))
    (COND A1 & ~A2
     (IOPATH B1 Y (0.085586::0.119107) (0.036680::0.057369)))
    (COND ~A1 & ~A2
     (IOPATH B1 Y (0.059189::0.090371) (0.034574::0.056667))))))
 (CELL (CELLTYPE "lucor_dfxtp_1") (INSTANCE u3)
  (DELAY (ABSOLUTE (IOPATH CLK Q (0.158530::0.158530) (0.168349::0.168349))))
  (TIMINGCHECK (SETUP (posedge D) (posedge CLK) (-0.030443::-0.021834))))
)"""


CLEAR_SDF = """(DELAYFILE (SDFVERSION "3.0") (DESIGN "t") (DIVIDER /) (TIMESCALE 1ns)
 (CELL (CELLTYPE "lucor_dfrtp_1") (INSTANCE u_l)
  (DELAY (ABSOLUTE
    (IOPATH CLK Q (0.110::0.110) (0.121::0.121))
    (COND CLK
     (IOPATH RESET_B Q () (0.055::0.055)))
    (COND ~CLK
     (IOPATH RESET_B Q () (0.067::0.067))))))
)"""


def test_sdf_clear_conditions_for_icarus():
    """OpenSTA writes the clear arc per clock level under COND, with no rise
    delay (a clear never raises Q): each level's fall delay goes to its
    conditional path's parameter, no rise parameter is set."""
    got = for_icarus(CLEAR_SDF, "max")
    assert "COND" not in got.text and "(IOPATH CLK Q" in got.text
    assert {(c.parameter, round(c.value_ns, 6)) for c in got.defparams} == {
        ("tpd_RESET_B_Q_CLK_1_fall", 0.055), ("tpd_RESET_B_Q_CLK_0_fall", 0.067)}


def test_sdf_split_for_icarus():
    got = for_icarus(SDF, "max")
    assert "COND" not in got.text and "TIMINGCHECK" not in got.text
    assert "(INTERCONNECT u1/Y u2/A" in got.text and "(INTERCONNECT a u1/B1" in got.text
    assert "(IOPATH A1 Y (0.053950::0.089045) (0.034684::0.054874))" in got.text
    assert [(c.instance, c.parameter, c.value_ns) for c in got.defparams] == [
        ("u1", "tpd_B1_Y_A1_1_A2_0_rise", 0.119107), ("u1", "tpd_B1_Y_A1_1_A2_0_fall", 0.057369),
        ("u1", "tpd_B1_Y_A1_0_A2_0_rise", 0.090371), ("u1", "tpd_B1_Y_A1_0_A2_0_fall", 0.056667)]
    assert "defparam dut.u1.tpd_B1_Y_A1_1_A2_0_rise = 0.119107;" in defparam_lines(got.defparams)
    assert for_icarus(SDF, "min").defparams[0].value_ns == 0.085586
    assert triple("0.1::0.3", "max") == 0.3
    with pytest.raises(SdfError, match="no typ value"):
        triple("0.1::0.3", "typ")


def test_sdf_cond_matching_no_path_is_an_error():
    bad = SDF.replace("(COND A1 & ~A2", "(COND A1 & A2")     # a state where B1 does not switch Y
    with pytest.raises(SdfError, match="matches 0 conditional paths"):
        for_icarus(bad)
    with pytest.raises(SdfError, match="unbalanced"):
        for_icarus(SDF + ")")


VCD = """$timescale 1fs $end
$scope module tb $end
$var reg 1 ! clk $end
$scope module dut $end
$var wire 1 " n1 $end
$var wire 1 # n2 $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
0!
x"
x#
#1000000
1!
#1150000
0"
1#
#1400000
1"
#1500000
0#
"""


def test_vcd_events_and_transitions():
    e = ev.vcd_events(VCD, scope="dut")
    assert set(e) == {"n1", "n2"}
    assert [v for _, v in e["n1"]] == ["x", "0", "1"]
    assert [t for t, _ in e["n1"]] == pytest.approx([0.0, 1.15e-9, 1.4e-9])
    assert [x for _, x in ev.transitions(e["n1"])] == ["rise"]
    assert ev.known_from(e["n1"]) == pytest.approx(1.15e-9)
    assert ev.known_from([(0.0, "0")]) == float("-inf")
    assert ev.known_from([(0.0, "0"), (1.0, "x")]) == float("inf")


def test_crossings_interpolate_both_edges():
    t = np.array([0, 1, 2, 3, 4, 5.0])
    v = np.array([0, 0.4, 1.2, 1.8, 0.6, 0.0])
    got = ev.crossings(t, v, 0.9)
    assert got[0][1] == "rise" and got[0][0] == pytest.approx(1 + 0.5 / 0.8)
    assert got[1][1] == "fall" and got[1][0] == pytest.approx(3 + 0.9 / 1.2)
    with pytest.raises(ev.EventError):
        ev.crossings([0, 0], [0, 1], 0.5)


def test_match_pairs_in_order_and_flags_pulses():
    launches = [(1.0, "clock"), (2.0, "input"), (3.0, "clock")]
    verilog = {"n": [(1.2, "rise"), (2.1, "fall"), (2.15, "rise"), (3.3, "fall")]}
    spice = {"n": [(0.5, "fall"), (1.25, "rise"), (3.2, "fall")]}
    pairs, bad = ev.match(verilog, spice, launches, start=0.9)
    assert [(p.launch, p.edge) for p in pairs] == [(1.0, "rise"), (3.0, "fall")]
    assert pairs[0].relative == pytest.approx((0.2 - 0.25) / 0.25)
    assert pairs[1].since_verilog == pytest.approx(0.3) and pairs[1].launch_kind == "clock"
    assert bad == (ev.Mismatch("n", 2.0, ("fall", "rise"), (), (2.1, 2.15), ()),)
    assert bad[0].widths[0] == pytest.approx((0.05,)) and bad[0].widths[1] == ()
    with pytest.raises(ev.EventError, match="no SPICE waveform"):
        ev.match({"m": []}, spice, launches, 0.9)


def test_golden_models_aoi21_and_flip_flop():
    """The generated text of two cells: a conditional-path combinational
    cell and the flip-flop (tests/golden/verilog_models.ok)."""
    from tests.test_golden import check_golden
    check_golden("verilog_models", module_text(CELLS["lucor_aoi21_1"]) + module_text(CELLS["lucor_dfxtp_1"]))


def test_sdf_cell_of_only_conds_is_left_out():
    """A MUX2 has COND entries only: its emptied cell would be a syntax
    error to Icarus ("Invalid/malformed delay type"), so it is left out."""
    mux = SDF.replace('(CELLTYPE "lucor_aoi21_1") (INSTANCE u1)\n  (DELAY (ABSOLUTE\n    (IOPATH A1 Y (0.053950::0.089045) (0.034684::0.054874))\n', '(CELLTYPE "lucor_aoi21_1") (INSTANCE u1)\n  (DELAY (ABSOLUTE\n')
    assert mux != SDF
    got = for_icarus(mux)
    from lucor.verilog.sdf import parse
    cells = [next(g[1] for g in x if isinstance(g, list) and g[0] == "INSTANCE" and len(g) > 1)
             for x in parse(got.text) if isinstance(x, list) and x[0] == "CELL" and
             any(isinstance(g, list) and g[0] == "INSTANCE" and len(g) > 1 for g in x)]
    assert cells == ["u3"] and len(got.defparams) == 4
    assert "(ABSOLUTE)" not in got.text and "(DELAY)" not in got.text


def test_stimulus_slots_and_refinement_movement(tmp_path):
    from lucor.correlate.playback import (INPUT_SLOT_NS, INPUT_START_NS, PlaybackError, Stimulus, _movement,
                                          read_stimulus)
    st = Stimulus("s", 6.0, ("a", "b"), ((0, 0), (1, 1), (1, 0)))
    assert st.slots(1) == ["a", "b"] and st.slots(2) == ["b"]
    assert st.changes("b")[0][0] == pytest.approx(st.edge_ns(1) - 3.0 + INPUT_START_NS + INPUT_SLOT_NS)
    assert [k for _, k in st.launches()] == ["clock", "input", "input", "clock", "input", "clock"]
    a = {"n": [(1.2e-9, "rise"), (7.3e-9, "fall")]}
    n, worst, rel = _movement(st, ["n"], a, {"n": [(1.2001e-9, "rise"), (7.3e-9, "fall")]}, "step/4")
    assert n == 2 and worst == pytest.approx(1e-13, rel=1e-6) and rel == pytest.approx(1e-13 / 0.2001e-9, rel=1e-6)
    with pytest.raises(PlaybackError, match="crosses 2 times"):
        _movement(st, ["n"], a, {"n": [(1.2e-9, "rise")]}, "gmin 0")
    f = tmp_path / "x.stim"
    f.write_text("period_ns 4\nports a b c d e\n0 0 0 0 0\n1 1 1 1 1\n")
    with pytest.raises(PlaybackError, match="changes 5 ports"):
        read_stimulus(f)
    f.write_text("period_ns 4\nports a\n0\n2\n")
    with pytest.raises(PlaybackError, match="x.stim:4"):
        read_stimulus(f)


def test_latch_model_paths_and_checks():
    """The latch's specify block from its cell-table entry: the transparent
    data path (D +=> Q, the Liberty's combinational D->Q), the enable's
    opening edge path, $setuphold against the closing edge (the Liberty's
    setup_falling/hold_falling) and $width of the transparent phase (its
    min_pulse_width high)."""
    latch = CELLS["lucor_dlxtp_1"]
    paths = spec_paths(latch)
    assert [(p.pin, p.output, p.sense, p.edge) for p in paths] == [("D", "Q", "+", ""), ("GATE", "Q", "+", "posedge")]
    text = module_text(latch)
    for line in ("always @(D or GATE)", "if (GATE) IQ <= D;", "(D +=> Q) = (0, 0);",
                 "(posedge GATE => (Q +: D)) = (0, 0);", "$setuphold(negedge GATE, D, 0, 0, notifier);",
                 "$width(posedge GATE, 0, 0, notifier);"):
        assert line in text, line
    assert "negedge GATE, 0" not in text        # no low-phase width: the Liberty has min_pulse_width high only

