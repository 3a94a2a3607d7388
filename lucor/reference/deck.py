"""Reference deck family: the SPICE side of the off-grid check.

Shares no deck builder, template, step rule, measuring code or numerical
setting with characterisation (lucor/characterise/*):

* one deck = one arc (cell, input pin, output, side-input state) at ONE
  input transition; it holds one independent copy of the cell per
  (load, input edge direction), each with its own input PWL source, its own
  static side-input sources, its own VPWR and VGND sources and its own load
  capacitor -- nothing is shared between instances but the ground node;
* the input is a PWL built from the kit header's normalized driver waveform
  (`driver_times`);
* one fixed time-step cap (`STEP_S`) for every deck of the family, Gear and
  the tolerances of `lucor.sim.numerics.CHECK`;
* waveforms are written with `wrdata` and measured in Python
  (lucor/reference/measure.py), never with `.meas`.
"""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from ..cells.table import Cell, get_cell, output_value, render_netlist
from ..kit import Corner
from ..sim.numerics import CHECK, Numerics
from ..errors import TemplateError
from ..sim.runner import Deck, SimulationError, run_decks

TEMPLATES = Path(__file__).resolve().parent / "templates"
MEASURE = "lucor.reference.measure:measure_deck"
WAVEFILE = "ref_waves.txt"

# Time-step cap (tran tmax) of every reference deck, the same for all of
# them (not derived from the ramp); multiplied by numerics.step_scale.
# 0.499 ps = 499 fs, a prime number of fs, so that the PWL corners
# (RAMP_START_S + the driver waveform's times) do not fall on its lattice.
# Measured (lucor/reference/STUDY.md; 80 decks = 20 arcs x 4 slews, 400
# points, + 3 CLK->Q decks): step/2 moves delays by <= 0.0097 ps (<= 0.024 %
# of values >= 20 ps) and transitions by <= 0.0141 ps (<= 0.052 %); step/4
# by <= 0.0122 ps (0.030 %) and <= 0.0172 ps (0.065 %): worst 0.43 of the
# bound (0.2 %, or 0.04 ps under 20 ps).  0.997 ps failed it (step/4 moved
# 28 transitions under 20 ps by up to 0.053 ps).
STEP_S = 0.499e-12
# Start of every input ramp (s): the operating point holds until then.
RAMP_START_S = 0.05e-9
# Time allowed after the end of the input ramp for every output to settle (s);
# checked in measure.py: each output must end within SETTLE_FRACTION x VDD of a
# rail.  Measured: worst 1.22 % VDD at the end over the study's decks (C_max loads).
SETTLE_S = 4e-9
SETTLE_FRACTION = 0.10
# The first pass: every deck whose largest load is under SETTLE_S /
# SETTLE_PER_F runs first with a shorter settle -- SETTLE_PER_F x that load,
# at least SETTLE_MIN_S -- and stands if every instance's output ends within
# SETTLE_FRACTION x VDD of a rail with its crossings found (measure.py);
# otherwise the deck runs again with SETTLE_S, and that run stands
# (run_refdecks).  Up to its stop time a transient does not depend on the
# stop time (the step cap, not tstop/50, bounds every step): the full run's
# waveforms agree with the first pass's sample for sample up to the shorter
# stop, so it finds the same crossings unless an output that has settled
# within SETTLE_FRACTION of its rail leaves it again later (the family takes
# the last crossing) -- never seen where both were run (STUDY.md, "One load a
# deck, and a first pass with a shorter settle"; tests/test_settle.py).
# At 180 fF -- an x1 cell's largest table load at tt, where SETTLE_S was
# measured -- the rule gives SETTLE_S itself.
SETTLE_MIN_S = 0.5e-9
SETTLE_PER_F = 4e-9 / 180e-15


def first_settle(loads_f) -> float:
    """The first pass's settle (s) of a deck whose loads are `loads_f` (F)."""
    return min(SETTLE_S, max(SETTLE_MIN_S, SETTLE_PER_F * max(loads_f)))


class ReferenceDeckError(RuntimeError):
    """Bad request to the reference family (names the arc)."""


# ---------------------------------------------------------------- renderer

