"""Fast tests of the reference deck family (lucor/reference) without ngspice:
the measuring code on synthetic waveforms, its named errors, the driver
waveform rule and the deck text."""
from __future__ import annotations

import json
import re
from types import SimpleNamespace

import numpy as np
import pytest

from lucor.kit import DriverWaveform, TripPoints, Units
from lucor.reference import measure as M
from lucor.reference import deck as D
from lucor.sim.numerics import CHECK
from lucor.sim.runner import SimulationError

VDD = 1.8
TRIP = dict(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
            slew_low_rise=0.2, slew_high_rise=0.8, slew_low_fall=0.2, slew_high_fall=0.8,
            slew_derate=1.0)


def fake_corner():
    """A corner with the kit header's shape (values of a synthetic header)."""
    return SimpleNamespace(
        voltage=VDD, temperature=25.0,
        units=Units("1ns", "1V", "1mA", "1nW", "1kohm", (1.0, "pf")),
        trip=TripPoints(**TRIP),
        driver=DriverWaveform("ramp", (0.01, 0.1, 1.0), (0.0, 0.5, 1.0),
                              ((0.0, 0.01, 0.02), (0.0, 0.1, 0.2), (0.0, 1.0, 2.0))))


def ramp(t, t0, t1, v0, v1):
    return np.interp(t, [t0, t1], [v0, v1])


# ------------------------------------------------------------- crossing

def test_crossing_linear_interpolation_exact_on_a_ramp():
    t = np.linspace(0, 10, 11)
    v = ramp(t, 2.0, 7.0, 0.0, VDD)
    assert M.crossing(t, v, 0.9, True) == pytest.approx(4.5, abs=1e-12)
    # between samples: 0.3 V is reached at 2 + 5/6
    assert M.crossing(t, v, 0.3, True) == pytest.approx(2 + 5 / 6, abs=1e-12)
    assert M.crossing(t, VDD - v, 0.9, False) == pytest.approx(4.5, abs=1e-12)


def test_crossing_takes_the_last_crossing():
    t = np.array([0, 1, 2, 3, 4, 5, 6.0])
    v = np.array([0, 1.0, 0.2, 0.2, 1.0, 1.8, 1.8])     # glitch up, back, final edge
    assert M.crossing(t, v, 0.6, True) == pytest.approx(3.5)
    assert M.crossing(t, v, 0.6, False) == pytest.approx(1.5)   # the only falling one


def test_crossing_missing_names_the_point():
    t = np.linspace(0, 1, 5)
    with pytest.raises(M.CrossingError, match="inst7 output 0.8"):
        M.crossing(t, np.zeros(5), 1.44, True, what="inst7 output 0.8 x VDD")


@pytest.mark.parametrize("t, v, msg", [
    ([0, 1, 1, 2], [0, 1, 1, 2], "strictly increasing"),
    ([0, 1, 2], [0, 1], "one length"),
    ([0], [0], "fewer than 2"),
    ([0, 1, 2], [0, np.nan, 2], "non-finite"),
])
def test_crossing_rejects_bad_waveforms(t, v, msg):
    with pytest.raises(M.CrossingError, match=msg):
        M.crossing(t, v, 0.5, True, what="w")


# ------------------------------------------------------------- edge timing

def test_edge_timing_delay_and_transition():
    t = np.linspace(0, 100e-12, 2001)
    vin = ramp(t, 10e-12, 30e-12, 0, VDD)               # 50 % at 20 ps
    vout = ramp(t, 30e-12, 60e-12, VDD, 0)              # 50 % at 45 ps, 20-80 % 18 ps
    r = M.edge_timing(t, vin, vout, VDD, TRIP, 0.1, "i0")
    assert r["delay"] == pytest.approx(25e-12, rel=1e-9)
    assert r["transition"] == pytest.approx(18e-12, rel=1e-9)
    assert r["out_rise"] == 0.0 and r["out_start"] == VDD and r["out_end"] == 0


