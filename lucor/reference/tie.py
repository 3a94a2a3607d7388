"""Reference decks of the tie cells: the independent SPICE side of the tie
cells' gate (lucor/gates/tie.py).

Independent of characterisation (lucor/characterise/tie.py: one instance
re-run per load by `alter`, its step rule, `.meas`; lucor/characterise/
leakage.py: `alter` + `op` per state, `let`/echo): its own templates
(templates/tie_op.sp, templates/tie_restore.sp), one copy of the cell per
deck with its own supply sources (and, in the transient, its own load
capacitor), the family's fixed step cap (deck.STEP_S), the CHECK settings,
and the values written with `wrdata` and reduced here in Python.

* `level_deck`: one operating point of the cell, nothing on its output.
  Measured: ``level`` (the output's voltage, V) and ``power_w`` (VDD x the
  supply current, W).
* `restore_deck`: the output, loaded by `load`, starts at the rail opposite
  its constant (`.ic`, released at t = 0: a disturbed or powering-up net)
  and the cell restores it; the transient runs RESTORE_SETTLE_S past
  default_max_transition.  Measured: ``restore`` (the time between the
  header's slew thresholds, in the restoring direction, / slew_derate, in
  Liberty time units), ``restored`` (1.0 where both thresholds were crossed;
  0.0 otherwise, and ``restore`` is then a lower bound: the time from the
  first threshold, or the start, to the stop), ``out_start`` and
  ``out_end`` (the output's first and last samples, V).

A deck whose output does not start at the opposite rail, or whose files are
missing or unusable, raises `MeasureError` naming the deck.

Refinement (ngspice-45, tt, both tie cells; each of lucor/sim/numerics.py's
REFINEMENTS on its own against CHECK and STEP_S): the restoring time at the
written max_capacitance (1499.75 ps TIEHI, 1499.80 ps TIELO) moved by at
most 0.0001 %; at max_capacitance / 150 (12.26 ps, 11.17 ps) by at most
0.0038 ps (reltol / 10; step / 4: 0.0035 ps), inside the family's
0.2 % / 0.04 ps budget.  The level moved by < 1e-16 V.  The supply power
stayed between 2.5e-17 and 6.2e-17 W under every variant: floating-point
rest, of the size leakage.LEAK_FLOOR_W's note gives for characterisation's.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from ..cells.table import Cell, evaluate, get_cell, render_netlist
from ..kit import Corner
from ..sim.numerics import CHECK, Numerics
from ..sim.runner import Deck
from .deck import SETTLE_FRACTION, SETTLE_S, STEP_S, ReferenceDeckError, render
from .measure import DECK_FILE, CrossingError, MeasureError, crossing, deck_meta, read_wrdata
from .op import read_op

OP_WAVEFILE = "tie_op.txt"
RESTORE_WAVEFILE = "tie_waves.txt"
LEVEL_MEASURE = "lucor.reference.tie:measure_level_deck"
RESTORE_MEASURE = "lucor.reference.tie:measure_restore_deck"
LEVEL_FIELDS = ("level", "power_w")
RESTORE_FIELDS = ("restore", "restored", "out_start", "out_end")
# Stop of the restoring transient: default_max_transition (the 20-80 time
# it is judged against) plus the family's settle (deck.SETTLE_S, 4 ns).
RESTORE_SETTLE_S = SETTLE_S


def _num(x: float) -> str:
    return f"{x:.12g}"


def tie_cell(cell_name: str) -> tuple:
    """(Cell, output pin, its constant 0/1) of a tie cell (no inputs, one
    output whose function is a constant)."""
    cell = get_cell(cell_name)
    if cell.inputs or cell.is_sequential or len(cell.outputs) != 1:
        raise ReferenceDeckError(f"{cell_name}: not a tie cell (inputs {cell.inputs}, outputs {cell.outputs})")
    out = cell.outputs[0]
    return cell, out, int(evaluate(cell.pin(out).function, {}))


def _instance(cell: Cell, out: str, vdd: float) -> list:
    ports = [{"VPWR": "i0_vpwr", "VGND": "i0_vgnd"}.get(p) or f"i0_{p.lower()}" for p in cell.ports]
    return [f"Vi0_vpwr i0_vpwr 0 {_num(vdd)}", "Vi0_vgnd i0_vgnd 0 0", f"Xi0 {' '.join(ports)} {cell.name}"]


def level_deck(corner: Corner, models: str, cell_name: str, numerics: Numerics = CHECK) -> Deck:
    """One operating point of the tie cell, its output open (see the module
    docstring)."""
    cell, out, const = tie_cell(cell_name)
    vdd = corner.voltage
    vout = f"v(i0_{out.lower()})"
    vectors = [vout, "i(vi0_vpwr)"]
    title = f"ref {cell_name} {out} level and supply current (op)"
    meta = {"deck": title, "vdd": vdd, "wavefile": OP_WAVEFILE, "constant": const, "out": vout,
            "supply": "i(vi0_vpwr)"}
    text = render("tie_op.sp", title=title, meta=json.dumps(meta, separators=(",", ":")), models=models,
                  temp=_num(corner.temperature), options=numerics.options(),
                  subckt=render_netlist(cell).strip(), instance="\n".join(_instance(cell, out, vdd)),
                  wavefile=OP_WAVEFILE, vectors=" ".join(vectors))
    return Deck(name=title, text=text, measure=LEVEL_MEASURE, expect=tuple((k, 1) for k in LEVEL_FIELDS))


def restore_stop(corner: Corner) -> float:
    """The restoring transient's stop (s): default_max_transition plus
    RESTORE_SETTLE_S, on a whole ps."""
    ps = (corner.max_transition * corner.units.time_s + RESTORE_SETTLE_S) / 1e-12
    return math.ceil(round(ps, 6)) * 1e-12      # 5500.000000000001 ps is 5.5 ns


def restore_deck(corner: Corner, models: str, cell_name: str, load: float, numerics: Numerics = CHECK) -> Deck:
    """The output, loaded by `load` (Liberty capacitance units), started at
    the rail opposite its constant and restored (see the module docstring)."""
    cell, out, const = tie_cell(cell_name)
    if not (math.isfinite(load) and load > 0):
        raise ReferenceDeckError(f"{cell_name}: load {load!r} must be positive")
    vdd, tr = corner.voltage, corner.trip
    node = f"i0_{out.lower()}"
    lines = _instance(cell, out, vdd) + [f"Ci0_load {node} 0 {_num(load * corner.units.cap_f)}"]
    lo, hi = (tr.slew_low_rise, tr.slew_high_rise) if const else (tr.slew_low_fall, tr.slew_high_fall)
    title = f"ref {cell_name} {out} restoring from {1 - const} at load {load:g}"
    meta = {"deck": title, "vdd": vdd, "time_s": corner.units.time_s, "wavefile": RESTORE_WAVEFILE,
            "constant": const, "out": f"v({node})", "slew_low": lo, "slew_high": hi,
            "slew_derate": tr.slew_derate, "settle_fraction": SETTLE_FRACTION}
    text = render("tie_restore.sp", title=title, meta=json.dumps(meta, separators=(",", ":")), models=models,
                  temp=_num(corner.temperature), options=numerics.options(),
                  subckt=render_netlist(cell).strip(), instance="\n".join(lines),
                  initial=f".ic v({node})={_num(vdd * (1 - const))}",
                  tmax=_num(STEP_S * numerics.step_scale), tstop=_num(restore_stop(corner)),
                  wavefile=RESTORE_WAVEFILE, vectors=f"v({node})")
    return Deck(name=title, text=text, measure=RESTORE_MEASURE, expect=tuple((k, 1) for k in RESTORE_FIELDS))


def measure_level_deck(work_dir: Path, log: str) -> dict:
    """Runner hook of `level_deck`: the output's voltage and VDD x the
    supply current (a source's current is into its + node: the supply
    delivers -i)."""
    meta = deck_meta(work_dir, log, "tie-cell operating-point deck")
    try:
        row = read_op(Path(work_dir) / meta["wavefile"])
        level, i_sup = row[meta["out"]], row[meta["supply"]]
    except (CrossingError, KeyError) as e:
        raise MeasureError(meta["deck"], f"operating point unusable: {e}", str(Path(work_dir) / DECK_FILE),
                           log) from None
    return {"level": [level], "power_w": [-float(meta["vdd"]) * i_sup]}


def restore_timing(t, v, vdd: float, constant: int, slew_low: float, slew_high: float, derate: float,
                   settle_fraction: float, what: str = "output") -> dict:
    """The restoring edge of one waveform (seconds, volts): see the module
    docstring.  Raises CrossingError where the output does not start within
    `settle_fraction` x VDD of the rail opposite `constant`."""
    start = vdd * (1 - constant)
    if abs(float(v[0]) - start) > settle_fraction * vdd:
        raise CrossingError(f"{what}: starts at {float(v[0]):.6g} V, not within {settle_fraction:g} x VDD "
                            f"of {start:g} V (the initial condition did not hold)")
    if not derate > 0:
        raise CrossingError(f"{what}: slew derate {derate!r} is not positive")
    rising = bool(constant)
    first, second = (slew_low, slew_high) if rising else (slew_high, slew_low)
    t_stop = float(t[-1])
    try:
        t_a = crossing(t, v, first * vdd, rising, f"{what} slew {first:g} x VDD")
    except CrossingError:
        t_a = None
    try:
        t_b = crossing(t, v, second * vdd, rising, f"{what} slew {second:g} x VDD") if t_a is not None else None
    except CrossingError:
        t_b = None
    if t_b is None or t_b < t_a:
        restore, restored = (t_stop - (float(t[0]) if t_a is None else t_a)) / derate, 0.0
    else:
        restore, restored = (t_b - t_a) / derate, 1.0
    return {"restore": restore, "restored": restored, "out_start": float(v[0]), "out_end": float(v[-1])}


def measure_restore_deck(work_dir: Path, log: str) -> dict:
    """Runner hook of `restore_deck`: the RESTORE_FIELDS (restore in Liberty
    time units)."""
    meta = deck_meta(work_dir, log, "tie-cell restoring deck")
    try:
        names, data = read_wrdata(Path(work_dir) / meta["wavefile"])
        cols = {n: i for i, n in enumerate(names)}
        t, v = data[:, cols["time"]], data[:, cols[meta["out"]]]
        r = restore_timing(t, v, float(meta["vdd"]), int(meta["constant"]), float(meta["slew_low"]),
                           float(meta["slew_high"]), float(meta["slew_derate"]), float(meta["settle_fraction"]),
                           what=meta["out"])
    except (CrossingError, KeyError) as e:
        raise MeasureError(meta["deck"], str(e), str(Path(work_dir) / DECK_FILE), log) from None
    r["restore"] /= float(meta["time_s"])
    return {k: [v] for k, v in r.items()}