def render(name: str, **values) -> str:
    """Fill `<%key%>` placeholders of a template in lucor/reference/templates;
    every placeholder must get a value and every value must be used."""
    text = (TEMPLATES / name).read_text()
    used = set()

    def sub(m):
        key = m.group(1)
        if key not in values:
            raise TemplateError(f"reference template {TEMPLATES / name}: no value for placeholder <%{key}%>")
        used.add(key)
        return str(values[key])

    out = re.sub(r"<%(\w+)%>", sub, text)
    if set(values) - used:
        raise TemplateError(f"reference template {TEMPLATES / name}: values not used: {sorted(set(values) - used)}")
    return out


def _num(x: float) -> str:
    return f"{x:.12g}"


# ---------------------------------------------------------------- input ramp

def driver_times(corner: Corner, transition: float) -> list:
    """(normalised voltage, time in Liberty time units) of the header's
    normalized driver waveform for input transition `transition`.

    Rule between table rows: each time (one per normalised voltage of
    index_2) is interpolated LINEARLY IN THE TRANSITION between the two
    index_1 rows that bracket `transition`; on a row, the row itself.
    A transition outside index_1 raises ReferenceDeckError (no extrapolation)."""
    d = corner.driver
    tr = np.asarray(d.transitions, dtype=float)
    times = np.asarray(d.times, dtype=float)
    if not (np.isfinite(transition) and tr.min() <= transition <= tr.max()):
        raise ReferenceDeckError(f"input transition {transition!r} outside the header's driver "
                             f"waveform index {tr.min():g} .. {tr.max():g}")
    order = np.argsort(tr)
    pts = [(float(v), float(np.interp(transition, tr[order], times[order, j])))
           for j, v in enumerate(d.voltages)]
    ts = [p[1] for p in pts]
    if any(b < a for a, b in zip(ts, ts[1:])):
        raise ReferenceDeckError(f"driver waveform times not increasing at {transition}: {pts}")
    return pts


def pwl_source(corner: Corner, transition: float, rising: bool, t0: float = RAMP_START_S) -> str:
    """PWL(...) text of the input ramp: rail before t0, then the driver
    waveform (rising: v = VDD x normalised; falling: VDD x (1 - normalised))."""
    vdd, tu = corner.voltage, corner.units.time_s
    pairs = [(0.0, 0.0)]
    for vn, t in driver_times(corner, transition):
        pairs.append((t0 + t * tu, vn))
    if pairs[1][0] <= 0:
        raise ReferenceDeckError("ramp start must be after 0")
    out = []
    last_t = None
    for t, vn in pairs:
        if last_t is not None and t <= last_t:   # coincident points of the table
            continue
        v = vdd * (vn if rising else 1.0 - vn)
        out.append(f"{_num(t)} {_num(v)}")
        last_t = t
    return "PWL(" + " ".join(out) + ")"


# ---------------------------------------------------------------- arc decks

@dataclass(frozen=True)
class Instance:
    name: str          # instance tag, e.g. i3
    load: float        # Liberty capacitance units
    rising: bool       # input edge


@dataclass(frozen=True)
class RefDeck:
    deck: Deck
    slew: float
    instances: tuple   # of Instance, in measurement order
    expected: tuple    # (out_before, out_after) per instance, from the function
    # the deck with the full settle (SETTLE_S) when `deck` is a first pass
    # with a shorter one (run_refdecks runs it where the first pass did not settle)
    full: Deck | None = None


def _normalise_state(cell: Cell, pin: str, output: str, state) -> tuple:
    st = dict(state)
    side = [p for p in cell.inputs if p != pin]
    if pin not in cell.inputs:
        raise ReferenceDeckError(f"{cell.name}: {pin!r} is not an input ({cell.inputs})")
    if output not in cell.outputs:
        raise ReferenceDeckError(f"{cell.name}: {output!r} is not an output ({cell.outputs})")
    if sorted(st) != sorted(side) or any(v not in (0, 1) for v in st.values()):
        raise ReferenceDeckError(f"{cell.name} {pin}->{output}: state {state!r} must give 0/1 for "
                             f"exactly the side inputs {side}")
    return tuple((p, int(st[p])) for p in side)


