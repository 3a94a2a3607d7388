"""OpenSTA's SDF made into what Icarus Verilog annotates (pure).

What Icarus 13.0's `$sdf_annotate` does with OpenSTA 3.1's SDF (measured,
tests/test_verilog.py):
* IOPATH: annotated onto the specify path of the same two pins; an edge
  path `(posedge CLK => ...)` takes an IOPATH with or without its edge, a
  level path refuses one with an edge ("Unable to match ModPath"); with
  (min::max) triples `iverilog -Tmax` takes the max;
* COND: the expression OpenSTA writes (`A1 & ~A2`) is a syntax error to its
  parser, which then drops the rest of the file; a bare name parses, but the
  IOPATH under it is not annotated (the path keeps its delay); and an
  unconditional IOPATH sets every state-dependent path of the same two pins;
* INTERCONNECT: annotated only when compiled with `-ginterconnect`; from
  or to a port of the annotated module only when the port is connected
  outside it (an unconnected output port stops the annotation: "Could not
  find intermodpath"; a net that is no port: "Could not find handles for
  both ports") -- the playback's testbench connects every port;
* TIMINGCHECK: "not supported" (a warning; Icarus implements no timing
  check, and warns of `$setuphold` & co in the models at compile time).

So `for_icarus` removes every COND entry from the SDF and returns its
delays as `defparam`s of the cell models' conditional-path parameters
(lucor.verilog.models.cond_parameter), matched to the path whose `when`
state satisfies the COND expression (exactly one must), and removes
TIMINGCHECK.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from ..cells.table import CELLS
from . import expr
from .models import cond_parameter, spec_paths


class SdfError(ValueError):
    """An SDF Lucor cannot read or match; names the file and the entry."""


_TOK = re.compile(r'\s*(\(|\)|"[^"]*"|[^\s()"]+)')


def parse(text: str, name: str = "sdf") -> list:
    """The SDF as nested lists of atoms (strings keep their quotes)."""
    stack, pos = [[]], 0
    while True:
        m = _TOK.match(text, pos)
        if not m:
            if text[pos:].strip():
                raise SdfError(f"{name}: cannot read {text[pos:pos + 40]!r}")
            break
        pos = m.end()
        t = m.group(1)
        if t == "(":
            stack.append([])
        elif t == ")":
            if len(stack) < 2:
                raise SdfError(f"{name}: unbalanced ')' at character {pos}")
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append(t)
    if len(stack) != 1 or len(stack[0]) != 1:
        raise SdfError(f"{name}: unbalanced parentheses")
    return stack[0][0]


def write(node, indent: int = 0) -> str:
    """Nested lists back to SDF text, one group with sub-groups per line."""
    if isinstance(node, str):
        return node
    if not any(isinstance(x, list) and any(isinstance(y, list) for y in x) for x in node) and len(node) < 8:
        return "(" + " ".join(write(x) for x in node) + ")"
    pad = " " * (indent + 1)
    head = [x for x in node if isinstance(x, str)]
    body = [x for x in node if isinstance(x, list)]
    return "(" + " ".join(head) + "".join(f"\n{pad}{write(x, indent + 1)}" for x in body) + ")"


def triple(atom: str, pick: str) -> float:
    """One value of an SDF (min:typ:max) triple: pick 'min' | 'typ' | 'max'."""
    parts = atom.split(":")
    if len(parts) == 1:
        parts = parts * 3
    if len(parts) != 3:
        raise SdfError(f"SDF value {atom!r} is not a triple")
    got = parts[("min", "typ", "max").index(pick)]
    if not got:
        raise SdfError(f"SDF value {atom!r} has no {pick} value")
    return float(got)


@dataclass(frozen=True)
class CondDelay:
    instance: str
    parameter: str
    value_ns: float


@dataclass(frozen=True)
class IcarusSdf:
    text: str                       # the SDF without COND entries
    defparams: tuple                # CondDelay, one per conditional path and edge


def _state_of(cell_name: str, pin: str, out: str, cond: str, where: str) -> dict:
    """The `when` state of the cell's conditional path that the COND holds in."""
    cond_tree = expr.parse(cond.replace("~", "!").replace("&&", "&").replace("||", "|"))
    hits = [dict(p.state) for p in spec_paths(CELLS[cell_name])
            if p.pin == pin and p.output == out and p.state and expr.value(cond_tree, dict(p.state))]
    if len(hits) != 1:
        raise SdfError(f"{where}: COND {cond!r} on {pin}->{out} of {cell_name} matches "
                       f"{len(hits)} conditional paths of the model (needs exactly one)")
    return hits[0]