def test_edge_timing_applies_slew_derate_and_thresholds():
    trip = dict(TRIP, slew_low_rise=0.1, slew_high_rise=0.9, slew_derate=0.5, output_rise=0.4)
    t = np.linspace(0, 100e-12, 1001)
    vin = ramp(t, 10e-12, 30e-12, VDD, 0)
    vout = ramp(t, 20e-12, 70e-12, 0, VDD)
    r = M.edge_timing(t, vin, vout, VDD, trip, 0.1)
    assert r["delay"] == pytest.approx(40e-12 - 20e-12, rel=1e-9)     # 40 % of 50 ps after 20
    assert r["transition"] == pytest.approx(40e-12 / 0.5, rel=1e-9)
    assert r["out_rise"] == 1.0


def test_edge_timing_unsettled_output_raises():
    t = np.linspace(0, 100e-12, 101)
    vin = ramp(t, 10e-12, 30e-12, 0, VDD)
    vout = ramp(t, 30e-12, 200e-12, VDD, 0)             # still at ~1.1 V at the end
    with pytest.raises(M.CrossingError, match=r"i3.*output end.*not settled"):
        M.edge_timing(t, vin, vout, VDD, TRIP, 0.1, "i3")


def test_edge_timing_output_that_does_not_switch_raises():
    t = np.linspace(0, 1, 11)
    with pytest.raises(M.CrossingError, match="output does not switch"):
        M.edge_timing(t, ramp(t, 0.2, 0.4, 0, VDD), np.full(11, VDD), VDD, TRIP, 0.1, "i0")


# ------------------------------------------------------------- deck files

def _meta(n=1):
    return {"deck": "ref test deck", "vdd": VDD, "time_s": 1e-9, "wavefile": "w.txt",
            "settle_fraction": 0.1, "trip": TRIP,
            "instances": [{"name": f"i{k}", "in": f"v(i{k}_in)", "out": f"v(i{k}_out)",
                           "label": f"load {k}"} for k in range(n)]}


def _write(tmp_path, meta, cols: dict):
    (tmp_path / "deck.sp").write_text("* t\n" + M.META_TAG + json.dumps(meta) + "\n.end\n")
    names = list(cols)
    rows = np.column_stack([cols[n] for n in names])
    (tmp_path / meta["wavefile"]).write_text(
        " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.15e}" for x in r) for r in rows) + "\n")


def test_measure_deck_reads_wrdata_and_returns_time_units(tmp_path):
    t = np.linspace(0, 1e-10, 1001)
    cols = {"time": t, "v(i0_in)": ramp(t, 1e-11, 3e-11, 0, VDD),
            "v(i0_out)": ramp(t, 3e-11, 6e-11, VDD, 0),
            "v(i1_in)": ramp(t, 1e-11, 3e-11, VDD, 0),
            "v(i1_out)": ramp(t, 2e-11, 5e-11, 0, VDD)}
    _write(tmp_path, _meta(2), cols)
    out = M.measure_deck(tmp_path, "")
    assert out["delay"] == pytest.approx([0.025, 0.015], rel=1e-9)      # ns
    assert out["transition"] == pytest.approx([0.018, 0.018], rel=1e-9)
    assert out["out_rise"] == [0.0, 1.0]


def test_measure_deck_missing_crossing_names_deck_and_instance(tmp_path):
    t = np.linspace(0, 1e-10, 101)
    cols = {"time": t, "v(i0_in)": ramp(t, 1e-11, 3e-11, 0, VDD), "v(i0_out)": np.full(101, VDD)}
    _write(tmp_path, _meta(1), cols)
    with pytest.raises(M.MeasureError, match=r"ref test deck.*instance i0"):
        M.measure_deck(tmp_path, "")
    with pytest.raises(SimulationError):          # the runner's error family
        M.measure_deck(tmp_path, "")