def _arc_label(cell_name, pin, output, state) -> str:
    cond = "&".join(p if v else f"!{p}" for p, v in state) or "-"
    return f"{cell_name} {pin}->{output} ({cond})"


def _refdeck(corner: Corner, models: str, cell: Cell, title: str, slew: float, instances: list,
             numerics: Numerics, subckt: str | None = None) -> RefDeck:
    """The RefDeck of `instances` (as _build): the deck with the full settle,
    and before it a first pass with first_settle's where that is shorter."""
    full = _deck(title, _build(corner, models, cell, title, slew, instances, numerics, subckt)[0], len(instances))
    settle = first_settle([i[0].load * corner.units.cap_f for i in instances])
    first = None
    if settle < SETTLE_S:
        name = f"{title} (first pass, settle {settle * 1e9:.4g} ns)"
        first = Deck(name=name, text=_build(corner, models, cell, name, slew, instances, numerics, subckt,
                                            settle)[0],
                     measure=MEASURE, expect=(("unsettled", 1),), labels=())
    return RefDeck(first or full, float(slew), tuple(i[0] for i in instances), tuple(i[4] for i in instances),
                   full if first else None)


def run_refdecks(rds, executor=None, cache=None) -> list:
    """Run RefDecks: each deck (a first pass where there is one), then the
    full-settle deck of every first pass that did not settle.  Returns one
    result per RefDeck: the first pass's where it settled (checked to hold
    every value the full deck's would), else the full deck's."""
    rds = list(rds)
    results = list(run_decks([rd.deck for rd in rds], executor=executor, cache=cache))
    redo = []
    for i, (rd, r) in enumerate(zip(rds, results)):
        if rd.full is None:
            continue
        flag = r.values.get("unsettled")
        if flag not in ([0.0], [1.0]):
            raise SimulationError(rd.deck.name, f"first pass: 'unsettled' is {flag!r}, not [0.0] or [1.0]")
        if flag == [1.0]:
            redo.append(i)
            continue
        for key, n in rd.full.expect:
            got = r.values.get(key)
            if got is None or len(got) != n:
                raise SimulationError(rd.deck.name, f"first pass settled but measurement {key} has "
                                      f"{0 if got is None else len(got)} of {n} values")
    for i, r in zip(redo, run_decks([rds[i].full for i in redo], executor=executor, cache=cache)):
        results[i] = r
    return results


def _build(corner: Corner, models: str, cell: Cell, title: str, slew: float,
           instances: list, numerics: Numerics, subckt: str | None = None, settle: float = SETTLE_S) -> tuple:
    """instances: [(Instance, {port: net-or-None}, {net: volts}, [initial lines], expected)]
    -> (deck text, meta).  subckt: the cell's netlist (default: render_netlist).
    `settle` (s) shorter than SETTLE_S: a first pass (run_refdecks)."""
    vdd = corner.voltage
    lines, initial, vectors, meta_inst = [], [], [], []
    for inst, conns, statics, ic, _exp in instances:
        n = inst.name
        lines.append(f"* {n}: load {inst.load:g} (cap unit), input "
                     f"{'rising' if inst.rising else 'falling'}")
        lines.append(f"V{n}_vpwr {n}_vpwr 0 {_num(vdd)}")
        lines.append(f"V{n}_vgnd {n}_vgnd 0 0")
        lines.append(f"V{n}_in {n}_in 0 {pwl_source(corner, slew, inst.rising)}")
        for net, v in statics.items():
            lines.append(f"V{n}_{net} {n}_{net} 0 {_num(v)}")
        ports = []
        for p in cell.ports:
            ports.append({"VPWR": f"{n}_vpwr", "VGND": f"{n}_vgnd"}.get(p) or f"{n}_{conns[p]}")
        lines.append(f"X{n} {' '.join(ports)} {cell.name}")
        lines.append(f"C{n}_load {n}_out 0 {_num(inst.load * corner.units.cap_f)}")
        initial.extend(ic)
        vectors += [f"v({n}_in)", f"v({n}_out)"]
        meta_inst.append({"name": n, "in": f"v({n}_in)", "out": f"v({n}_out)",
                          "label": f"load {inst.load:g}, input {'rise' if inst.rising else 'fall'}"})
    t_full = max(t for _, t in driver_times(corner, slew)) * corner.units.time_s
    # stop on a whole ps: a stop time with 10 digits of a third (4.066666667 ns)
    # made ngspice abort with "timestep too small" at the stop time itself
    # (measured: INV x1, slew 0.01, abstol 1e-15 in the refinement study);
    # 4.067 ns ran.
    tstop = math.ceil((RAMP_START_S + t_full + settle) / 1e-12) * 1e-12
    tr = corner.trip
    meta = {"deck": title, "vdd": vdd, "time_s": corner.units.time_s, "wavefile": WAVEFILE,
            "settle_fraction": SETTLE_FRACTION, **({"first_pass": True} if settle < SETTLE_S else {}),
            "trip": {k: getattr(tr, k) for k in (
                "input_rise", "input_fall", "output_rise", "output_fall", "slew_low_rise",
                "slew_high_rise", "slew_low_fall", "slew_high_fall", "slew_derate")},
            "instances": meta_inst}
    text = render("arc.sp", title=title, meta=json.dumps(meta, separators=(",", ":")),
                  models=models, temp=_num(corner.temperature), options=numerics.options(),
                  subckt=(subckt or render_netlist(cell)).strip(), instances="\n".join(lines),
                  initial="\n".join(initial), tmax=_num(STEP_S * numerics.step_scale),
                  tstop=_num(tstop), wavefile=WAVEFILE, vectors=" ".join(vectors))
    return text, meta


