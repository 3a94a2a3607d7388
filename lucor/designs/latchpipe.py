"""A latch-based pipeline, as a design team uses a positive-level latch: the
launching flip-flop, A inverters (fan-out 2, as the pipelines'), the latch,
B inverters (fan-out 2), the capturing flip-flop; one clock.  The latch's
enable is the inverted clock (one INV x1 on the clock net, `clkb`): it is
transparent while the clock is low, so data launched at a rising edge waits
at the closed latch until the clock falls (the latch launches: GATE->Q) or,
with a short high phase, arrives while it is open and passes through it
(D->Q, time borrowing).  Top `lpipe<A>_<B>`.

Instances: u_l (launching flip-flop), u_a1..u_aA and their dummy loads
u_da<k>, u_m (the latch), u_b1..u_bB and u_db<k>, u_c (capturing
flip-flop), u_ck (the clock inverter).  Nets: n0 (u_l Q), a<k>, m (u_m Q),
b<k>, clkb.  Wire parasitics: the pipelines' star rule (design.py).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..cells.table import get_cell, instance_line
from .design import DesignError, star_spef, structural_verilog

LATCH = "lucor_dlxtp_1"
CLOCK_INV = "lucor_inv_1"


@dataclass(frozen=True)
class LatchPipeline:
    before: int                  # inverters between the launching flip-flop and the latch's D
    after: int                   # inverters between the latch's Q and the capturing flip-flop's D
    inv: str = "lucor_inv_1"
    dff: str = "lucor_dfxtp_1"
    latch: str = LATCH

    def __post_init__(self):
        if not get_cell(self.latch).is_latch or get_cell(self.dff).ff is None:
            raise DesignError(f"latch pipeline: {self.latch} must be a latch and {self.dff} a flip-flop")
        if self.before < 1 or self.after < 1:
            raise DesignError(f"latch pipeline: {self.before} inverters before and {self.after} after the latch; "
                              "at least one each")

    @property
    def n(self) -> int:
        """Inverters on the path through the latch (before + after)."""
        return self.before + self.after

    @property
    def top(self) -> str:
        return f"lpipe{self.before}_{self.after}"

    def ports(self) -> tuple:
        """(inputs, outputs)."""
        return ("clk", "d_in"), ("q_out",)

    def _pins(self) -> tuple:
        lt = get_cell(self.latch).latch
        return lt["data_in"], lt["enable"]

    def launch_stages(self) -> list:
        """(inst, from, to) of the path the latch launches: the clock
        inverter, GATE->Q, the inverters after it."""
        d, g = self._pins()
        return [("u_ck", "A", "Y"), ("u_m", g, "Q")] + [(f"u_b{k}", "A", "Y") for k in range(1, self.after + 1)]

    def borrow_stages(self) -> list:
        """(inst, from, to) of the path through the open latch: CLK->Q, the
        inverters before, D->Q, the inverters after."""
        d, g = self._pins()
        return ([("u_l", "CLK", "Q")] + [(f"u_a{k}", "A", "Y") for k in range(1, self.before + 1)]
                + [("u_m", d, "Q")] + [(f"u_b{k}", "A", "Y") for k in range(1, self.after + 1)])

    def nets(self) -> dict:
        """net -> (driver 'inst:pin', [load 'inst:pin', ...]); primary ports as 'port'."""
        d, g = self._pins()
        nets = {"clk": ("clk", ["u_l:CLK", "u_c:CLK", "u_ck:A"]), "clkb": ("u_ck:Y", [f"u_m:{g}"]),
                "d_in": ("d_in", ["u_l:D"]), "n0": ("u_l:Q", ["u_a1:A"])}
        for k in range(1, self.before + 1):
            nxt = f"u_a{k + 1}:A" if k < self.before else f"u_m:{d}"
            nets[f"a{k}"] = (f"u_a{k}:Y", [nxt, f"u_da{k}:A"])
        nets["m"] = ("u_m:Q", ["u_b1:A"])
        for k in range(1, self.after + 1):
            nxt = f"u_b{k + 1}:A" if k < self.after else "u_c:D"
            nets[f"b{k}"] = (f"u_b{k}:Y", [nxt, f"u_db{k}:A"])
        nets["q_out"] = ("u_c:Q", ["q_out"])
        return nets

    def instances(self) -> list:
        """(cell, instance, {pin: net}) in netlist order."""
        d, g = self._pins()
        out = [(self.dff, "u_l", {"D": "d_in", "CLK": "clk", "Q": "n0"}),
               (CLOCK_INV, "u_ck", {"A": "clk", "Y": "clkb"})]
        prev = "n0"
        for k in range(1, self.before + 1):
            out.append((self.inv, f"u_a{k}", {"A": prev, "Y": f"a{k}"}))
            out.append((self.inv, f"u_da{k}", {"A": f"a{k}", "Y": f"dma{k}"}))
            prev = f"a{k}"
        out.append((self.latch, "u_m", {d: prev, g: "clkb", "Q": "m"}))
        prev = "m"
        for k in range(1, self.after + 1):
            out.append((self.inv, f"u_b{k}", {"A": prev, "Y": f"b{k}"}))
            out.append((self.inv, f"u_db{k}", {"A": f"b{k}", "Y": f"dmb{k}"}))
            prev = f"b{k}"
        out.append((self.dff, "u_c", {"D": prev, "CLK": "clk", "Q": "q_out"}))
        return out

    def spice_instances(self) -> str:
        return "\n".join(instance_line(cell, name, conns) for cell, name, conns in self.instances())

    def verilog(self) -> str:
        wires = (["clkb", "n0"] + [f"a{k}" for k in range(1, self.before + 1)] + ["m"]
                 + [f"b{k}" for k in range(1, self.after + 1)]
                 + [f"dma{k}" for k in range(1, self.before + 1)] + [f"dmb{k}" for k in range(1, self.after + 1)])
        return structural_verilog(
            f"Lucor latch pipeline: {self.dff} -> {self.before} x {self.inv} (fan-out 2) -> {self.latch} (enable: "
            f"the clock inverted by {CLOCK_INV}) -> {self.after} x {self.inv} (fan-out 2) -> {self.dff}",
            self.top, self.ports(), wires, self.instances())

    def spef(self) -> str:
        return star_spef(self.top, "lucor.designs.latchpipe", self.ports(), self.nets(),
                         {inst: cell for cell, inst, _ in self.instances()})
