"""Lucor's cell table.

Each entry names the netlist template (a file beside this one), the pins
with their directions, the Liberty function of each output and the device
sizes (um) substituted into the template.  The characterisation flow, the
Liberty writer, the STA decks and the tests all read this table; nothing
else lists cells.  Sequential cells carry an ``ff`` entry (next_state,
clocked_on) or a ``latch`` entry (data_in, enable) and a clock pin; the
table has room for them beside the combinational ones.

Drive rule (the ladder, README "Cells"): drive k of a function is its x1
cell with every device's multiplier m = k (k parallel copies of each
transistor: k times the current into k times the input capacitance), so
INV/NAND2/NOR2 xk are the x1 netlist at m = k.  BUF xk: the output stage is
INV x1's devices at m = k and the input stage buf_1's at the smallest m1
that keeps the internal fanout (output-stage over input-stage gate width)
within BUF_STAGE_FANOUT -- buf_2: m1 = 1, buf_4: m1 = 2.  Tie cells
(tiehi/tielo): a diode-connected device holds the gate of the output
device on; their output is a drain, never a gate tied to a rail.
Sequential sizing rule: every device of a storage loop (the local clock
pair, the transmission gates, the loop inverters) at wn/wp = 0.42/0.65 um,
the clocked keepers' four devices at 0.42 um, the output inverter INV x1's
devices (0.65/1.0 um), all at the kit's minimum length 0.15 um; the latch
(dlxtp.spice) is the flip-flop's master latch (its clock pair, gate,
inverter and keeper, devices as in dff.spice) with the gate's enable
inverted and dff.spice's output inverter, so it has the same sizes.
The cell's name is lucor_<family>_<drive>; its family is its Liberty
cell_footprint, the same at every drive, so a resizer can swap drives.
"""
from __future__ import annotations

import itertools
import math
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
    # {"iq": "IQ", "next_state": "D", "clocked_on": "CLK"} (+ "clear": "!RESET_B" for an async reset)
    ff: dict = field(default=None, hash=False)
    # {"iq": "IQ", "iqn": "IQN", "data_in": "D", "enable": "GATE"}: a level-sensitive latch
    latch: dict = field(default=None, hash=False)
    # a utility cell synthesis must not pick (Liberty dont_use): the ring's
    # enable NAND, which otherwise takes every NAND2 ABC maps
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
        return self.ff is not None or self.latch is not None

    @property
    def is_latch(self) -> bool:
        return self.latch is not None

    @property
    def storage(self) -> dict:
        """The ff or latch entry (iq, iqn and the roles below)."""
        return self.ff if self.ff is not None else self.latch

    @property
    def clock_pin(self) -> str:
        """The flip-flop's clocked_on or the latch's enable pin."""
        return self.ff["clocked_on"] if self.ff is not None else self.latch["enable"]

    @property
    def data_pin(self) -> str:
        """The flip-flop's next_state or the latch's data_in pin."""
        return self.ff["next_state"] if self.ff is not None else self.latch["data_in"]

    @property
    def footprint(self) -> str:
        """Liberty cell_footprint: the function family, lucor_<family>_<drive>
        -> <family>, shared by every drive of the family."""
        m = re.fullmatch(r"lucor_([a-z0-9]+)_([0-9]+)", self.name)
        if not m:
            raise TemplateError(f"cell name {self.name!r} is not lucor_<family>_<drive>")
        return m.group(1)

    @property
    def area(self) -> float:
        """Liberty area (um^2) by the placement-site rule of lucor/cells/area.py."""
        from .area import cell_area
        return cell_area(render_netlist(self))


_S = dict(wn=0.65, wp=1.0, ln=0.15, lp=0.15, m=1)
_BUF = dict(_S, wn1=0.42, wp1=0.65, m1=1)     # buf_1: a smaller input stage

# BUF xk's input stage: the smallest m1 whose internal fanout (output stage
# gate width k (wn + wp) over input stage m1 (wn1 + wp1)) is at most 4, the
# fanout at which a stage's delay is near its optimum in a chain (logical
# effort's stage effort of ~4; buf_1's own fanout is 1.54).  Measured on
# the ladder at tt (tests/test_ladder.py): BUF delay at buf_1's C_max falls
# 1077 -> 596 -> 343 ps with drive, input capacitance 1.385, 1.385, 2.770 fF.
BUF_STAGE_FANOUT = 4


def buf_sizes(k: int) -> dict:
    """Sizes of BUF xk by the drive rule (module docstring)."""
    out_w, in_w = _BUF["wn"] + _BUF["wp"], _BUF["wn1"] + _BUF["wp1"]
    m1 = max(1, math.ceil(round(k * out_w / (BUF_STAGE_FANOUT * in_w), 9)))
    return dict(_BUF, m=k, m1=m1)


def _ladder(family: str, template: str, pins: tuple, drives=(1, 2, 4), **extra) -> list:
    """INV/NAND2/NOR2 at each drive k: every device of x1 at m = k."""
    return [Cell(f"lucor_{family}_{k}", template, pins, dict(_S, m=k), **extra) for k in drives]


