"""A test block of every Lucor cell for the block-leakage check.

The block (fixed seed): BLOCK_COPIES instances of every combinational cell,
a pipeline DFF -> 3 FO-2 inverters -> DFF, and two more flip-flops, wired as
a DAG -- each input pin takes a primary input or the output of an earlier
instance.  The same description gives the Verilog (for OpenSTA) and the
transistor netlist (for ngspice), and evaluates every net for a given static
state (primary inputs and the flip-flops' stored Q) from the cell table's
functions, so the SPICE operating point can be checked against it.
"""
from __future__ import annotations

import random
from dataclasses import dataclass, field

from ..cells.table import CELLS, evaluate, instance_line

BLOCK_COPIES = 3
N_INPUTS = 12
SEED = 2026


@dataclass
class Inst:
    name: str
    cell: str
    conns: dict            # pin -> net


@dataclass
class Block:
    name: str = "lucor_block"
    inputs: list = field(default_factory=list)     # primary inputs (clk last)
    insts: list = field(default_factory=list)

    @property
    def flops(self) -> list:
        return [i for i in self.insts if CELLS[i.cell].is_sequential]

    def outputs(self) -> list:
        used = {n for i in self.insts for p, n in i.conns.items() if CELLS[i.cell].pin(p).direction == "input"}
        return [n for i in self.insts for p, n in i.conns.items()
                if CELLS[i.cell].pin(p).direction == "output" and n not in used]

    def verilog(self) -> str:
        outs = self.outputs()
        internal = sorted({n for i in self.insts for n in i.conns.values()} - set(self.inputs) - set(outs))
        lines = [f"// Lucor block for the leakage check: {len(self.insts)} instances (lucor.designs.block)",
                 f"module {self.name} ({', '.join(self.inputs + outs)});",
                 f"  input {', '.join(self.inputs)};", f"  output {', '.join(outs)};",
                 f"  wire {', '.join(internal)};"]
        for i in self.insts:
            conns = ", ".join(f".{p}({n})" for p, n in i.conns.items())
            lines.append(f"  {i.cell} {i.name} ({conns});")
        lines += ["endmodule", ""]
        return "\n".join(lines)

    def spice_instances(self) -> str:
        """X lines in each cell's port order, supplies on vpwr/vgnd."""
        return "\n".join(instance_line(i.cell, i.name, i.conns) for i in self.insts)

    def evaluate(self, inputs: dict, stored: dict) -> dict:
        """Every net's logic value for primary `inputs` and flip-flop
        `stored` Q values (instance name -> 0/1)."""
        nets = dict(inputs)
        for i in self.insts:
            cell = CELLS[i.cell]
            for p in cell.outputs:
                if cell.is_sequential:
                    nets[i.conns[p]] = stored[i.name]
                else:
                    vals = {q: nets[i.conns[q]] for q in cell.inputs}
                    nets[i.conns[p]] = int(evaluate(cell.pin(p).function, vals))
        return nets


def build_block(seed: int = SEED, cells=None) -> Block:
    """`cells`: the names of the combinational cells the block instantiates
    (default every combinational cell of the table; a library of a sample
    of them: its own)."""
    rng = random.Random(seed)
    b = Block(inputs=[f"i{k}" for k in range(N_INPUTS)] + ["clk"])
    sources = list(b.inputs[:-1])          # nets a data input may take
    k = 0

    def add(cell_name, conns):
        nonlocal k
        b.insts.append(Inst(f"u{k}", cell_name, conns))
        k += 1
        return b.insts[-1]

    # flip-flops first, so their Q nets feed the logic (D is connected last)
    flops = [add("lucor_dfxtp_1", {"D": None, "CLK": "clk", "Q": f"q{j}"}) for j in range(2)]
    sources += [f"q{j}" for j in range(2)]
    comb = [c for c in CELLS.values() if not c.is_sequential and (cells is None or c.name in cells)]
    for copy in range(BLOCK_COPIES):
        for cell in comb:
            conns = {p: rng.choice(sources) for p in cell.inputs}
            out = f"n{k}"
            conns.update({p: out for p in cell.outputs})
            add(cell.name, conns)
            sources.append(out)
    # the pipeline: DFF -> 3 inverters, each fan-out 2 -> DFF
    launch = add("lucor_dfxtp_1", {"D": rng.choice(sources), "CLK": "clk", "Q": "pq0"})
    prev = "pq0"
    for s in range(1, 4):
        add("lucor_inv_1", {"A": prev, "Y": f"pn{s}"})
        add("lucor_inv_1", {"A": f"pn{s}", "Y": f"pd{s}"})       # dummy load
        prev = f"pn{s}"
    add("lucor_dfxtp_1", {"D": prev, "CLK": "clk", "Q": "pq1"})
    for f in flops:
        f.conns["D"] = rng.choice(sources[N_INPUTS + 2:])
    del launch
    return b


def block_states(block: Block, n_random: int, seed: int = SEED) -> list:
    """(inputs, stored) pairs: all zeros, all ones, then `n_random` drawn
    with a fixed seed."""
    rng = random.Random(seed + 1)
    flops = [f.name for f in block.flops]
    out = [({p: 0 for p in block.inputs}, {f: 0 for f in flops}),
           ({p: 1 for p in block.inputs}, {f: 1 for f in flops})]
    for _ in range(n_random):
        out.append(({p: rng.randint(0, 1) for p in block.inputs}, {f: rng.randint(0, 1) for f in flops}))
    return out
