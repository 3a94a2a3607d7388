"""Reference operating points of a sequential cell's leakage per state: the
independent SPICE side of the leakage check of the latch (tests/test_latch.py).

Independent of characterisation (lucor/characterise/sequential.py: one cell
instance, `alterparam` + `reset` + `op` per state, `.meas`-free `let`/echo,
the characterisation settings): its own template (templates/op.sp), one
instance of the cell per state in one deck, each with its own supply and
input sources, its state steered by `.nodeset` on the storage nodes, a
single operating point of the whole deck under the CHECK settings, and the
currents reduced here in Python.  Per state (instance):

* ``power_w``  VDD x the instance's supply current + VDD x the current into
  each of its inputs held high (W)
* ``q``        Q's voltage (V): the state must have held
"""
from __future__ import annotations

import itertools
import json
from pathlib import Path

from ..cells.table import get_cell, render_netlist
from ..kit import Corner
from ..sim.numerics import CHECK, Numerics
from ..sim.runner import Deck
from .deck import ReferenceDeckError, render
from .measure import DECK_FILE, CrossingError, MeasureError, read_meta

WAVEFILE = "op_values.txt"
MEASURE = "lucor.reference.op:measure_op_deck"
FIELDS = ("power_w", "q")


def _num(x: float) -> str:
    return f"{x:.12g}"


def states(cell_name: str) -> list:
    """Every static state of a latch: (inputs..., IQ), the enable high only
    with IQ = D (transparent), in binary order of the inputs then IQ."""
    cell = get_cell(cell_name)
    if not cell.is_latch:
        raise ReferenceDeckError(f"{cell_name}: the reference operating points cover latches")
    out = []
    for bits in itertools.product((0, 1), repeat=len(cell.inputs) + 1):
        st = dict(zip(cell.inputs + ("IQ",), bits))
        if st[cell.clock_pin] and st["IQ"] != st[cell.data_pin]:
            continue
        out.append(st)
    return out


def leakage_deck(corner: Corner, models: str, cell_name: str, numerics: Numerics = CHECK) -> Deck:
    """One deck, one instance per state of `states`: S = !IQ and M = IQ
    steered by .nodeset (lucor/cells/dlxtp.spice's storage nodes)."""
    cell = get_cell(cell_name)
    vdd = corner.voltage
    q = cell.outputs[0]
    lines, nodesets, vectors, meta_inst = [], [], [], []
    for k, st in enumerate(states(cell_name)):
        n = f"i{k}"
        lines += [f"* {n}: {st}", f"V{n}_vpwr {n}_vpwr 0 {_num(vdd)}", f"V{n}_vgnd {n}_vgnd 0 0"]
        lines += [f"V{n}_{p.lower()} {n}_{p.lower()} 0 {_num(vdd * st[p])}" for p in cell.inputs]
        ports = [{"VPWR": f"{n}_vpwr", "VGND": f"{n}_vgnd"}.get(p) or f"{n}_{p.lower()}" for p in cell.ports]
        lines.append(f"X{n} {' '.join(ports)} {cell.name}")
        nodesets.append(f".nodeset v(x{n}.s)={_num(vdd * (1 - st['IQ']))} v(x{n}.m)={_num(vdd * st['IQ'])}")
        vec = [f"i(v{n}_vpwr)"] + [f"i(v{n}_{p.lower()})" for p in cell.inputs] + [f"v({n}_{q.lower()})"]
        vectors += vec
        meta_inst.append({"name": n, "state": st, "vectors": vec})
    meta = {"deck": f"ref {cell_name} leakage states", "vdd": vdd, "wavefile": WAVEFILE,
            "inputs": list(cell.inputs), "instances": meta_inst}
    title = f"ref {cell_name} leakage per state ({len(meta_inst)} instances)"
    text = render("op.sp", title=title, meta=json.dumps(meta, separators=(",", ":")), models=models,
                  temp=_num(corner.temperature), options=numerics.options(), subckt=render_netlist(cell).strip(),
                  instances="\n".join(lines), nodesets="\n".join(nodesets), wavefile=WAVEFILE,
                  vectors=" ".join(vectors))
    return Deck(name=title, text=text, measure=MEASURE, expect=tuple((k, len(meta_inst)) for k in FIELDS))


def read_op(path: Path) -> dict:
    """vector name (lower case) -> value of an operating point written by
    wrdata (wr_vecnames): a header line and one row of numbers."""
    if not path.is_file():
        raise CrossingError(f"operating-point file {path.name} was not written")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) != 2:
        raise CrossingError(f"operating-point file {path.name}: {len(lines)} lines, expected a header and one row")
    names, values = lines[0].lower().split(), [float(x) for x in lines[1].split()]
    if len(names) != len(values):
        raise CrossingError(f"operating-point file {path.name}: {len(names)} names, {len(values)} values")
    return dict(zip(names, values))


def measure_op_deck(work_dir: Path, log: str) -> dict:
    """Runner hook: the FIELDS of every instance of an operating-point deck.
    A voltage source's current is into its + node: the supply delivers
    -i(vdd), an input held high -i(v_in) (counted only where it is high)."""
    work_dir = Path(work_dir)
    try:
        meta = read_meta((work_dir / DECK_FILE).read_text())
        row = read_op(work_dir / meta["wavefile"])
    except (OSError, ValueError, CrossingError) as e:
        raise MeasureError(f"operating-point deck in {work_dir}", str(e), str(work_dir / DECK_FILE), log) from None
    vdd = float(meta["vdd"])
    out = {k: [] for k in FIELDS}
    for inst in meta["instances"]:
        i_sup, *i_in, v_q = (row[v.lower()] for v in inst["vectors"])
        highs = [inst["state"][p] for p in meta["inputs"]]
        out["power_w"].append(-vdd * i_sup - vdd * sum(h * i for h, i in zip(highs, i_in)))
        out["q"].append(v_q)
    return out