def _group(points) -> list:
    """[(slew, [load])]: one deck per distinct (slew, load) of `points`, in
    their order.  A deck holds one load (its instances are that load's input
    edges) so that each deck's first pass takes that load's settle
    (first_settle): a deck holding a table's smallest and largest loads ran
    the whole SETTLE_S for both."""
    out, seen = [], set()
    for slew, load in points:
        slew, load = float(slew), float(load)
        if not (np.isfinite(load) and load > 0):
            raise ReferenceDeckError(f"load {load!r} must be positive")
        if (slew, load) not in seen:
            seen.add((slew, load))
            out.append((slew, [load]))
    return out


def _sensitised(cell_name: str, pin: str, output: str, state) -> tuple:
    """(cell, normalised state, arc label, output with the pin at 0, at 1)
    of a combinational arc; a sequential cell or a state that does not
    sensitise the pin is a ReferenceDeckError."""
    cell = get_cell(cell_name)
    if cell.is_sequential and not cell.is_latch:
        raise ReferenceDeckError(f"{cell_name} is a flip-flop: use clkq_decks")
    state = _normalise_state(cell, pin, output, state)
    arc = _arc_label(cell_name, pin, output, state)
    try:        # a latch: its transparent state (the enable active)
        lo, hi = (output_value(cell, output, {**dict(state), pin: b}) for b in (0, 1))
    except ValueError as e:
        raise ReferenceDeckError(f"{arc}: {e}") from None
    if lo == hi:
        raise ReferenceDeckError(f"{arc}: state does not sensitise the arc (output stays {lo})")
    return cell, state, arc, lo, hi


def arc_decks(corner: Corner, models: str, cell_name: str, pin: str, output: str, state,
              points, numerics: Numerics = CHECK) -> list:
    """RefDecks of one combinational arc: one per distinct (slew, load) of
    `points` (_group), each holding an instance per input edge."""
    cell, state, arc, lo, hi = _sensitised(cell_name, pin, output, state)
    out = []
    for slew, loads in _group(points):
        insts, k = [], 0
        for load in loads:
            for rising in (True, False):
                inst = Instance(f"i{k}", load, rising)
                k += 1
                conns = {p: p.lower() for p in cell.inputs}
                conns[pin] = "in"
                conns[output] = "out"
                statics = {p.lower(): corner.voltage * v for p, v in state}
                exp = (lo, hi) if rising else (hi, lo)
                insts.append((inst, conns, statics, [], exp))
        title = f"ref {arc} slew {slew:g} loads {','.join(f'{x:g}' for x in loads)}"
        out.append(_refdeck(corner, models, cell, title, slew, insts, numerics))
    return out


