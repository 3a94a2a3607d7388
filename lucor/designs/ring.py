"""Ring oscillators as the shuttle builds them: the enable NAND (A in the
loop, EN the enable) followed by an even number of inverters, closed.

Two netlists per ring:
* `spice_instances()` -- the closed loop for ngspice (net r{L-1} drives the
  NAND's A);
* `verilog_cut()` -- the loop cut for OpenSTA at that same net: the NAND's A
  is driven by the port `loop_in`, and the last inverter drives the port
  `loop_out` plus `u_brk`, a second enable NAND whose A pin is the load the
  cut net really carries (its output is left open).  A rising edge entering
  at `loop_in` returns at `loop_out` falling after one lap, and vice versa.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..cells.table import instance_line


@dataclass(frozen=True)
class Ring:
    stages: int                       # odd: the NAND plus stages-1 inverters
    fanout: int = 1                   # 2: every inverter output also drives a dummy inverter
    inv: str = "lucor_inv_1"
    nand: str = "lucor_ennand_1"

    def __post_init__(self):
        if self.stages % 2 == 0 or self.stages < 3:
            raise ValueError(f"a ring needs an odd number of stages >= 3, not {self.stages}")

    @property
    def name(self) -> str:
        return f"ring{self.stages}" + ("_fo2" if self.fanout == 2 else "")

    @property
    def last(self) -> str:
        return f"r{self.stages - 1}"

    def _insts(self, loop_in: str):
        out = [(self.nand, "u0", {"A": loop_in, "EN": "en", "Y": "r0"})]
        for k in range(1, self.stages):
            out.append((self.inv, f"u{k}", {"A": f"r{k - 1}", "Y": f"r{k}"}))
            if self.fanout == 2:
                out.append((self.inv, f"ud{k}", {"A": f"r{k}", "Y": f"rd{k}"}))
        return out

    def verilog_cut(self) -> str:
        insts = self._insts("loop_in")
        insts.append((self.nand, "u_brk", {"A": self.last, "EN": "en", "Y": "brk_y"}))
        nets = sorted({n for _, _, c in insts for n in c.values()} - {"loop_in", "en", self.last})
        lines = [f"// Lucor ring oscillator {self.name}, loop cut at {self.last} -> u0/A (lucor.designs.ring)",
                 f"module {self.name} (en, loop_in, loop_out);", "  input en, loop_in;", "  output loop_out;",
                 f"  wire {self.last}, {', '.join(nets)};", f"  assign loop_out = {self.last};"]
        for cell, name, conns in insts:
            lines.append(f"  {cell} {name} ({', '.join(f'.{p}({n})' for p, n in conns.items())});")
        lines += ["endmodule", ""]
        return "\n".join(lines)

    def spice_instances(self) -> str:
        return "\n".join(instance_line(cell, name, conns) for cell, name, conns in self._insts(self.last))

    def disabled_values(self) -> dict:
        """Net values with EN low: the NAND output high, inverters alternate."""
        return {f"r{k}": (k + 1) % 2 for k in range(self.stages)}


RINGS = (Ring(5), Ring(11), Ring(21), Ring(51), Ring(11, fanout=2))
