"""Verilog cell models generated from the cell table (lucor/cells/table.py).

One module per cell, nothing written by hand per cell:

* combinational outputs: `assign` of the Liberty function, translated by
  lucor.verilog.expr;
* sequential cells: the flip-flop of the cell's `ff` entry (`clocked_on`,
  `next_state`, an optional asynchronous `clear` or `preset`, each a single
  pin or its inverse) as an `always` block Icarus and Verilator accept; a
  latch's `latch` entry (`enable`, `data_in`) as a level-sensitive one;
* a `specify` block with one path per timing arc of the Liberty Lucor
  writes: the combinational arcs of lucor.characterise.common.
  combinational_arcs (the arc list the characterisation runs), with the
  arc's sense (`+=>` / `-=>`); an input with several sensitising states has
  one conditional path per state (`if (...)`, the Liberty `when`), like the
  Liberty's `when`/`sdf_cond` groups; a flip-flop has the edge path of its
  clock to each output and the edge path of its asynchronous control's
  asserting edge (a clear's once per clock level, conditional, as the
  Liberty's clear groups); a latch its transparent data path (a
  combinational arc) and its enable's opening edge path;
* timing checks of a flip-flop: `$setuphold` of every data pin against the
  active clock edge, `$width` of both clock phases, and for an asynchronous
  control `$recrem` (its releasing edge against the clock edge) and
  `$width` of its active level; of a latch: `$setuphold` of its data against
  the closing edge and `$width` of its active level (the Liberty's
  min_pulse_width).  Limits are 0 until an SDF sets them.

Why conditional paths take their delays from parameters: Icarus Verilog
(13.0) reads an SDF `COND` but does not annotate the IOPATH under it (its
parser takes only a bare name, and even then the path keeps its old delay:
measured, tests/test_verilog.py), and an unconditional IOPATH sets every
state-dependent path of the same two pins at once (the last one wins).
Icarus does honour the `if` of a specify path at run time.  So each
conditional path's rise/fall delay is a module parameter (0 by default,
named by `cond_parameter`), which a playback sets with `defparam` from the
SDF's COND entries (lucor.verilog.sdf); simulators that read COND
(any that follows IEEE 1497) get the same delays from the SDF directly.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..cells.table import CELLS, Cell, evaluate, when_string
from ..characterise.common import combinational_arcs, predicted_output
from . import expr

TIMESCALE = "`timescale 1ns/1fs"     # SDF from OpenSTA: 1 ns unit, 6 digits (1 fs)


class ModelError(ValueError):
    """A cell the generator cannot model; names the cell and the entry."""


@dataclass(frozen=True)
class SpecPath:
    """One specify path: `pin` to `output`; `state` for a conditional path;
    `sense` '+', '-' or '' (non-unate); `edge` 'posedge'/'negedge' for an
    edge-sensitive path, with `data` its data-source expression."""
    pin: str
    output: str
    sense: str
    state: tuple = ()
    edge: str = ""
    data: str = ""


def cond_parameter(pin: str, output: str, state: dict, edge: str) -> str:
    """Parameter carrying a conditional path's delay: tpd_B1_Y_A1_0_A2_0_rise."""
    return "_".join(["tpd", pin, output] + [f"{k}_{int(v)}" for k, v in state.items()] + [edge])


def condition(state: dict) -> str:
    """Verilog condition of a side-input state, via the Liberty `when`."""
    return expr.to_verilog(when_string(state))


def combinational_paths(cell: Cell) -> tuple:
    """One path per Liberty timing group of a combinational cell."""
    arcs = combinational_arcs(cell)
    out = []
    for a in arcs:
        n_states = sum(1 for b in arcs if (b.pin, b.output) == (a.pin, a.output))
        sense = "+" if predicted_output(cell, a, 1) == 1 else "-"
        out.append(SpecPath(a.pin, a.output, sense, a.state if n_states > 1 else ()))
    return tuple(out)


def _stored(cell: Cell, output: str) -> bool:
    """True if `output` follows the stored state (function of IQ/IQN is IQ)."""
    ff = cell.storage
    return evaluate(cell.pin(output).function, {ff["iq"]: 1, ff.get("iqn", "IQN"): 0})


