"""Real-logic designs (tests/cases/realpaths/*.v, written by the project)
synthesised by Yosys onto a Lucor library, rewritten as a flat structural
netlist with scalar names, plus a SPEF of the same star rule as the
pipelines (lucor/designs/design.py: R_PIN_OHM per pin branch, C_NET_FF at the
centre).

Why Lucor writes the netlist itself (from Yosys's JSON) rather than using
Yosys's write_verilog: the SPEF must name exactly the nets OpenSTA sees, and
bus bits (`q[1]`) or Yosys's escaped names would have to be spelt the same
way in Verilog, SPEF and the SPICE deck.  Ports are scalarised (`q[1]` ->
`q_1`), internal nets are `n<bit>`, instances keep Yosys's order as `u<k>`.

Why a SPEF at all: without parasitics OpenSTA's write_path_spice joins
driver and load pins by 1e-4 ohm resistors, and ngspice's operating point
then fails on the launching flip-flop ("timestep too small", measured:
NO_SPEF in lucor/correlate/realpaths.py); the star RC gives every net a
real resistance and exercises OpenSTA's parasitic path as the pipelines do.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .design import C_NET_FF, R_PIN_OHM

CASES_DIR = Path(__file__).resolve().parents[2] / "tests" / "cases" / "realpaths"
DESIGNS = ("counter4", "lfsr8", "alu4", "mux4", "fsm")
CLOCK = "clk"


class SynthesisError(RuntimeError):
    pass


@dataclass(frozen=True)
class Netlist:
    top: str
    inputs: tuple            # scalar port names
    outputs: tuple
    instances: tuple         # ((cell, inst, ((pin, net), ...)), ...)
    directions: tuple        # ((cell, pin, "input"|"output"), ...)

    def cells(self) -> dict:
        out = {}
        for cell, _, _ in self.instances:
            out[cell] = out.get(cell, 0) + 1
        return out

    def nets(self) -> dict:
        """net -> (driver 'inst:pin' or port, [loads])."""
        dirs = {(c, p): d for c, p, d in self.directions}
        drv, loads = {}, {}
        for p in self.inputs:
            drv[p] = p
        for p in self.outputs:
            loads.setdefault(p, []).append(p)
        for cell, inst, conns in self.instances:
            for pin, net in conns:
                if dirs[(cell, pin)] == "output":
                    if net in drv:
                        raise SynthesisError(f"{self.top}: net {net} has two drivers")
                    drv[net] = f"{inst}:{pin}"
                else:
                    loads.setdefault(net, []).append(f"{inst}:{pin}")
        missing = sorted(set(loads) - set(drv))
        if missing:
            raise SynthesisError(f"{self.top}: nets without a driver: {missing}")
        return {n: (drv[n], loads.get(n, [])) for n in drv}

    def verilog(self) -> str:
        nets = sorted({n for _, _, c in self.instances for _, n in c} - set(self.inputs) - set(self.outputs),
                      key=_natural)
        lines = [f"// Lucor: {self.top} synthesised by Yosys onto a Lucor library (lucor/designs/realdesign.py)",
                 f"module {self.top} ({', '.join(self.inputs + self.outputs)});",
                 f"  input {', '.join(self.inputs)};", f"  output {', '.join(self.outputs)};"]
        if nets:
            lines.append(f"  wire {', '.join(nets)};")
        for cell, inst, conns in self.instances:
            lines.append(f"  {cell} {inst} ({', '.join(f'.{p}({n})' for p, n in conns)});")
        lines += ["endmodule", ""]
        return "\n".join(lines)

    def spef(self) -> str:
        cells = {inst: cell for cell, inst, _ in self.instances}
        lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{self.top}"', '*DATE "lucor"', '*VENDOR "Lucor"',
                 '*PROGRAM "lucor.designs.realdesign"', '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"',
                 "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
                 "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "", "*PORTS"]
        lines += [f"{p} I" for p in self.inputs] + [f"{p} O" for p in self.outputs] + [""]

        def conn(p, drives):
            if ":" not in p:
                return f"*P {p} {'I' if drives else 'O'}"
            return f"*I {p} {'O' if drives else 'I'} *D {cells[p.split(':')[0]]}"

        for net, (drv, loads) in sorted(self.nets().items(), key=lambda kv: _natural(kv[0])):
            if not loads:
                continue
            lines += [f"*D_NET {net} {C_NET_FF:g}", "*CONN", conn(drv, True)] + [conn(p, False) for p in loads]
            lines += ["*CAP", f"1 {net}:1 {C_NET_FF:g}", "*RES", f"1 {drv} {net}:1 {R_PIN_OHM:g}"]
            lines += [f"{i} {net}:1 {p} {R_PIN_OHM:g}" for i, p in enumerate(loads, start=2)]
            lines += ["*END", ""]
        return "\n".join(lines)


def _natural(s: str):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", s)]


def yosys_script(source: Path, top: str, liberty: Path, out_json: Path) -> str:
    return (f"read_verilog {source}; synth -top {top}; dfflibmap -liberty {liberty}; "
            f"abc -liberty {liberty}; opt_clean; write_json {out_json}")


def synthesise(top: str, liberty: Path, workdir: Path, source: Path | None = None) -> Netlist:
    """Yosys (`synth`, `dfflibmap`, `abc`, `opt_clean`) onto `liberty`, then
    the netlist with scalar names.  Any failure raises SynthesisError."""
    if not shutil.which("yosys"):
        raise SynthesisError("Yosys (yosys) is not on PATH")
    source = Path(source or CASES_DIR / f"{top}.v").resolve()
    work = Path(workdir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    out_json = work / f"{top}.yosys.json"
    p = subprocess.run(["yosys", "-q", "-p", yosys_script(source, top, Path(liberty).resolve(), out_json)],
                       capture_output=True, text=True, timeout=600, env=dict(os.environ, TMPDIR="/tmp"))
    if p.returncode:
        raise SynthesisError(f"yosys {top} (rc {p.returncode}):\n{(p.stdout + p.stderr)[-2000:]}")
    return from_yosys_json(json.loads(out_json.read_text()), top, liberty)


def from_yosys_json(data: dict, top: str, liberty: Path | None = None) -> Netlist:
    from ..cells.table import CELLS
    mod = data["modules"][top]
    names = {}                                        # bit -> port name
    inputs, outputs = [], []
    for pname, port in mod["ports"].items():
        bits = port["bits"]
        for i, b in enumerate(bits):
            name = pname if len(bits) == 1 else f"{pname}_{i}"
            if isinstance(b, str):
                raise SynthesisError(f"{top}: port {name} tied to constant {b}")
            if b in names:
                raise SynthesisError(f"{top}: port bit {name} is also {names[b]} (a feed-through)")
            names[b] = name
            (inputs if port["direction"] == "input" else outputs).append(name)
    insts, dirs = [], set()
    for k, (cname, c) in enumerate(mod["cells"].items()):
        if c["type"] not in CELLS:
            raise SynthesisError(f"{top}: cell {cname} is {c['type']}, not a Lucor cell")
        conns = []
        for pin, bits in c["connections"].items():
            if len(bits) != 1 or isinstance(bits[0], str):
                raise SynthesisError(f"{top}: {cname}.{pin} is {bits} (constant or bus)")
            conns.append((pin, names.get(bits[0], f"n{bits[0]}")))
            dirs.add((c["type"], pin, CELLS[c["type"]].pin(pin).direction))
        insts.append((c["type"], f"u{k}", tuple(conns)))
    return Netlist(top, tuple(inputs), tuple(outputs), tuple(insts), tuple(sorted(dirs)))
