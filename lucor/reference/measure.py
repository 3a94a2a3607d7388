"""Measuring code of the reference deck family, in Python (no `.meas`).

A reference deck writes every instance's input and output voltage with
ngspice's ``wrdata`` into its work folder and carries one comment line
``*@lucor-reference {json}`` that describes itself (deck name, supply,
trip points, slew derate, Liberty time unit, instances and their vectors).
`measure_deck` -- the function the runner calls in the worker as
``Deck(measure="lucor.reference.measure:measure_deck")`` -- reads both and
returns, per instance (in the deck's instance order):

* ``delay``       input trip crossing -> output trip crossing (time units)
* ``transition``  time between the output's slew thresholds / slew derate
* ``out_start``, ``out_end``  output voltage at the first and last sample (V)
* ``out_rise``    1.0 if the output rose, 0.0 if it fell

Every failure raises `MeasureError`, a `SimulationError` naming the deck,
the instance and the point.  Nothing here returns a default.  A first pass
(its description says ``first_pass``: a deck stopped earlier than the
family's settle, lucor/reference/deck.py run_refdecks) also returns
``unsettled``: [1.0] and nothing else where an instance's waveform fails a
check (the deck then runs again with the full settle, and that run's
checks raise), else [0.0] with the values.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from ..sim.runner import SimulationError

META_TAG = "*@lucor-reference "
DECK_FILE = "deck.sp"          # the runner writes the deck under this name


class MeasureError(SimulationError):
    """A reference measurement failed; names the deck (and instance/point)."""

    def __init__(self, deck_name: str, message: str, deck_path: str = "", log_tail: str = ""):
        super().__init__(deck_name, message, deck_path, log_tail)


class CrossingError(ValueError):
    """A waveform does not cross a level (or the waveform is unusable)."""


def _check_waveform(t, v, what: str):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise CrossingError(f"{what}: time and voltage must be 1-d arrays of one length "
                            f"(got {t.shape} and {v.shape})")
    if t.size < 2:
        raise CrossingError(f"{what}: fewer than 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise CrossingError(f"{what}: non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise CrossingError(f"{what}: time is not strictly increasing")
    return t, v


def crossing(t, v, level: float, rising: bool, what: str = "waveform") -> float:
    """Time at which `v` crosses `level` in the given direction, by linear
    interpolation between the two samples that bracket it.

    If the waveform crosses the level in that direction more than once
    (a glitch, ringing, a non-monotonic edge), the LAST such crossing is
    taken: it is the one after which the signal stays on the new side.
    A sample exactly on the level counts as the end of a crossing.
    Raises CrossingError naming `what` and the level if there is none."""
    t, v = _check_waveform(t, v, what)
    if not math.isfinite(level):
        raise CrossingError(f"{what}: level {level!r} is not finite")
    a, b = v[:-1], v[1:]
    if rising:
        idx = np.nonzero((a < level) & (b >= level))[0]
    else:
        idx = np.nonzero((a > level) & (b <= level))[0]
    if idx.size == 0:
        raise CrossingError(f"{what}: no {'rising' if rising else 'falling'} crossing of "
                            f"{level:.6g} V (range {v.min():.6g} .. {v.max():.6g} V)")
    i = int(idx[-1])
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def edge_timing(t, vin, vout, vdd: float, trip: dict, settle_fraction: float,
                what: str = "instance") -> dict:
    """Delay and transition of one instance (seconds).

    The input direction and the output direction are each read from the
    waveform's first and last samples; each must start and end within
    `settle_fraction` x vdd of a rail, and change rail.  `trip` holds the
    header's fractions: input_rise, input_fall, output_rise, output_fall,
    slew_low_rise, slew_high_rise, slew_low_fall, slew_high_fall, slew_derate."""
    t, vin = _check_waveform(t, vin, f"{what} input")
    t, vout = _check_waveform(t, vout, f"{what} output")
    if not vdd > 0:
        raise CrossingError(f"{what}: supply {vdd!r} V is not positive")
    tol = settle_fraction * vdd

    def rail(x, label):
        if abs(x) <= tol:
            return 0
        if abs(x - vdd) <= tol:
            return 1
        raise CrossingError(f"{what}: {label} = {x:.6g} V is not within {settle_fraction:g} x VDD "
                            f"of a rail (not settled: lengthen the stop time)")

    in0, in1 = rail(vin[0], "input start"), rail(vin[-1], "input end")
    out0, out1 = rail(vout[0], "output start"), rail(vout[-1], "output end")
    if in0 == in1:
        raise CrossingError(f"{what}: input does not switch ({vin[0]:.4g} -> {vin[-1]:.4g} V)")
    if out0 == out1:
        raise CrossingError(f"{what}: output does not switch ({vout[0]:.4g} -> {vout[-1]:.4g} V)")
    in_rise, out_rise = in1 == 1, out1 == 1
    lin = trip["input_rise"] if in_rise else trip["input_fall"]
    lout = trip["output_rise"] if out_rise else trip["output_fall"]
    lo = trip["slew_low_rise"] if out_rise else trip["slew_low_fall"]
    hi = trip["slew_high_rise"] if out_rise else trip["slew_high_fall"]
    derate = trip["slew_derate"]
    if not derate > 0:
        raise CrossingError(f"{what}: slew derate {derate!r} is not positive")
    t_in = crossing(t, vin, lin * vdd, in_rise, f"{what} input {lin:g} x VDD")
    t_out = crossing(t, vout, lout * vdd, out_rise, f"{what} output {lout:g} x VDD")
    first, second = (lo, hi) if out_rise else (hi, lo)
    t_a = crossing(t, vout, first * vdd, out_rise, f"{what} output slew {first:g} x VDD")
    t_b = crossing(t, vout, second * vdd, out_rise, f"{what} output slew {second:g} x VDD")
    return {"delay": t_out - t_in, "transition": (t_b - t_a) / derate,
            "out_start": float(vout[0]), "out_end": float(vout[-1]),
            "out_rise": 1.0 if out_rise else 0.0}


def read_wrdata(path: Path) -> tuple:
    """(column names lower-cased, 2-d array) of an ascii wrdata file written
    with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"waveform file {path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise CrossingError(f"waveform file {path.name} has {len(lines)} lines")
    names = [n.lower() for n in lines[0].split()]
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as e:
        raise CrossingError(f"waveform file {path.name}: {e}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise CrossingError(f"waveform file {path.name}: {len(names)} names, rows of "
                            f"{data.shape[1] if data.ndim == 2 else '?'} values")
    return names, data