def _split_cell(cell: list, pick: str, where: str, conds: list) -> list:
    celltype = next(x[1].strip('"') for x in cell if isinstance(x, list) and x[0] == "CELLTYPE")
    inst = next((x[1] if len(x) > 1 else "") for x in cell if isinstance(x, list) and x[0] == "INSTANCE")
    out = []
    for x in cell:
        if isinstance(x, list) and x[0] == "TIMINGCHECK":
            continue                    # Icarus implements no timing check (it warns and ignores)
        if isinstance(x, list) and x[0] == "DELAY":
            x = [g if not (isinstance(g, list) and g[0] == "ABSOLUTE") else
                 _split_absolute(g, celltype, inst, pick, where, conds) for g in x]
            # an emptied group is a syntax error to Icarus ("Invalid/malformed delay type")
            x = [g for g in x if not (isinstance(g, list) and len(g) == 1)]
            if len(x) == 1:
                continue
        out.append(x)
    return out


def _split_absolute(group, celltype, inst, pick, where, conds) -> list:
    keep = []
    for e in group:
        if isinstance(e, list) and e[0] == "COND":
            cond = " ".join(a for a in e[1:-1] if isinstance(a, str))
            io = e[-1]
            if not (isinstance(io, list) and io[0] == "IOPATH" and len(io) == 5):
                raise SdfError(f"{where}: {inst}: COND without a rise/fall IOPATH: {write(e)}")
            _, pin, out, rise, fall = io
            state = _state_of(celltype, pin, out, cond, f"{where} {inst}")
            for edge, v in (("rise", rise), ("fall", fall)):
                if v:           # "()": no delay for that edge (a clear never raises Q)
                    conds.append(CondDelay(inst, cond_parameter(pin, out, state, edge), triple(v[0], pick)))
            continue
        keep.append(e)
    return keep


def for_icarus(text: str, pick: str = "max", name: str = "sdf") -> IcarusSdf:
    """Split OpenSTA's SDF (see the module docstring).  `pick`: which value
    of each triple the defparams take (the same as the simulator's -T option)."""
    tree = parse(text, name)
    if not tree or tree[0] != "DELAYFILE":
        raise SdfError(f"{name}: not a DELAYFILE")
    scale = next((x for x in tree if isinstance(x, list) and x[0] == "TIMESCALE"), None)
    if scale is None or "".join(scale[1:]).lower() != "1ns":
        raise SdfError(f"{name}: TIMESCALE {scale} (Lucor's models and defparams are in 1 ns)")
    conds = []
    out = [x if not (isinstance(x, list) and x[0] == "CELL") else _split_cell(x, pick, name, conds) for x in tree]
    # a cell left with no DELAY (every entry a COND: MUX2) is left out
    out = [x for x in out if not (isinstance(x, list) and x[0] == "CELL" and
                                  not any(isinstance(g, list) and g[0] == "DELAY" for g in x))]
    return IcarusSdf(write(out) + "\n", tuple(conds))


def defparam_lines(conds, scope: str = "dut") -> str:
    return "\n".join(f"  defparam {scope}.{c.instance}.{c.parameter} = {c.value_ns:.6f};" for c in conds)