_NAND2 = (Pin("A", "input"), Pin("B", "input"), Pin("Y", "output", "!(A&B)"))
_NOR2 = (Pin("A", "input"), Pin("B", "input"), Pin("Y", "output", "!(A|B)"))

CELLS = {c.name: c for c in [
    *_ladder("inv", "inv.spice", (Pin("A", "input"), Pin("Y", "output", "!A"))),
    *[Cell(f"lucor_buf_{k}", "buf.spice", (Pin("A", "input"), Pin("Y", "output", "A")), buf_sizes(k))
      for k in (1, 2, 4)],
    *_ladder("nand2", "nand2.spice", _NAND2),
    *_ladder("nor2", "nor2.spice", _NOR2),
    Cell("lucor_aoi21_1", "aoi21.spice",
         (Pin("A1", "input"), Pin("A2", "input"), Pin("B1", "input"),
          Pin("Y", "output", "!((A1&A2)|B1)")), dict(_S)),
    Cell("lucor_mux2_1", "mux2.spice",
         (Pin("A0", "input"), Pin("A1", "input"), Pin("S", "input"),
          Pin("Y", "output", "(A0&!S)|(A1&S)")), dict(_S, wn=0.42, wp=0.65, wno=0.65, wpo=1.0)),
    Cell("lucor_ennand_1", "ennand.spice",
         (Pin("A", "input"), Pin("EN", "input"), Pin("Y", "output", "!(A&EN)")), dict(_S), dont_use=True),
    # tie cells: no inputs, a constant output (hilomap's -hicell/-locell)
    Cell("lucor_tiehi_1", "tiehi.spice", (Pin("HI", "output", "1"),), dict(_S)),
    Cell("lucor_tielo_1", "tielo.spice", (Pin("LO", "output", "0"),), dict(_S)),
    # Positive-edge D flip-flop: TG master and slave latches, clocked keepers
    Cell("lucor_dfxtp_1", "dff.spice",
         (Pin("D", "input"), Pin("CLK", "input", clock=True), Pin("Q", "output", "IQ")),
         dict(wn=0.42, wp=0.65, ln=0.15, lp=0.15,          # clock pair, gates, latch inverters
              wnk=0.42, wpk=0.42, lnk=0.15, lpk=0.15,      # clocked keepers
              wno=0.65, wpo=1.0),                          # output inverter
         ff={"iq": "IQ", "iqn": "IQN", "next_state": "D", "clocked_on": "CLK"}),
    # ... with an active-low asynchronous reset (lucor/cells/dfrtp.spice: a
    # NAND in the master loop, a reset p-device on the slave node)
    Cell("lucor_dfrtp_1", "dfrtp.spice",
         (Pin("D", "input"), Pin("CLK", "input", clock=True), Pin("RESET_B", "input"), Pin("Q", "output", "IQ")),
         dict(wn=0.42, wp=0.65, ln=0.15, lp=0.15, wnk=0.42, wpk=0.42, lnk=0.15, lpk=0.15,
              wno=0.65, wpo=1.0, wnr=0.84, wpr=0.65),
         ff={"iq": "IQ", "iqn": "IQN", "next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"}),
    # Positive-level D latch (transparent while GATE is high): the flip-flop's
    # master latch with the enable inverted, and its output inverter
    Cell("lucor_dlxtp_1", "dlxtp.spice",
         (Pin("D", "input"), Pin("GATE", "input", clock=True), Pin("Q", "output", "IQ")),
         dict(wn=0.42, wp=0.65, ln=0.15, lp=0.15, wnk=0.42, wpk=0.42, lnk=0.15, lpk=0.15,
              wno=0.65, wpo=1.0),
         latch={"iq": "IQ", "iqn": "IQN", "data_in": "D", "enable": "GATE"}),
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


_TOKEN = re.compile(r"\s*(!|&|\||\^|\(|\)|[A-Za-z_][A-Za-z0-9_]*|[01]\b|'|\*|\+)")


def evaluate(function: str, values: dict) -> bool:
    """Evaluate a Liberty function string (! & | ^ * + and postfix ';
    the constants 0 and 1 of the tie cells)."""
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
        elif t in ("0", "1"):
            v = t == "1"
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


def output_value(cell: Cell, output: str, values: dict) -> int:
    """`output`'s level for input `values` from its Liberty function; a
    latch's IQ (IQN) is its data input while the enable is active (the
    transparent state; an opaque latch's output is its stored state, not a
    function of the inputs: a ValueError)."""
    if cell.is_latch:
        if not values[cell.clock_pin]:
            raise ValueError(f"{cell.name}: opaque with {cell.clock_pin} low, {output} is its stored state")
        d = int(values[cell.data_pin])
        values = {**values, cell.latch["iq"]: d, cell.latch["iqn"]: 1 - d}
    return int(evaluate(cell.pin(output).function, values))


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