def async_controls(cell: Cell) -> tuple:
    """((kind, pin, active level), ...) of the ff's clear / preset."""
    out = []
    for kind in ("clear", "preset"):
        if (cell.ff or {}).get(kind):
            try:
                out.append((kind,) + expr.literal(cell.ff[kind]))
            except expr.ExpressionError as e:
                raise ModelError(f"{cell.name}: ff {kind} {cell.ff[kind]!r}: {e}") from None
    if len(out) > 1:
        raise ModelError(f"{cell.name}: both clear and preset; the generator models one "
                         f"asynchronous control (clear_preset_var1/2 not written)")
    return tuple(out)


def clock_edge(cell: Cell) -> tuple:
    """(pin, 'posedge'|'negedge') of the ff's clocked_on, or of a latch's
    enable becoming active (its opening edge)."""
    kind, role = ("latch", "enable") if cell.is_latch else ("ff", "clocked_on")
    try:
        pin, level = expr.literal(cell.storage[role])
    except expr.ExpressionError as e:
        raise ModelError(f"{cell.name}: {kind} {role} {cell.storage[role]!r}: {e}") from None
    return pin, "posedge" if level else "negedge"


def _closing(edge: str) -> str:
    return "negedge" if edge == "posedge" else "posedge"


def sequential_paths(cell: Cell) -> tuple:
    """The clock's edge path to each output, and each asynchronous control's
    edge path (its asserting edge sets the state to 0 for clear, 1 for
    preset): `(negedge RESET_B => (Q +: 1'b0))`.  Icarus annotates an edge
    path from an SDF IOPATH with or without the edge, a level path only from
    one without (measured, tests/test_verilog.py)."""
    clk, edge = clock_edge(cell)
    data = expr.to_verilog(cell.storage["data_in" if cell.is_latch else "next_state"])
    out = list(combinational_paths(cell)) if cell.is_latch else []     # a latch's transparent data path
    for o in cell.outputs:
        sense = "+" if _stored(cell, o) else "-"
        out.append(SpecPath(clk, o, sense, edge=edge, data=data))
        for kind, pin, level in async_controls(cell):
            # a clear's arc has one Liberty group per clock level
            # (lucor/liberty/cells.py clear_states): one conditional path each
            states = [((clk, 0),), ((clk, 1),)] if kind == "clear" else [()]
            out += [SpecPath(pin, o, sense, st, edge="posedge" if level else "negedge",
                             data=f"1'b{int(kind == 'preset')}") for st in states]
    return tuple(out)


def spec_paths(cell: Cell) -> tuple:
    return sequential_paths(cell) if cell.is_sequential else combinational_paths(cell)


def _path_line(p: SpecPath) -> str:
    head = (f"({p.edge} {p.pin} => ({p.output} {p.sense}: {p.data}))" if p.edge
            else f"({p.pin} {p.sense}=> {p.output})")
    if not p.state:
        return f"    {head} = (0, 0);"
    s = dict(p.state)
    rise, fall = (cond_parameter(p.pin, p.output, s, e) for e in ("rise", "fall"))
    return f"    if ({condition(s)}) {head} = ({rise}, {fall});"


def timing_checks(cell: Cell) -> list:
    clk, edge = clock_edge(cell)
    controls = async_controls(cell)
    data = [v for v in expr.variables(expr.parse(cell.storage["data_in" if cell.is_latch else "next_state"]))]
    if cell.is_latch:           # against the closing edge; the width of the transparent phase
        return ([f"    $setuphold({_closing(edge)} {clk}, {d}, 0, 0, notifier);" for d in data]
                + [f"    $width({edge} {clk}, 0, 0, notifier);"])
    out = [f"    $setuphold({edge} {clk}, {d}, 0, 0, notifier);" for d in data]
    out += [f"    $width(posedge {clk}, 0, 0, notifier);", f"    $width(negedge {clk}, 0, 0, notifier);"]
    for _, pin, level in controls:
        release, assert_ = ("posedge", "negedge") if level == 0 else ("negedge", "posedge")
        out += [f"    $recrem({release} {pin}, {edge} {clk}, 0, 0, notifier);",
                f"    $width({assert_} {pin}, 0, 0, notifier);"]
    return out


