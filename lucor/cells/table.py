"""Lucor's cell table.

Each entry names the netlist template (a file beside this one), the pins
with their directions, the Liberty function of each output and the device
sizes (um) substituted into the template.  The characterisation flow, the
Liberty writer, the STA decks and the tests all read this table; nothing
else lists cells.  Sequential cells carry an ``ff`` entry (next_state,
clocked_on) and a clock pin; the table has room for them beside the
combinational ones.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import TemplateError

HERE = Path(__file__).resolve().parent


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str          # "input" | "output"
    function: str = ""      # Liberty function for outputs
    clock: bool = False


@dataclass(frozen=True)
class Cell:
    name: str
    template: str           # file name under lucor/cells/
    pins: tuple
    sizes: dict = field(hash=False)
    ff: dict = field(default=None, hash=False)   # {"iq": "IQ", "next_state": "D", "clocked_on": "CLK"}
    # a utility cell synthesis must not pick (Liberty dont_use): the ring's
    # enable NAND, which otherwise takes every NAND2 ABC maps (issue 19)
    dont_use: bool = False

    @property
    def inputs(self) -> tuple:
        return tuple(p.name for p in self.pins if p.direction == "input")

    @property
    def outputs(self) -> tuple:
        return tuple(p.name for p in self.pins if p.direction == "output")

    def pin(self, name: str) -> Pin:
        return next(p for p in self.pins if p.name == name)

    @property
    def ports(self) -> tuple:
        """Subcircuit port order: pins in table order, then supplies."""
        return tuple(p.name for p in self.pins) + ("VPWR", "VGND")

    @property
    def is_sequential(self) -> bool:
        return self.ff is not None

    @property
    def area(self) -> float:
        """Area rule (um^2): total drawn gate width of the netlist times a
        2.72 um row pitch divided by two devices per column -- a placeholder
        for ABC's area cost, since plain netlists have no layout."""
        text = render_netlist(self)
        widths = [float(w) * float(m or 1) for w, m in
                  re.findall(r"w=([0-9.]+)[^\n]*?(?:m=([0-9]+))?\s*$", text, re.M)]
        return round(sum(widths) * 2.72 / 2, 4)


_S = dict(wn=0.65, wp=1.0, ln=0.15, lp=0.15, m=1)

CELLS = {c.name: c for c in [
    Cell("lucor_inv_1", "inv.spice",
         (Pin("A", "input"), Pin("Y", "output", "!A")), dict(_S)),
    Cell("lucor_inv_4", "inv.spice",
         (Pin("A", "input"), Pin("Y", "output", "!A")), dict(_S, m=4)),
    Cell("lucor_buf_1", "buf.spice",
         (Pin("A", "input"), Pin("Y", "output", "A")), dict(_S, wn1=0.42, wp1=0.65)),
    Cell("lucor_nand2_1", "nand2.spice",
         (Pin("A", "input"), Pin("B", "input"), Pin("Y", "output", "!(A&B)")), dict(_S)),
    Cell("lucor_nor2_1", "nor2.spice",
         (Pin("A", "input"), Pin("B", "input"), Pin("Y", "output", "!(A|B)")), dict(_S)),
    Cell("lucor_aoi21_1", "aoi21.spice",
         (Pin("A1", "input"), Pin("A2", "input"), Pin("B1", "input"),
          Pin("Y", "output", "!((A1&A2)|B1)")), dict(_S)),
    Cell("lucor_mux2_1", "mux2.spice",
         (Pin("A0", "input"), Pin("A1", "input"), Pin("S", "input"),
          Pin("Y", "output", "(A0&!S)|(A1&S)")), dict(_S, wn=0.42, wp=0.65)),
    Cell("lucor_ennand_1", "ennand.spice",
         (Pin("A", "input"), Pin("EN", "input"), Pin("Y", "output", "!(A&EN)")), dict(_S), dont_use=True),
    # Positive-edge D flip-flop: TG master and slave latches, clocked keepers
    Cell("lucor_dfxtp_1", "dff.spice",
         (Pin("D", "input"), Pin("CLK", "input", clock=True), Pin("Q", "output", "IQ")),
         dict(wn=0.42, wp=0.65, ln=0.15, lp=0.15,          # clock pair, gates, latch inverters
              wnk=0.42, wpk=0.42, lnk=0.15, lpk=0.15,      # clocked keepers
              wno=0.65, wpo=1.0),                          # output inverter
         ff={"iq": "IQ", "iqn": "IQN", "next_state": "D", "clocked_on": "CLK"}),
]}