def clkq_decks(corner: Corner, models: str, points, cell_name: str = "lucor_dfxtp_1",
               numerics: Numerics = CHECK) -> list:
    """RefDecks of a flip-flop's CLK->Q (a latch's GATE->Q, its enable
    opening): per (slew, load) of `points`, one deck with an instance
    per Q edge: the clock rises (driver waveform ramp), D is a DC
    source, the stored state is set by `.ic` on the slave node S (v(S) =
    VDD x !Q): Q rising = D 1 with Q 0 before; Q falling = D 0 with Q 1."""
    cell = get_cell(cell_name)
    if not cell.is_sequential:
        raise ReferenceDeckError(f"{cell_name} is not sequential")
    out = []
    for slew, loads in _group(points):
        insts = [_clkq_instance(corner, cell, f"i{2 * j + k}", load, q_new)
                 for j, load in enumerate(loads) for k, q_new in enumerate((1, 0))]
        title = (f"ref {cell_name} {cell.clock_pin}->{_q_pin(cell)} slew {slew:g} "
                 f"loads {','.join(f'{x:g}' for x in loads)}")
        out.append(_refdeck(corner, models, cell, title, slew, insts, numerics))
    return out


def _q_pin(cell: Cell) -> str:
    return next(p for p in cell.outputs if cell.pin(p).function == cell.storage["iq"])


def _clkq_instance(corner: Corner, cell: Cell, name: str, load: float, q_new: int) -> tuple:
    """One clkq_decks instance: the clock (a latch's enable) rises, D a DC
    source at q_new, Q holding !q_new (.ic on S), a clear held inactive."""
    clk, d = cell.clock_pin, cell.data_pin
    conns = {clk: "in", d: d.lower(), _q_pin(cell): "out", **{r: r.lower() for r in _clears(cell)}}
    # v(S) = VDD x !Q_old and Q_old = !q_new
    ic = [f".ic v(x{name}.s)={_num(corner.voltage * q_new)}"]
    statics = {d.lower(): corner.voltage * q_new, **_clears(cell, corner.voltage)}
    return (Instance(name, load, True), conns, statics, ic, (1 - q_new, q_new))


def _clear_instance(corner: Corner, cell: Cell, name: str, load: float, clock: int) -> tuple:
    """One clear_decks instance: the clear asserts, Q holding 1 (.ic on S;
    with the clock high the master holds 1 too, .ic on M), the clock at
    `clock` and D high as DC sources."""
    (r,) = _clears(cell)
    clk, d = cell.ff["clocked_on"], cell.ff["next_state"]
    conns = {r: "in", clk: clk.lower(), d: d.lower(), _q_pin(cell): "out"}
    ic = [f".ic v(x{name}.s)=0"] + ([f".ic v(x{name}.m)={corner.voltage}"] if clock else [])
    return (Instance(name, load, not cell.ff["clear"].startswith("!")), conns,
            {clk.lower(): corner.voltage * clock, d.lower(): corner.voltage}, ic, (1, 0))


def _clears(cell: Cell, vdd: float = None) -> dict:
    """The flip-flop's clear pin (the ff group's `clear`) -> its inactive
    level in volts (or its name, with vdd None); empty without a clear."""
    clear = (cell.ff or {}).get("clear", "")
    if not clear:
        return {}
    pin = clear.lstrip("!")
    if vdd is None:
        return {pin: pin}
    return {pin.lower(): vdd if clear.startswith("!") else 0.0}


def clear_decks(corner: Corner, models: str, points, cell_name: str, numerics: Numerics = CHECK,
                clock: int = 0) -> list:
    """RefDecks of a flip-flop's clear arc: per (slew, load), one deck with
    one instance: the clear asserts (driver waveform ramp), Q holds 1
    before (.ic on S; with the clock high the master holds 1 too, .ic on M),
    the clock at `clock` and D high as DC sources."""
    cell = get_cell(cell_name)
    clears = _clears(cell)
    if not clears:
        raise ReferenceDeckError(f"{cell_name} has no clear pin")
    (r,) = clears
    out = []
    for slew, loads in _group(points):
        insts = [_clear_instance(corner, cell, f"i{k}", load, clock) for k, load in enumerate(loads)]
        high = f" {cell.clock_pin} high" if clock else ""
        title = (f"ref {cell_name} {r}->{_q_pin(cell)}{high} slew {slew:g} "
                 f"loads {','.join(f'{x:g}' for x in loads)}")
        out.append(_refdeck(corner, models, cell, title, slew, insts, numerics))
    return out