def _ff_body(cell: Cell) -> list:
    if cell.is_latch:
        return _latch_body(cell)
    ff = cell.ff
    clk, edge = clock_edge(cell)
    iq, iqn = ff["iq"], ff.get("iqn", "IQN")
    controls = async_controls(cell)
    sens = [f"{edge} {clk}"] + [f"{'negedge' if lv == 0 else 'posedge'} {p}" for _, p, lv in controls]
    uses_iqn = any(iqn in expr.variables(expr.parse(cell.pin(o).function)) for o in cell.outputs)
    lines = [f"  reg {iq};"] + ([f"  wire {iqn} = ~{iq};"] if uses_iqn else []) + [
             "  // verilator lint_off UNUSEDSIGNAL", "  reg notifier;   // timing checks' notifier (no model effect)",
             "  // verilator lint_on UNUSEDSIGNAL",
             f"  always @({' or '.join(sens)})"]
    for kind, pin, level in controls:
        lines += [f"    if ({'~' if level == 0 else ''}{pin}) {iq} <= 1'b{0 if kind == 'clear' else 1};",
                  "    else"]
    lines.append(f"    {iq} <= {expr.to_verilog(ff['next_state'])};")
    return lines


def _latch_body(cell: Cell) -> list:
    """The latch: IQ follows data_in while the enable is active (a level-
    sensitive `always` with non-blocking assignment: Verilator -Wall accepts
    it; a blocking one is its LATCH warning, `always_latch` with `<=` its
    COMBDLY, measured)."""
    lt = cell.latch
    clk, edge = clock_edge(cell)
    data = expr.to_verilog(lt["data_in"])
    iq = lt["iq"]
    active = clk if edge == "posedge" else f"~{clk}"
    sens = sorted({clk} | set(expr.variables(expr.parse(lt["data_in"]))))
    return [f"  reg {iq};", "  // verilator lint_off UNUSEDSIGNAL",
            "  reg notifier;   // timing checks' notifier (no model effect)", "  // verilator lint_on UNUSEDSIGNAL",
            f"  always @({' or '.join(sens)})", f"    if ({active}) {iq} <= {data};"]


def module_text(cell: Cell) -> str:
    """The Verilog model of one cell."""
    paths = spec_paths(cell)
    lines = [f"// {cell.name}: generated by lucor.verilog.models from lucor/cells/table.py",
             "`celldefine", f"module {cell.name} ({', '.join(p.name for p in cell.pins)});"]
    lines += [f"  {p.direction} {p.name};" for p in cell.pins]
    params = [cond_parameter(p.pin, p.output, dict(p.state), e) for p in paths if p.state for e in ("rise", "fall")]
    if params:
        lines += ["  // state-dependent path delays (ns), set from the SDF's COND entries",
                  "  // verilator lint_off UNUSEDPARAM"]
        lines += [f"  parameter real {n} = 0.0;" for n in params]
        lines.append("  // verilator lint_on UNUSEDPARAM")
    if cell.is_sequential:
        lines += _ff_body(cell)
    for o in cell.outputs:
        lines.append(f"  assign {o} = {expr.to_verilog(cell.pin(o).function)};")
    lines += ["  // verilator lint_off SPECIFYIGN", "  specify"]
    lines += [_path_line(p) for p in paths]
    if cell.is_sequential:
        lines += timing_checks(cell)
    lines += ["  endspecify", "  // verilator lint_on SPECIFYIGN", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def library_text(cells=None, corner: str = "") -> str:
    cells = list(cells or CELLS.values())
    head = [f"// Lucor cell models{f' ({corner})' if corner else ''}: functions and timing arcs from the cell table;",
            "// path delays and timing-check limits are 0 until an SDF (OpenSTA write_sdf) sets them.",
            TIMESCALE, ""]
    return "\n".join(head) + "\n".join(module_text(c) for c in cells)


def write_library(path: Path, cells=None, corner: str = "") -> Path:
    """Write the models (atomically: a temporary file, then rename)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = library_text(cells, corner)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path
