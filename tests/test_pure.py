"""Pure functions: no simulator."""
import numpy as np
import pytest

from lucor.cells.table import CELLS, evaluate, input_states, sensitising_states, when_string
from lucor.characterise.loadgrid import load_grid_rule
from lucor.kit import read_corner, transition_grid_rule
from lucor.liberty.model import write_liberty_file


@pytest.mark.parametrize("fn,vals,expect", [
    ("!A", {"A": 1}, False), ("!(A&B)", {"A": 1, "B": 1}, False), ("!(A|B)", {"A": 0, "B": 0}, True),
    ("!((A1&A2)|B1)", {"A1": 1, "A2": 1, "B1": 0}, False), ("(A0&!S)|(A1&S)", {"A0": 0, "A1": 1, "S": 1}, True),
    ("A B'", {"A": 1, "B": 0}, True), ("A^B", {"A": 1, "B": 1}, False),
])
def test_evaluate(fn, vals, expect):
    assert evaluate(fn, vals) is expect


def test_sensitising_states_follow_function():
    nor = CELLS["lucor_nor2_1"]
    assert sensitising_states(nor, "A", "Y") == [{"B": 0}]
    aoi = CELLS["lucor_aoi21_1"]
    assert [when_string(s) for s in sensitising_states(aoi, "B1", "Y")] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    mux = CELLS["lucor_mux2_1"]
    assert len(sensitising_states(mux, "S", "Y")) == 2
    assert len(list(input_states(aoi))) == 8


def test_header_values_come_from_the_kit():
    c = read_corner()
    text = open(c.header_path).read(200_000)
    # the values are the header's: check against its own text
    assert f"voltage : {c.voltage:.10f}" in text
    assert c.trip.slew_low_rise == pytest.approx(float(text.split("slew_lower_threshold_pct_rise :")[1].split(";")[0]) / 100)
    assert c.units.time == "1ns" and c.units.leakage_power == "1nW"
    g = np.array(c.transition_grid)
    assert len(g) == 7 and g[-1] == c.max_transition
    assert np.allclose(np.diff(np.log(g)), np.log(g[1] / g[0]), rtol=0.01)   # geometric
    assert all(x in c.driver.transitions for x in g)


def test_transition_grid_rule_rejects_a_header_without_the_progression():
    with pytest.raises(Exception):
        transition_grid_rule([0.01, 0.05, 1.5], 1.5, 7)


def test_load_grid_rule():
    g = load_grid_rule(0.15, (0.01, 1.5), 7)
    assert g[-1] == pytest.approx(0.15, rel=1e-3) and g[0] == pytest.approx(0.001, rel=1e-3)
    assert np.allclose(np.diff(np.log(g)), np.log(150) / 6, rtol=1e-2)


def test_liberty_write_is_atomic(tmp_path):
    target = tmp_path / "x.lib"
    with pytest.raises(TypeError):
        write_liberty_file(target, 123)      # fails mid-write
    assert not target.exists() and not list(tmp_path.iterdir())


def test_header_without_its_default_operating_conditions_is_an_error():
    from lucor.kit import KitError, _header_text, _parse_corner, kit_liberty
    path = kit_liberty()
    text = _header_text(path).replace('default_operating_conditions : "tt_025C_1v80"',
                                      'default_operating_conditions : "xx_nowhere"')
    assert "xx_nowhere" in text
    with pytest.raises(KitError, match="xx_nowhere"):
        _parse_corner(path, text)


def test_driver_waveform_outside_its_index():
    """Scaled only when the waveform is a linear ramp (sky130's); else a
    named error instead of an extrapolation."""
    from lucor.kit import DriverWaveform, KitError
    lin = DriverWaveform("lin", (0.1, 1.0), (0.0, 0.5, 1.0), ((0, 0.05, 0.1 / 0.6), (0, 0.5, 1 / 0.6)))
    assert lin.full_swing_time(2.0) == pytest.approx(2 / 0.6)
    bent = DriverWaveform("bent", (0.1, 1.0), (0.0, 0.5, 1.0), ((0, 0.05, 0.2), (0, 0.5, 1 / 0.6)))
    assert bent.full_swing_time(0.5) > 0
    with pytest.raises(KitError, match="not a linear ramp"):
        bent.full_swing_time(2.0)


@pytest.mark.parametrize("template, fields, names", [
    ("tran_point.sp", "lucor.characterise.combinational:FIELDS", "d1 s1 d2 s2"),
    ("tran_hidden_point.sp", "lucor.characterise.combinational:HIDDEN_FIELDS", "e1 e2 c1 c2"),
    ("dff_clkq_point.sp", "lucor.characterise.sequential:CLKQ_FIELDS", "d1 s1 q1 e1"),
    ("dff_charge_point.sp", "lucor.characterise.sequential:CHARGE_FIELDS", "q1 q2 e1 e2"),
    ("dff_quiet_point.sp", "lucor.characterise.sequential:QUIET_FIELDS", "e1 e2"),
    ("dff_edge.sp", "lucor.characterise.sequential:EDGE_FIELDS", "tc cq dq"),
    ("tie_point.sp", "lucor.characterise.tie:TIE_FIELDS", "y1 s1"),
])
def test_readers_take_their_order_from_the_template(template, fields, names):
    """Each reader's field order is the template's own echo line (one list
    for deck and reader), and it holds the measurements the reader uses."""
    import importlib
    from lucor.sim.runner import echo_fields
    mod, attr = fields.split(":")
    got = getattr(importlib.import_module(mod), attr)
    assert got == echo_fields(template)
    assert set(names.split()) <= set(got)


