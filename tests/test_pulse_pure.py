"""Pure pieces of the pulse-width and reset-release machinery (no simulator):
the characterisation's pulse waveform, the reference family's, the reset
flip-flop's states and clear pin."""
import numpy as np
import pytest


def _cross(points, level, rising):
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    a, b = v[:-1], v[1:]
    i = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
    assert i.size == 1
    i = i[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


@pytest.mark.parametrize("width", [2e-9, 0.5e-9, 0.1e-9])
@pytest.mark.parametrize("high", [True, False])
def test_characterisation_pulse_width_between_trip_points(width, high):
    from lucor.characterise.sequential import pulse_wave
    tr, t_on, vdd = 1e-9, 3e-9, 1.8
    lo, hi = (0, vdd) if high else (vdd, 0)
    p = pulse_wave(t_on, width, tr, lo, hi, 0.5, 0.5)
    assert all(b[0] > a[0] for a, b in zip(p, p[1:]))
    assert _cross(p, vdd / 2, high) == pytest.approx(t_on, abs=1e-15)
    assert _cross(p, vdd / 2, not high) == pytest.approx(t_on + width, abs=1e-15)
    top = max(v for _, v in p) if high else min(v for _, v in p)
    assert (top == hi) == (width >= tr)           # narrower than its ramps: clipped where they meet


def test_characterisation_pulse_without_top_raises():
    from lucor.characterise.common import CharacterisationError
    from lucor.characterise.sequential import pulse_wave
    with pytest.raises(CharacterisationError, match="no top"):
        pulse_wave(3e-9, -2e-9, 1e-9, 0, 1.8, 0.5, 0.5)


@pytest.mark.parametrize("width", [2e-9, 0.3e-9])
@pytest.mark.parametrize("high", [True, False])
def test_reference_pulse_width_between_trip_points(width, high):
    from lucor.kit import read_corner
    from lucor.reference.pulse import pulse_points
    c = read_corner()
    p = pulse_points(c, 0.65, 2e-9, width, high)
    assert all(b[0] > a[0] for a, b in zip(p, p[1:]))
    assert _cross(p, c.trip.input_rise if high else c.trip.input_fall, high) == pytest.approx(2e-9, abs=1e-15)
    assert _cross(p, c.trip.input_fall if high else c.trip.input_rise, not high) == pytest.approx(2e-9 + width, abs=1e-15)


def test_reset_flipflop_states_and_clear():
    from lucor.cells.table import CELLS
    from lucor.characterise.common import CharacterisationError
    from lucor.characterise.sequential import clear_pin, inactive_level, leakage_states
    dfr, dff = CELLS["lucor_dfrtp_1"], CELLS["lucor_dfxtp_1"]
    assert clear_pin(dfr) == "RESET_B" and inactive_level(dfr, "RESET_B") == 1 and clear_pin(dff) is None
    with pytest.raises(CharacterisationError, match="not the ff group's clear"):
        inactive_level(dfr, "D")
    st = leakage_states(dfr)
    assert len(st) == 12 and len(leakage_states(dff)) == 8
    assert all(s["IQ"] == 0 for s in st if s["RESET_B"] == 0)