def mc_arc_deck(corner: Corner, models: str, cell_name: str, pin: str, output: str, state, slew: float,
                load: float, copies: int, numerics: Numerics = CHECK) -> RefDeck:
    """A Monte Carlo sample of one combinational arc at one point (slew,
    load), the check of the LVF tables: `copies` copies of the cell per input
    edge, each with its own sources and load as every reference instance
    (so each its own mismatch draw; `models` is a mismatch seed file), every
    device multiplier written out as separate instances (k fingers, k draws:
    lucor.characterise.lvf.unroll_multipliers)."""
    from ..characterise.lvf import unroll_multipliers
    cell, state, arc, lo, hi = _sensitised(cell_name, pin, output, state)
    insts = []
    for k in range(2 * copies):
        rising = k < copies
        conns = {p: p.lower() for p in cell.inputs}
        conns.update({pin: "in", output: "out"})
        insts.append((Instance(f"i{k}", float(load), rising), conns, {p.lower(): corner.voltage * v for p, v in state},
                      [], (lo, hi) if rising else (hi, lo)))
    title = f"ref MC {arc} slew {slew:g} load {load:g} x{copies} models {Path(models).name}"
    return _refdeck(corner, models, cell, title, float(slew), insts, numerics, unroll_multipliers(render_netlist(cell)))


def mc_seq_deck(corner: Corner, models: str, cell_name: str, group: str, slew: float, load: float, copies: int,
                numerics: Numerics = CHECK) -> RefDeck:
    """A Monte Carlo sample of a sequential cell's edge arc at one point, the
    check of its LVF tables (as mc_arc_deck): `group` "clkq" (the clock's --
    a latch's enable's -- rising edge: `copies` instances per Q edge, as
    clkq_decks), "clear" or "clear_high" (the clear asserting with the clock
    low or high: `copies` instances, as clear_decks); every instance its own
    sources and mismatch draw, multipliers written out."""
    from ..characterise.lvf import unroll_multipliers
    cell = get_cell(cell_name)
    if group == "clkq":
        if not cell.is_sequential:
            raise ReferenceDeckError(f"{cell_name} is not sequential")
        insts = [_clkq_instance(corner, cell, f"i{k}", float(load), 1 if k < copies else 0) for k in range(2 * copies)]
        arc = f"{cell.clock_pin}->{_q_pin(cell)}"
    elif group in ("clear", "clear_high"):
        if not _clears(cell):
            raise ReferenceDeckError(f"{cell_name} has no clear pin")
        clock = int(group == "clear_high")
        insts = [_clear_instance(corner, cell, f"i{k}", float(load), clock) for k in range(copies)]
        arc = f"{next(iter(_clears(cell)))}->{_q_pin(cell)}{' ' + cell.clock_pin + ' high' if clock else ''}"
    else:
        raise ReferenceDeckError(f"{cell_name}: no Monte Carlo deck for group {group!r} (clkq, clear, clear_high)")
    title = f"ref MC {cell_name} {arc} slew {slew:g} load {load:g} x{copies} models {Path(models).name}"
    return _refdeck(corner, models, cell, title, float(slew), insts, numerics, unroll_multipliers(render_netlist(cell)))