def read_meta(deck_text: str, tag: str = META_TAG) -> dict:
    """The JSON a deck carries on its `tag` comment line."""
    for line in deck_text.splitlines():
        if line.startswith(tag):
            return json.loads(line[len(tag):])
    raise CrossingError(f"deck has no '{tag.strip()}' line")


def measure_waveforms(meta: dict, names: list, data) -> dict:
    """The deck's numbers from its waveforms (see the module docstring)."""
    if meta.get("first_pass"):
        try:
            return {**_measure_waveforms(meta, names, data), "unsettled": [0.0]}
        except MeasureError:
            return {"unsettled": [1.0]}
    return _measure_waveforms(meta, names, data)


def _measure_waveforms(meta: dict, names: list, data) -> dict:
    deck = meta["deck"]
    cols = {n: i for i, n in enumerate(names)}
    if "time" not in cols:
        raise MeasureError(deck, "waveform file has no time column")
    t = data[:, cols["time"]]
    scale = float(meta["time_s"])
    out = {k: [] for k in ("delay", "transition", "out_start", "out_end", "out_rise")}
    for inst in meta["instances"]:
        missing = [v for v in (inst["in"], inst["out"]) if v not in cols]
        if missing:
            raise MeasureError(deck, f"instance {inst['name']} ({inst['label']}): vectors {missing} "
                                     f"not in the waveform file")
        try:
            r = edge_timing(t, data[:, cols[inst["in"]]], data[:, cols[inst["out"]]],
                            float(meta["vdd"]), meta["trip"], float(meta["settle_fraction"]),
                            what=f"instance {inst['name']} ({inst['label']})")
        except CrossingError as e:
            raise MeasureError(deck, str(e)) from None
        out["delay"].append(r["delay"] / scale)
        out["transition"].append(r["transition"] / scale)
        for k in ("out_start", "out_end", "out_rise"):
            out[k].append(r[k])
    return out


def deck_meta(work_dir: Path, log: str, what: str = "reference deck") -> dict:
    """The deck description (read_meta) of the deck run in `work_dir`;
    MeasureError naming `what` and the folder where it cannot be read."""
    try:
        return read_meta((Path(work_dir) / DECK_FILE).read_text())
    except (OSError, ValueError, CrossingError) as e:
        raise MeasureError(f"{what} in {work_dir}", f"cannot read deck description: {e}",
                           str(Path(work_dir) / DECK_FILE), log) from None


def measure_deck(work_dir: Path, log: str) -> dict:
    """Runner hook: measure the deck run in `work_dir`."""
    work_dir = Path(work_dir)
    meta = deck_meta(work_dir, log)
    try:
        names, data = read_wrdata(work_dir / meta["wavefile"])
    except CrossingError as e:
        raise MeasureError(meta["deck"], str(e), str(work_dir / DECK_FILE), log) from None
    return measure_waveforms(meta, names, data)
