"""Reference decks for the flip-flops' pulse-width and reset-release checks:
the direct transients the written min_pulse_width, recovery and removal
values are shown against (tests/test_flipflop.py, tests/test_dfrtp.py).

Independent of characterisation (lucor/characterise/sequential.py): its own
template (templates/pulse.sp), its own waveforms (the header's driver
waveform through `driver_times`, every other input a DC source, D settled
from the start), one instance of the cell per pulse width or release time in
one deck, the reference family's fixed step and the CHECK settings, and the
waveforms measured here in Python (no `.meas`).  Per instance:

* ``delay``    the reference edge's trip crossing (the pulse's capturing
  edge, or the clock edge for a release) -> Q's LAST crossing of its trip
  point towards the new value (time units); 0 where Q never crosses
* ``crossed``  1.0 if Q crossed towards the new value, else 0.0
* ``q_end``    Q at the end of the deck, V
* ``q_peak``   Q's highest value after the reference edge, V
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from ..cells.table import get_cell, render_netlist
from ..kit import Corner
from ..sim.numerics import CHECK, Numerics
from ..sim.runner import Deck
from .deck import ReferenceDeckError, driver_times, render
from .measure import DECK_FILE, CrossingError, MeasureError, crossing, read_meta, read_wrdata

WAVEFILE = "pulse_waves.txt"
MEASURE = "lucor.reference.pulse:measure_pulse_deck"
FIELDS = ("delay", "crossed", "q_end", "q_peak")
# Start of the first pulse edge and the quiet time after the last edge (s):
# the operating point holds until the first; Q settles within the second
# (C->Q at the slowest clock is ~0.4 ns at tt; Q's last crossing and end
# value are read after it).
START_S = 0.2e-9
SETTLE_S = 1.5e-9
# Time-step cap of these decks (tran tmax, x numerics.step_scale), fixed
# like the reference family's STEP_S and, as it, a prime number of fs off
# the PWL corners' lattice.  Refinement (step/4 = the reference family's
# 0.499 ps; the 36 decks of tests/test_pulse_width.py and tests/test_dfrtp.py
# at tt): every instance's crossed/not crossed the same; C->Q of the
# instances the checks time (wide pulse, the written value + a margin, the
# release instances that store D) moves <= 0.073 ps (clock pulses), <=
# 0.058 ps (releases), <= 0.115 ps (the clear pulse's RESET_B->Q, ~142 ps:
# 0.08 %); the checked ratio (C->Q there over the wide pulse's) by <= 0.022
# % points; Q's peak <= 0.37 mV; the late rise of the removal instance that
# the clear loses (only its peak is read) up to 2.0 ps.  ngspice 63 s vs
# 431 s.  In the refinement study (make convergence, family "reference pulse
# and release decks": clock and clear pulses near the written width and wide,
# releases at T_R-C 2.0 / 0.05 / -0.012 / -0.05 / -0.2 ns at 0.122 ns, all
# seven refinements): <= 0.12 of the timing budget (step/4, 0.023 ps of the
# settled release's C->Q), Q's peak < 1e-6 VDD; the clear-arc reference decks
# (clock low and high, lucor/reference/deck.py's step): <= 0.22 (step/4).
STEP_S = 1.999e-12
# The latch's setup/hold decks (latch_check_deck) step at a quarter of it:
# their criterion is T_D-Q's slow-down against 1 % (0.5 .. 4 ps of a 150 ..
# 410 ps delay) and Q's excursion against 0.1 VDD.  Refinement over the 18
# check decks of the tt tables (the written value +- its resolution):
# STEP_S itself against STEP_S / 4 moved the slow-down by up to 0.18 %
# points (enable 0.01 / data 1.5 ns, rising data) and changed a verdict
# (enable 1.5 / data 0.01 ns: 1.028 % -> 0.996 %), reltol/10 up to 0.11 %
# points; LATCH_STEP_S against LATCH_STEP_S / 2 moves it by <= 0.010 %
# points (0.013 one step below the setup), the excursion by <= 0.0003 VDD,
# no verdict.  ngspice time x4 (36 decks: 68 -> ~270 s).
LATCH_STEP_S = 0.49975e-12


def _num(x: float) -> str:
    return f"{x:.12g}"


def edge_points(corner: Corner, transition: float, t_trip: float, rising: bool) -> list:
    """(t s, v/VDD) of one driver-waveform edge whose trip point is at t_trip."""
    tu, tr = corner.units.time_s, corner.trip
    pts = driver_times(corner, transition)
    level = tr.input_rise if rising else 1 - tr.input_fall
    vs = [v for v, _ in pts]
    t_at = float(np.interp(level, vs, [t for _, t in pts])) * tu
    return [(t_trip - t_at + t * tu, v if rising else 1 - v) for v, t in pts]


def pulse_points(corner: Corner, transition: float, t_on: float, width: float, high: bool) -> list:
    """(t, v/VDD) of a pulse (high: 0 -> 1 -> 0) whose trip points are
    `width` s apart; where the edges overlap the lower (high pulse) or higher
    (low pulse) of the two is taken, sampled at both edges' corners and
    where they cross."""
    e1 = edge_points(corner, transition, t_on, high)
    e2 = edge_points(corner, transition, t_on + width, not high)

    def at(e, t):
        return float(np.interp(t, [p[0] for p in e], [p[1] for p in e]))
    pick = min if high else max
    ts = sorted({p[0] for p in e1 + e2})
    out = [(t, pick(at(e1, t), at(e2, t))) for t in ts]
    # where the two edges cross between two corners, add the crossing
    extra = []
    for (ta, _), (tb, _) in zip(out, out[1:]):
        da, db = at(e1, ta) - at(e2, ta), at(e1, tb) - at(e2, tb)
        if da * db < 0:
            tc = ta + (tb - ta) * da / (da - db)
            extra.append((tc, at(e1, tc)))
    pts = sorted(out + extra)
    lead = 0.0 if high else 1.0
    if pts[0][0] <= 0:
        raise ReferenceDeckError(f"pulse starts at {pts[0][0]:.4g} s: move t_on later")
    return [(0.0, lead)] + pts


def release_points(corner: Corner, transition: float, t_trip: float, rising: bool) -> list:
    return [(0.0, 0.0 if rising else 1.0)] + edge_points(corner, transition, t_trip, rising)


def _pwl(points, vdd: float) -> str:
    return "PWL(" + " ".join(f"{_num(t)} {_num(v * vdd)}" for t, v in points) + ")"


def pulse_deck(corner: Corner, models: str, cell_name: str, title: str, new: int, load: float,
               instances: list, ref: tuple, tstop: float, numerics: Numerics = CHECK,
               measure: tuple = (MEASURE, FIELDS), step_s: float = STEP_S) -> Deck:
    """`instances`: [(label, {pin: PWL points (t, v/VDD) or a level 0/1}, q_old, extra .ic)];
    ref = (pin, rising) of the reference edge; `new`: Q's new value;
    `measure`: the runner hook and its fields; `step_s` the step cap."""
    cell = get_cell(cell_name)
    vdd = corner.voltage
    q = cell.outputs[0]
    lines, initial, vectors, meta_inst = [], [], [], []
    for k, (label, waves, q_old, ic) in enumerate(instances):
        n = f"i{k}"
        lines += [f"* {n}: {label}", f"V{n}_vpwr {n}_vpwr 0 {_num(vdd)}", f"V{n}_vgnd {n}_vgnd 0 0"]
        for pin in cell.inputs:
            w = waves[pin]
            lines.append(f"V{n}_{pin.lower()} {n}_{pin.lower()} 0 "
                         + (_pwl(w, vdd) if isinstance(w, list) else _num(w * vdd)))
        ports = [{"VPWR": f"{n}_vpwr", "VGND": f"{n}_vgnd"}.get(p) or f"{n}_{p.lower()}" for p in cell.ports]
        lines.append(f"X{n} {' '.join(ports)} {cell.name}")
        lines.append(f"C{n}_load {n}_{q.lower()} 0 {_num(load * corner.units.cap_f)}")
        initial.append(f".ic v(x{n}.s)={_num(vdd * (1 - q_old))}" + "".join(
            f" v(x{n}.{node})={_num(vdd * v)}" for node, v in ic))
        vin, vout = f"v({n}_{ref[0].lower()})", f"v({n}_{q.lower()})"
        vectors += [vin, vout]
        meta_inst.append({"name": n, "label": label, "in": vin, "out": vout})
    tr = corner.trip
    meta = {"deck": title, "vdd": vdd, "time_s": corner.units.time_s, "wavefile": WAVEFILE, "new": new,
            "ref_rising": ref[1], "th_in": tr.input_rise if ref[1] else tr.input_fall,
            "th_out": tr.output_rise if new else tr.output_fall, "instances": meta_inst}
    text = render("pulse.sp", title=title, meta=json.dumps(meta, separators=(",", ":")), models=models,
                  temp=_num(corner.temperature), options=numerics.options(),
                  subckt=render_netlist(cell).strip(), instances="\n".join(lines),
                  initial="\n".join(initial), tmax=_num(step_s * numerics.step_scale),
                  tstop=_num(math.ceil(tstop / 1e-12) * 1e-12), wavefile=WAVEFILE, vectors=" ".join(vectors))
    return Deck(name=title, text=text, measure=measure[0], expect=tuple((k, len(instances)) for k in measure[1]))


def _instance_waves(work_dir: Path, log: str):
    """(meta, instance, t, v(reference pin), v(Q)) of every instance of a
    pulse or latch deck."""
    work_dir = Path(work_dir)
    try:
        meta = read_meta((work_dir / DECK_FILE).read_text())
        names, data = read_wrdata(work_dir / meta["wavefile"])
    except (OSError, ValueError, CrossingError) as e:
        raise MeasureError(f"pulse deck in {work_dir}", str(e), str(work_dir / DECK_FILE), log) from None
    cols = {n: i for i, n in enumerate(names)}
    t = data[:, cols["time"]]
    for inst in meta["instances"]:
        yield meta, inst, t, data[:, cols[inst["in"]]], data[:, cols[inst["out"]]]


def _crossing_delay(meta: dict, inst: dict, t, vin, vout) -> tuple:
    """(t_ref s, delay in time units or 0, crossed 1.0/0.0): the reference
    edge's trip crossing -> Q's LAST crossing towards the new value."""
    vdd, new = float(meta["vdd"]), int(meta["new"])
    try:
        t_ref = crossing(t, vin, meta["th_in"] * vdd, meta["ref_rising"], f"{inst['label']} reference edge")
    except CrossingError as e:
        raise MeasureError(meta["deck"], str(e)) from None
    try:
        t_q = crossing(t, vout, meta["th_out"] * vdd, bool(new), f"{inst['label']} Q")
        crossed = 1.0 if t_q > t_ref else 0.0
    except CrossingError:
        crossed, t_q = 0.0, t_ref
    return t_ref, (t_q - t_ref) / float(meta["time_s"]) if crossed else 0.0, crossed


def measure_pulse_deck(work_dir: Path, log: str) -> dict:
    """Runner hook: the FIELDS of every instance of a pulse deck."""
    return _measure(work_dir, log, FIELDS, lambda meta, t_after, v_after: float(v_after.max()))


def _measure(work_dir: Path, log: str, fields: tuple, last) -> dict:
    """delay, crossed, q_end and last(meta, t, v(Q)) -- t and Q from the
    reference edge on -- of every instance of a pulse or latch deck."""
    out = {k: [] for k in fields}
    for meta, inst, t, vin, vout in _instance_waves(work_dir, log):
        t_ref, delay, crossed = _crossing_delay(meta, inst, t, vin, vout)
        out["delay"].append(delay)
        out["crossed"].append(crossed)
        out["q_end"].append(float(vout[-1]))
        out[fields[-1]].append(last(meta, t[t >= t_ref], vout[t >= t_ref]))
    return out


def _statics(cell) -> dict:
    """Every input at its resting level: the clear inactive, the rest 0."""
    clear = (cell.ff or {}).get("clear", "")
    return {p: (1 if clear == f"!{p}" else 0) for p in cell.inputs}


def pulse_instance(corner: Corner, cell_name: str, pulse: str, new: int, slew: float, width: float,
                   t_on: float) -> tuple:
    """One instance (label, waves, q_old, extra .ic) of a pulse check:
    "clk high" / "clk low" (D settled at `new`, Q holding !new) or
    "clear low" (Q holding 1, D 0, the clock low); `width` in time units."""
    cell = get_cell(cell_name)
    ff, tu = cell.ff or {}, corner.units.time_s
    waves = _statics(cell)
    w = width * tu
    label = f"{pulse} W {width:.6g} new {new}"
    if pulse == "clk high" or (pulse == "clk low" and not cell.is_latch):
        waves[cell.data_pin] = new
        waves[cell.clock_pin] = pulse_points(corner, slew, t_on, w, pulse == "clk high")
        # a low pulse starts from the clock high: the master holds !new too
        return label, waves, 1 - new, ([("m", 1 - new)] if pulse == "clk low" else [])
    if pulse == "clear low" and new == 0 and ff.get("clear", "").startswith("!"):
        waves[ff["clear"][1:]] = pulse_points(corner, slew, t_on, w, False)
        return label, waves, 1, []
    raise ReferenceDeckError(f"{cell_name}: no pulse check {pulse!r} capturing {new}")


def pulse_check_deck(corner: Corner, models: str, cell_name: str, pulse: str, new: int, slew: float,
                     load: float, widths: list, numerics: Numerics = CHECK) -> Deck:
    """One deck, one instance per width of `widths` (time units)."""
    cell = get_cell(cell_name)
    tu = corner.units.time_s
    full = max(t for _, t in driver_times(corner, slew)) * tu
    t_on = START_S + full
    insts = [pulse_instance(corner, cell_name, pulse, new, slew, w, t_on) for w in widths]
    ref = (cell.ff["clear"][1:], False) if pulse == "clear low" else (cell.clock_pin, True)
    title = (f"ref {cell_name} {pulse} pulse new {new} slew {slew:g} load {load:g} "
             f"widths {','.join(f'{w:.6g}' for w in widths)}")
    return pulse_deck(corner, models, cell_name, title, new, load, insts, ref,
                      t_on + max(widths) * tu + full + SETTLE_S, numerics)


def release_check_deck(corner: Corner, models: str, cell_name: str, clk_slew: float, rst_slew: float,
                       load: float, offsets: list, numerics: Numerics = CHECK) -> Deck:
    """One deck, one instance per offset T_R-C of `offsets` (time units,
    positive: the clear released before the clock edge): the clear active
    from the start (Q 0), D 1, the clock rises once; Q's delay from the
    clock edge, its peak and its end value tell whether the edge stored D
    (recovery) or the clear still won (removal)."""
    cell = get_cell(cell_name)
    clear = cell.ff.get("clear", "")
    if not clear.startswith("!"):
        raise ReferenceDeckError(f"{cell_name}: release checks need an active-low clear")
    tu = corner.units.time_s
    full_c = max(t for _, t in driver_times(corner, clk_slew)) * tu
    full_r = max(t for _, t in driver_times(corner, rst_slew)) * tu
    t_clk = START_S + full_r + full_c + max(max(offsets), 0) * tu
    insts = []
    for x in offsets:
        waves = _statics(cell)
        waves[cell.ff["next_state"]] = 1
        waves[cell.ff["clocked_on"]] = release_points(corner, clk_slew, t_clk, True)
        waves[clear[1:]] = release_points(corner, rst_slew, t_clk - x * tu, True)
        insts.append((f"release T_R-C {x:.6g}", waves, 0, []))
    title = (f"ref {cell_name} release clk {clk_slew:g} reset {rst_slew:g} load {load:g} "
             f"offsets {','.join(f'{x:.6g}' for x in offsets)}")
    tstop = t_clk + max(-min(offsets), 0) * tu + full_r + SETTLE_S
    return pulse_deck(corner, models, cell_name, title, 1, load, insts, (cell.ff["clocked_on"], True),
                      tstop, numerics)


# ----------------------------------------------------------------------------
# The latch's setup and hold against its closing edge

LATCH_MEASURE = "lucor.reference.pulse:measure_latch_deck"
LATCH_FIELDS = ("delay", "crossed", "q_end", "q_far")


def measure_latch_deck(work_dir: Path, log: str) -> dict:
    """Runner hook of a latch check deck: per instance, D's trip crossing ->
    Q's LAST crossing towards the new value (T_D-Q, time units; 0 where Q
    never crosses), whether it crossed, Q's end value (V) and Q's largest
    distance from the new value after D's crossing (V)."""
    return _measure(work_dir, log, LATCH_FIELDS, lambda meta, t_after, v_after:
                    float(np.abs(v_after - int(meta["new"]) * float(meta["vdd"])).max()))