def test_echo_order_follows_the_template_and_bad_echoes_are_named():
    """A reordered echo reorders the fields (the reader follows it); an
    echoed name no meas defines, a name echoed twice, or two echo lines are
    named TemplateErrors."""
    from lucor.errors import TemplateError
    from lucor.sim.runner import echo_names
    base = ("meas tran d1_{{key}} trig v(in) val=0.9 cross=1 targ v(out) val=0.9 cross=1\n"
            "meas tran s1_{{key}} trig v(out) val=0.36 cross=1 targ v(out) val=1.44 cross=1\n"
            "set d1v = $&d1_{{key}}\n")
    assert echo_names(base + 'echo "LUCOR {{key}} $d1v $&s1_{{key}}"\n', "t") == ("d1", "s1")
    assert echo_names(base + 'echo "LUCOR {{key}} $&s1_{{key}} $d1v"\n', "t") == ("s1", "d1")
    with pytest.raises(TemplateError, match="no meas/let defines"):
        echo_names(base + 'echo "LUCOR {{key}} $d1v $&x9_{{key}}"\n', "t")
    with pytest.raises(TemplateError, match="echoed twice"):
        echo_names(base + 'echo "LUCOR {{key}} $d1v $&d1_{{key}}"\n', "t")
    with pytest.raises(TemplateError, match="2 LUCOR echo lines"):
        echo_names(base + 'echo "LUCOR {{key}} $d1v"\necho "LUCOR {{key}} $d1v"\n', "t")


def test_area_rule_counts_fingers_in_sites():
    """sites = max(NMOS, PMOS fingers) + 1; fingers = m x ceil(w / widest)."""
    from lucor.cells.area import cell_sites, finger_widths, row_site
    from lucor.kit import KitError
    wn, wp = finger_widths()["n"], finger_widths()["p"]
    net = (f"XA y a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.15 m=3\n"
           f"XB y a vgnd vgnd sky130_fd_pr__nfet_01v8 w={2 * wn} l=0.15 m=1\n")
    assert cell_sites(net) == 4
    net2 = net + f"XC z b vgnd vgnd sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m=2\n"
    assert cell_sites(net2) == 5
    with pytest.raises(KitError):
        cell_sites(net + "XD z b vgnd vgnd some_other_device w=1 l=1\n")
    assert (row_site().width, row_site().height) == (0.46, 2.72)     # the kit's unithd


def test_constants_and_footprints():
    assert evaluate("1", {}) is True and evaluate("0", {}) is False
    assert list(input_states(CELLS["lucor_tiehi_1"])) == [{}]
    assert {CELLS[f"lucor_nand2_{k}"].footprint for k in (1, 2, 4)} == {"nand2"}
    assert [CELLS[f"lucor_buf_{k}"].sizes["m1"] for k in (1, 2, 4)] == [1, 1, 2]


def test_row_limit_is_where_the_interpolated_row_reaches_the_limit():
    from lucor.characterise.common import CharacterisationError
    from lucor.liberty.cells import row_limit
    loads = [1.0, 2.0, 4.0]
    assert row_limit(loads, [0.5, 1.0, 2.0], 1.5) == pytest.approx(3.0)
    assert row_limit(loads, [0.5, 1.0, 1.4], 1.5) == 4.0          # never reached: the grid's end
    with pytest.raises(CharacterisationError):
        row_limit(loads, [1.6, 2.0, 3.0], 1.5)


def test_slow_rows_stop_at_the_limit_and_interpolate_it():
    from lucor.liberty.cells import slow_rows
    tab = np.array([[1.0, 2.0], [2.0, 4.0], [4.0, 8.0]])
    rows = slow_rows([0.1, 1.0, 3.0], tab, 2.0)
    assert len(rows) == 3 and rows[2].tolist() == [3.0, 6.0]         # halfway from 1.0 to 3.0
    assert len(slow_rows([0.1, 1.0, 2.0], tab, 2.0)) == 3           # the limit is a grid point


def test_every_whole_deck_sets_the_corners_temperature():
    """A deck with no `.temp` runs at ngspice's 27 C at every corner (the path,
    real-path, stage and pin-charge decks did: pipe2's SPICE arrival moved
    2.7-4.5 % at ss_100C_1v60 and 0.8-1.1 % at ff_n40C_1v95 once set).  Every
    template that loads the models, and every tail appended to OpenSTA's
    exported deck (which sets none), takes the corner's temperature."""
    from lucor.sim.runner import TEMPLATES
    whole = [p for p in sorted(TEMPLATES.glob("*.sp"))
             if ".include" in p.read_text() or p.name.endswith("_tail.sp")]
    assert {"path_tail.sp", "realpath_tail.sp", "realpath_stage.sp", "tran_arc.sp"} <= {p.name for p in whole}
    missing = [p.name for p in whole if ".temp {{temp}}" not in p.read_text()]
    assert not missing, f"deck templates without the corner's .temp: {missing}"


def test_path_tail_renders_the_corner_temperature():
    from lucor.characterise.common import SimEnv
    from lucor.correlate.paths import _deck
    from lucor.kit import read_corner
    env = SimEnv(read_corner("ss_100C_1v60"), "models.inc")
    deck = _deck(env, "t", ["* body"], [("clk", "rise")], "", 1e-9)
    assert "\n.temp 100\n" in deck.text
