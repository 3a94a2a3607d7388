"""NLDM delay/transition tables and pin capacitance of combinational arcs.

Plan: one deck per arc (cell, input pin, sensitising side state) holding
every (input transition, load) point, each point a rising then a falling
input ramp.  Reduce: 50%-50% delays, 20-80% transitions (header's trip
points), the output direction (-> timing_sense), and the input charge of
each edge (-> pin capacitance).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..cells.table import Cell, get_cell
from ..sim.runner import Deck, render_template
from .common import Arc, CharacterisationError, Setup, fmt, predicted_output

FIELDS = ("y0", "y1", "d1", "s1", "d2", "s2", "q1", "q2")


def settle_time(setup: Setup, tramp: float) -> float:
    """Time allowed after a ramp for the output to settle (s): the ramp
    itself plus four maximum transitions of the header."""
    return tramp + 4 * setup.corner.max_transition * setup.t


@dataclass(frozen=True)
class EdgePair:
    """Timeline (s) of one point: a ramp, time to settle, the opposite ramp."""
    tramp: float          # full-swing time of the ramp (driver waveform)
    settle: float
    td: float             # start of the first ramp
    t_after: float        # first edge settled; second ramp starts here
    tstop: float
    tstep: float


def step_for(tramp: float) -> float:
    """Output step of a transient: 1/50 of the ramp, within 1 ps .. 10 ps."""
    return min(max(tramp / 50, 1e-12), 10e-12)


def edge_pair(setup: Setup, slew: float) -> EdgePair:
    """The two-edge timeline for an input transition `slew` (Liberty units)."""
    tramp = setup.corner.driver.full_swing_time(slew) * setup.t
    settle = settle_time(setup, tramp)
    td = max(tramp, 0.1e-9)
    t_after = td + tramp + settle
    return EdgePair(tramp, settle, td, t_after, t_after + tramp + settle, step_for(tramp))


def arc_deck(setup: Setup, arc: Arc, points: list, tag: str = "") -> Deck:
    """`points`: list of (input_transition, load) in Liberty units."""
    corner, cell = setup.corner, get_cell(arc.cell)
    vdd, trip = corner.voltage, corner.trip
    out0, out1 = predicted_output(cell, arc, 0), predicted_output(cell, arc, 1)
    if out0 == out1:
        raise CharacterisationError(f"{arc.label}: side state does not sensitise the pin")
    # first edge: input rises; output goes out0 -> out1
    rises1 = out1 > out0
    blocks = []
    for i, (slew, load) in enumerate(points):
        e = edge_pair(setup, slew)
        lo1, hi1 = (trip.slew_low_rise, trip.slew_high_rise) if rises1 else (trip.slew_low_fall, trip.slew_high_fall)
        lo2, hi2 = (trip.slew_low_fall, trip.slew_high_fall) if rises1 else (trip.slew_low_rise, trip.slew_high_rise)
        blocks.append(render_template(
            "tran_point.sp", key=f"p{i}", slew=fmt(slew), load=fmt(load),
            v0=0, v1=fmt(vdd), td=fmt(e.td), tramp=fmt(e.tramp), pw=fmt(e.settle), per=fmt(2 * e.tstop),
            cload=fmt(load * setup.c), tstep=fmt(e.tstep), tstop=fmt(e.tstop),
            t_before=fmt(e.td * 0.5), t_after=fmt(e.t_after),
            th_in1=fmt(trip.input_rise * vdd), th_in2=fmt(trip.input_fall * vdd),
            th_out1=fmt((trip.output_rise if rises1 else trip.output_fall) * vdd),
            th_out2=fmt((trip.output_fall if rises1 else trip.output_rise) * vdd),
            sl_lo1=fmt(lo1 * vdd), sl_hi1=fmt(hi1 * vdd), sl_lo2=fmt(lo2 * vdd), sl_hi2=fmt(hi2 * vdd)))
    ports = " ".join({arc.pin: "in", arc.output: "out", "VPWR": "vpwr", "VGND": "vgnd"}.get(p, f"s_{p}")
                     for p in cell.ports)
    side = "\n".join(f"V{p} s_{p} 0 {fmt(vdd * v)}" for p, v in arc.state) or "* (none)"
    text = render_template(
        "tran_arc.sp", title=f"{arc.label} {tag}", section=corner.model_section, models=setup.models,
        temp=fmt(corner.temperature), subckt=setup.subckt(cell), vdd=fmt(vdd),
        side_sources=side, ports=f"{ports} {cell.name}", points="\n".join(blocks))
    return Deck(name=f"{arc.label} {tag}".strip(), text=text,
                expect=tuple((f"p{i}", len(FIELDS)) for i in range(len(points))),
                labels=tuple((f"p{i}", f"input transition {s}, load {c}") for i, (s, c) in enumerate(points)))


@dataclass
class ArcResult:
    arc: Arc
    sense: str                 # positive_unate | negative_unate
    points: list               # (slew, load)
    cell_rise: np.ndarray      # per point, Liberty time units
    cell_fall: np.ndarray
    rise_transition: np.ndarray
    fall_transition: np.ndarray
    rise_charge: np.ndarray    # input charge on the input's rising edge (C)
    fall_charge: np.ndarray


def reduce_arc(setup: Setup, arc: Arc, points: list, result) -> ArcResult:
    corner = setup.corner
    vdd, t = corner.voltage, setup.t
    cell = get_cell(arc.cell)
    out1 = predicted_output(cell, arc, 1)
    rows = {k: [] for k in FIELDS}
    senses = set()
    for i, pt in enumerate(points):
        vals = dict(zip(FIELDS, result[f"p{i}"]))
        y0, y1 = vals["y0"] / vdd, vals["y1"] / vdd
        if not (abs(y0 - (1 - out1)) < 0.1 and abs(y1 - out1) < 0.1):
            raise CharacterisationError(
                f"{arc.label} point {i} (slew {pt[0]}, load {pt[1]}): output went {y0:.2f}->{y1:.2f} "
                f"of VDD, function predicts {1 - out1}->{out1}")
        senses.add("positive_unate" if y1 > y0 else "negative_unate")
        for k in FIELDS:
            rows[k].append(vals[k])
    if len(senses) != 1:
        raise CharacterisationError(f"{arc.label}: output direction differs between points")
    sense = senses.pop()
    d1, d2 = np.array(rows["d1"]) / t, np.array(rows["d2"]) / t
    s1, s2 = np.abs(rows["s1"]) / t / corner.trip.slew_derate, np.abs(rows["s2"]) / t / corner.trip.slew_derate
    # edge 1: input rises.  positive_unate -> output rises on edge 1
    if sense == "positive_unate":
        cr, cf, rt, ft = d1, d2, s1, s2
    else:
        cr, cf, rt, ft = d2, d1, s2, s1
    return ArcResult(arc, sense, list(points), cr, cf, rt, ft,
                     -np.array(rows["q1"]), np.array(rows["q2"]))