def test_measure_deck_missing_vector_or_file(tmp_path):
    t = np.linspace(0, 1e-10, 11)
    _write(tmp_path, _meta(1), {"time": t, "v(i0_in)": t})
    with pytest.raises(M.MeasureError, match=r"ref test deck.*i0.*v\(i0_out\)"):
        M.measure_deck(tmp_path, "")
    (tmp_path / "w.txt").unlink()
    with pytest.raises(M.MeasureError, match="ref test deck.*not written"):
        M.measure_deck(tmp_path, "")


# ------------------------------------------------------------- driver ramp and deck text

def test_driver_times_on_rows_and_linear_between_rows():
    c = fake_corner()
    assert D.driver_times(c, 0.1) == [(0.0, 0.0), (0.5, 0.1), (1.0, 0.2)]
    # halfway between rows 0.1 and 1.0 in transition: times halfway too
    assert D.driver_times(c, 0.55) == [(0.0, 0.0), (0.5, pytest.approx(0.55)), (1.0, pytest.approx(1.1))]
    for bad in (0.001, 2.0, float("nan")):
        with pytest.raises(D.ReferenceDeckError, match="outside"):
            D.driver_times(c, bad)


def test_pwl_rising_and_falling():
    c = fake_corner()
    rise = D.pwl_source(c, 0.1, True, t0=50e-12)
    fall = D.pwl_source(c, 0.1, False, t0=50e-12)
    nums = lambda s: [float(x) for x in re.search(r"PWL\((.*)\)", s).group(1).split()]
    assert nums(rise) == pytest.approx([0, 0, 50e-12, 0, 150e-12, 0.9, 250e-12, 1.8])
    assert nums(fall) == pytest.approx([0, 1.8, 50e-12, 1.8, 150e-12, 0.9, 250e-12, 0])


def test_arc_deck_has_independent_instances_and_the_family_step():
    c = fake_corner()
    rds = D.arc_decks(c, "/models.inc", "lucor_nand2_1", "A", "Y", (("B", 1),),
                      [(0.1, 0.001), (0.1, 0.01), (1.0, 0.001), (0.1, 0.001)])
    # one deck per distinct (slew, load), in the points' order; its instances are the input edges
    assert [(r.slew, r.instances[0].load) for r in rds] == [(0.1, 0.001), (0.1, 0.01), (1.0, 0.001)]
    assert [[i.rising for i in r.instances] for r in rds] == [[True, False]] * 3
    text = rds[0].deck.text
    for k in range(2):          # own input, side, supply, ground and load sources
        for src in (f"Vi{k}_in ", f"Vi{k}_b ", f"Vi{k}_vpwr ", f"Vi{k}_vgnd ", f"Ci{k}_load "):
            assert sum(line.startswith(src) for line in text.splitlines()) == 1, src
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)", text, re.M)
    assert float(tran.group(3)) == pytest.approx(D.STEP_S * CHECK.step_scale)
    assert rds[1].deck.text.count(tran.group(3)) >= 1          # same step at another slew
    assert CHECK.options() in text and ".meas" not in text.lower()
    assert "wrdata ref_waves.txt" in text
    assert rds[0].deck.measure == "lucor.reference.measure:measure_deck"
    meta = M.read_meta(text)
    assert meta["deck"] == rds[0].deck.name and len(meta["instances"]) == 2
    assert "Ci0_load i0_out 0 1e-15" in text


def test_arc_deck_rejects_bad_state():
    c = fake_corner()
    with pytest.raises(D.ReferenceDeckError, match="does not sensitise"):
        D.arc_decks(c, "/m", "lucor_nand2_1", "A", "Y", (("B", 0),), [(0.1, 0.001)])
    with pytest.raises(D.ReferenceDeckError, match="side inputs"):
        D.arc_decks(c, "/m", "lucor_nand2_1", "A", "Y", (), [(0.1, 0.001)])


def test_renderer_requires_every_value():
    with pytest.raises(KeyError, match="no value"):
        D.render("arc.sp", title="x")