def get_cell(name: str) -> Cell:
    try:
        return CELLS[name]
    except KeyError:
        raise KeyError(f"unknown cell {name!r}; Lucor cells: {', '.join(CELLS)}") from None


def render_netlist(cell: Cell, sizes: dict | None = None) -> str:
    """The cell's subcircuit with its sizes substituted; `sizes` overrides
    the table (used to plant faults in a characterisation netlist)."""
    text = (HERE / cell.template).read_text()
    values = dict(cell.sizes, name=cell.name, **(sizes or {}))

    def sub(m):
        if m.group(1) not in values:
            raise TemplateError(f"netlist template {HERE / cell.template} of {cell.name}: no value for "
                                f"placeholder {{{m.group(1)}}} (sizes give {', '.join(sorted(values))})")
        return str(values[m.group(1)])
    return re.sub(r"\{(\w+)\}", sub, text)


def instance_line(cell_name: str, inst: str, conns: dict) -> str:
    """One `X` line of a cell instance in the cell's port order, supplies on
    the nets vpwr/vgnd."""
    cell = get_cell(cell_name)
    ports = [{"VPWR": "vpwr", "VGND": "vgnd"}.get(p) or conns[p] for p in cell.ports]
    return f"X{inst} {' '.join(ports)} {cell.name}"


def subckt_library(cells=None, overrides: dict | None = None) -> str:
    """All cells' subcircuits in one text (the file write_path_spice reads)."""
    cells = cells or list(CELLS.values())
    overrides = overrides or {}
    return "\n".join(render_netlist(c, overrides.get(c.name)) for c in cells)


_TOKEN = re.compile(r"\s*(!|&|\||\^|\(|\)|[A-Za-z_][A-Za-z0-9_]*|'|\*|\+)")


def evaluate(function: str, values: dict) -> bool:
    """Evaluate a Liberty function string (! & | ^ * + and postfix ')."""
    tokens = [t for t in _TOKEN.findall(function) if t.strip()]
    pos = 0

    def peek():
        return tokens[pos] if pos < len(tokens) else None

    def take():
        nonlocal pos
        pos += 1
        return tokens[pos - 1]

    def primary():
        t = take()
        if t == "!":
            v = not primary()
        elif t == "(":
            v = expr()
            if take() != ")":
                raise ValueError(f"unbalanced parenthesis in {function!r}")
        else:
            v = bool(values[t])
        while peek() == "'":
            take()
            v = not v
        return v

    def term():
        v = primary()
        while peek() in ("&", "*") or (peek() not in (None, "|", "+", ")", "^")):
            if peek() in ("&", "*"):
                take()
            v = primary() and v
        return v

    def xor_expr():
        v = term()
        while peek() == "^":
            take()
            v = v != term()
        return v

    def expr():
        v = xor_expr()
        while peek() in ("|", "+"):
            take()
            v = xor_expr() or v
        return v

    result = expr()
    if pos != len(tokens):
        raise ValueError(f"trailing tokens in {function!r}")
    return result


def input_states(cell: Cell):
    """Every input state as a dict, in binary order of the table's inputs."""
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        yield dict(zip(cell.inputs, bits))


def sensitising_states(cell: Cell, pin: str, output: str) -> list:
    """Side-input states under which toggling `pin` toggles `output`,
    derived from the function.  Order: binary order of the side inputs."""
    fn = cell.pin(output).function
    side = [p for p in cell.inputs if p != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(side)):
        s = dict(zip(side, bits))
        if evaluate(fn, {**s, pin: 0}) != evaluate(fn, {**s, pin: 1}):
            states.append(s)
    return states


def when_string(state: dict) -> str:
    """Liberty `when` for a side-input state, e.g. {'A':1,'B':0} -> 'A&!B'."""
    return "&".join(k if v else f"!{k}" for k, v in state.items())