def mc_samples(rd: RefDeck, res, vdd: float) -> dict:
    """{cell_rise, cell_fall, rise_transition, fall_transition: samples}
    of an mc_arc_deck run (rise/fall = OUTPUT edge); each instance's output
    direction is checked against the function."""
    out = {k: [] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for j, (inst, (before, after)) in enumerate(zip(rd.instances, rd.expected)):
        s0, s1 = res["out_start"][j] > vdd / 2, res["out_end"][j] > vdd / 2
        if (int(s0), int(s1)) != (before, after) or (res["out_rise"][j] == 1.0) != bool(after):
            raise SimulationError(rd.deck.name, f"instance {inst.name}: output went {res['out_start'][j]:.3g} -> "
                                  f"{res['out_end'][j]:.3g} V, the function says {before} -> {after}")
        edge = "rise" if after else "fall"
        out[f"cell_{edge}"].append(res["delay"][j])
        out[f"{edge}_transition"].append(res["transition"][j])
    return {k: np.asarray(v) for k, v in out.items()}


def _deck(title: str, text: str, n: int) -> Deck:
    return Deck(name=title, text=text, measure=MEASURE,
                expect=tuple((k, n) for k in ("delay", "transition", "out_start", "out_end", "out_rise")),
                labels=())


# ---------------------------------------------------------------- results

def frame(refdecks: list, results: list, points, vdd: float) -> pd.DataFrame:
    """One row per requested point: slew, load, cell_rise, cell_fall,
    rise_transition, fall_transition (rise/fall = OUTPUT edge).  Checks
    every instance's output direction against the expected one.  attrs:
    sim_time (s per deck, ngspice analysis), decks (names)."""
    table = {}
    for rd, res in zip(refdecks, results):
        for j, (inst, (before, after)) in enumerate(zip(rd.instances, rd.expected)):
            rise = res["out_rise"][j] == 1.0
            s0, s1 = res["out_start"][j] > vdd / 2, res["out_end"][j] > vdd / 2
            if (int(s0), int(s1)) != (before, after) or rise != bool(after):
                raise SimulationError(rd.deck.name, f"instance {inst.name} (load {inst.load:g}, input "
                                      f"{'rise' if inst.rising else 'fall'}): output went "
                                      f"{res['out_start'][j]:.3g} -> {res['out_end'][j]:.3g} V, the "
                                      f"function says {before} -> {after}")
            edge = "rise" if rise else "fall"
            row = table.setdefault((rd.slew, inst.load), {})
            if f"cell_{edge}" in row:
                raise SimulationError(rd.deck.name, f"two instances give output {edge} at load {inst.load:g}")
            row[f"cell_{edge}"] = res["delay"][j]
            row[f"{edge}_transition"] = res["transition"][j]
    rows = []
    for slew, load in points:
        row = table[(float(slew), float(load))]
        # an arc with one output edge (a clear) leaves the other edge's columns NaN
        rows.append({"slew": float(slew), "load": float(load), **{k: row.get(k, np.nan) for k in (
            "cell_rise", "cell_fall", "rise_transition", "fall_transition")}})
    df = pd.DataFrame(rows, columns=["slew", "load", "cell_rise", "cell_fall",
                                     "rise_transition", "fall_transition"])
    df.attrs["sim_time"] = [r.sim_time for r in results]
    df.attrs["cached"] = [r.cached for r in results]
    df.attrs["decks"] = [rd.deck.name for rd in refdecks]
    return df


def reference_timing(corner: Corner, models: str, cell_name: str, pin: str, output: str, state,
                     points, executor=None, cache=None, numerics: Numerics = CHECK) -> pd.DataFrame:
    """SPICE reference timing of one combinational arc at `points`
    [(slew, load), ...] (Liberty time / capacitance units).  `state`: side
    inputs as ((pin, 0|1), ...) or a dict; `models` =
    str(lucor.sim.runner.model_include(corner.model_section)).  Returns a
    DataFrame (slew, load, cell_rise, cell_fall, rise_transition,
    fall_transition), one row per point, in time units; rise/fall is the
    output edge.  Each (slew, load) is a deck of its own (_group)."""
    points = [(float(s), float(c)) for s, c in points]
    rds = arc_decks(corner, models, cell_name, pin, output, state, points, numerics)
    results = run_refdecks(rds, executor=executor, cache=cache)
    return frame(rds, results, points, corner.voltage)


def reference_clkq(corner: Corner, models: str, points, cell_name: str = "lucor_dfxtp_1",
                   executor=None, cache=None, numerics: Numerics = CHECK) -> pd.DataFrame:
    """SPICE reference CLK->Q of a flip-flop at `points` [(clock slew, load)];
    same columns as reference_timing (cell_rise = Q rising)."""
    points = [(float(s), float(c)) for s, c in points]
    rds = clkq_decks(corner, models, points, cell_name, numerics)
    results = run_refdecks(rds, executor=executor, cache=cache)
    return frame(rds, results, points, corner.voltage)