def latch_check_deck(corner: Corner, models: str, cell_name: str, mode: str, new: int, clk_slew: float,
                     data_slew: float, load: float, offsets: list, numerics: Numerics = CHECK) -> Deck:
    """One deck, one instance per offset T_D-C of `offsets` (time units,
    positive: D's edge before the enable's closing edge): the enable high
    from the start (transparent), closing once, never reopened; Q (and D)
    old at the start.  mode "setup": D goes old -> new at the offset; "hold":
    D is written (old -> new) SETTLE_S before the closing edge and leaves
    (new -> old) at the offset.  The write matters: while the latch is
    transparent its keeper's stack mid-node floats, and a latch written ns
    before the edge holds that node at another charge than the operating
    point's leakage balance (measured at tt, enable and data 0.122 ns, D
    leaving 25 ps after the edge: the local enable inverter switches 0.2 ps
    later and the value is lost, where from the operating point it is kept
    with Q within 1.5 % of VDD).  The reference edge is D's last, so `delay`
    is T_D-Q and `q_far` Q's excursion from the new value after D moved."""
    cell = get_cell(cell_name)
    if not cell.is_latch or mode not in ("setup", "hold"):
        raise ReferenceDeckError(f"{cell_name}: no latch {mode!r} check")
    tu = corner.units.time_s
    full_c = max(t for _, t in driver_times(corner, clk_slew)) * tu
    full_d = max(t for _, t in driver_times(corner, data_slew)) * tu
    t_write = START_S + full_d
    t_close = t_write + (SETTLE_S + full_d if mode == "hold" else 0.0) + full_c + max(max(offsets), 0) * tu
    rising = bool(new) if mode == "setup" else not new
    insts = []
    for x in offsets:
        d = edge_points(corner, data_slew, t_close - x * tu, rising)
        if mode == "hold":
            d = edge_points(corner, data_slew, t_write, bool(new)) + d
        waves = {cell.clock_pin: [(0.0, 1.0)] + edge_points(corner, clk_slew, t_close, False),
                 cell.data_pin: [(0.0, float(1 - new))] + d}
        insts.append((f"{mode} T_D-C {x:.6g}", waves, 1 - new, [("m", 1 - new)]))
    title = (f"ref {cell_name} {mode} new {new} enable {clk_slew:g} data {data_slew:g} load {load:g} "
             f"offsets {','.join(f'{x:.6g}' for x in offsets)}")
    tstop = t_close + max(-min(offsets), 0) * tu + full_d + full_c + SETTLE_S
    return pulse_deck(corner, models, cell_name, title, new, load, insts, (cell.data_pin, rising), tstop,
                      numerics, (LATCH_MEASURE, LATCH_FIELDS), LATCH_STEP_S)
