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


@pytest.mark.parametrize("template, fields", [
    ("tran_point.sp", "lucor.characterise.combinational:FIELDS"),
    ("tran_hidden_point.sp", "lucor.characterise.combinational:HIDDEN_FIELDS"),
    ("dff_clkq_point.sp", "lucor.characterise.sequential:CLKQ_FIELDS"),
    ("dff_charge_point.sp", "lucor.characterise.sequential:CHARGE_FIELDS"),
    ("dff_quiet_point.sp", "lucor.characterise.sequential:QUIET_FIELDS"),
    ("dff_edge.sp", "lucor.characterise.sequential:EDGE_FIELDS"),
])
def test_echo_order_is_the_reader_order(template, fields):
    """The order of the measurements a template echoes is the order the
    Python reader unpacks (a reordered echo would silently swap delay and
    slew): read from the template's own echo line and `set` lines."""
    import importlib
    import re
    from lucor.sim.runner import TEMPLATES
    text = (TEMPLATES / template).read_text()
    sets = dict(re.findall(r"^set (\w+) = \$&(\w+?)(?:_\{\{key\}\})?$", text, re.M))
    echo = re.search(r'^echo "LUCOR \S+ (.*)"$', text, re.M).group(1).split()
    names = []
    for tok in echo:
        m = re.fullmatch(r"\$&(\w+?)(?:_\{\{key\}\})?", tok) or re.fullmatch(r"\$(\w+)", tok)
        name = m.group(1)
        names.append(sets.get(name, name))
    mod, attr = fields.split(":")
    assert tuple(names) == getattr(importlib.import_module(mod), attr), (template, names)
