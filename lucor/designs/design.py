"""The thesis's pipeline as a netlist: launching DFF -> N inverters, each
loaded fan-out-of-2 (the next stage plus one dummy inverter) -> capturing
DFF, one clock; and a SPEF with a small RC star on every net.

With the reset flip-flop (dff = lucor_dfrtp_1) both flip-flops' RESET_B
share one net `rst_n`: driven by a TIEHI (reset = "tie", top rpipe<N>: the
clear never asserts, as Yosys's hilomap would tie it) or by an input port
(reset = "port", top rstpipe<N>: OpenSTA times the clear arc RESET_B->Q
of the launching flip-flop into the path and the recovery/removal checks
of both flip-flops' RESET_B).

Wire parasitics (SPEF): every net is a star -- driver pin, R_PIN_OHM to one
centre node carrying C_NET_FF, R_PIN_OHM from it to each load pin.  Values:
a fan-out-of-2 net between neighbouring hd cells runs ~5-10 um on li1/met1;
at ~0.1 fF/um that is ~1 fF, and at li1's 12.8 ohm/sq over a few squares
per branch ~10-30 ohm.  Small on purpose: the check is of the cells, and the
SPEF is there so OpenSTA's parasitic path (read_spef, the reduced load in
delay calculation, the RC written by write_path_spice) is exercised.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..cells.table import get_cell, instance_line
from ..characterise.sequential import clear_pin

C_NET_FF = 1.0
R_PIN_OHM = 20.0


class DesignError(ValueError):
    """A generated design asked for with parts that do not fit; names them."""


RESET_KINDS = (None, "tie", "port")
RESET_NET = "rst_n"
TIE_CELL = "lucor_tiehi_1"
RESET_TOPS = {None: "pipe", "tie": "rpipe", "port": "rstpipe"}


@dataclass(frozen=True)
class Pipeline:
    n: int                       # inverters between the flip-flops
    inv: str = "lucor_inv_1"
    dff: str = "lucor_dfxtp_1"
    reset: str | None = None     # RESET_KINDS: how the flip-flops' clear pin is driven

    def __post_init__(self):
        clear = clear_pin(get_cell(self.dff))
        if self.reset not in RESET_KINDS or (self.reset is None) != (clear is None):
            raise DesignError(f"pipeline of {self.dff}: reset {self.reset!r} (its clear pin: {clear}); "
                             f"a cell with a clear needs one of {RESET_KINDS[1:]}, one without none")

    @property
    def top(self) -> str:
        return f"{RESET_TOPS[self.reset]}{self.n}"

    @property
    def clear(self) -> str | None:
        """The flip-flops' clear pin (None: no reset)."""
        return clear_pin(get_cell(self.dff))

    def ports(self) -> tuple:
        """(inputs, outputs)."""
        return ("clk", "d_in") + ((RESET_NET,) if self.reset == "port" else ()), ("q_out",)

    def stages(self) -> list:
        """Instances on the data path in order, with (input pin, output pin)."""
        out = [("u_l", "CLK", "Q")]
        out += [(f"u_s{k}", "A", "Y") for k in range(1, self.n + 1)]
        return out

    def nets(self) -> dict:
        """net -> (driver 'inst:pin', [load 'inst:pin', ...]); primary ports as 'port'."""
        nets = {"clk": ("clk", ["u_l:CLK", "u_c:CLK"]), "d_in": ("d_in", ["u_l:D"])}
        if self.reset:
            drv = RESET_NET if self.reset == "port" else "u_t:HI"
            nets[RESET_NET] = (drv, [f"u_l:{self.clear}", f"u_c:{self.clear}"])
        nets["n0"] = ("u_l:Q", ["u_s1:A"])
        for k in range(1, self.n + 1):
            nxt = f"u_s{k + 1}:A" if k < self.n else "u_c:D"
            nets[f"n{k}"] = (f"u_s{k}:Y", [nxt, f"u_d{k}:A"])
        nets["q_out"] = ("u_c:Q", ["q_out"])
        return nets

    def instances(self) -> list:
        """(cell, instance, {pin: net}) in netlist order."""
        rst = {self.clear: RESET_NET} if self.reset else {}
        out = [(TIE_CELL, "u_t", {"HI": RESET_NET})] if self.reset == "tie" else []
        out.append((self.dff, "u_l", {"D": "d_in", "CLK": "clk", **rst, "Q": "n0"}))
        for k in range(1, self.n + 1):
            out.append((self.inv, f"u_s{k}", {"A": f"n{k - 1}", "Y": f"n{k}"}))
            out.append((self.inv, f"u_d{k}", {"A": f"n{k}", "Y": f"dm{k}"}))
        out.append((self.dff, "u_c", {"D": f"n{self.n}", "CLK": "clk", **rst, "Q": "q_out"}))
        return out

    def spice_instances(self) -> str:
        return "\n".join(instance_line(cell, name, conns) for cell, name, conns in self.instances())

    def verilog(self) -> str:
        wires = [f"n{k}" for k in range(self.n + 1)] + [f"dm{k}" for k in range(1, self.n + 1)]
        wires += [RESET_NET] if self.reset == "tie" else []
        ins, outs = self.ports()
        reset = {"tie": f", {RESET_NET} tied high by {TIE_CELL}", "port": f", {RESET_NET} from a port"}
        return structural_verilog(f"Lucor pipeline: {self.dff} -> {self.n} x {self.inv} (fan-out 2) -> {self.dff}"
                                  + reset.get(self.reset, ""), self.top, (ins, outs), wires, self.instances())

    def spef(self) -> str:
        return star_spef(self.top, "lucor.designs.design", self.ports(), self.nets(),
                         {inst: cell for cell, inst, _ in self.instances()})


def structural_verilog(comment: str, top: str, ports: tuple, wires: list, instances: list) -> str:
    """The Verilog netlist of a generated design: `ports` (inputs, outputs),
    `instances` [(cell, inst, {pin: net})]; a `u_d*` instance is marked a
    dummy load."""
    ins, outs = ports
    lines = [f"// {comment}", f"module {top} ({', '.join(ins + outs)});",
             f"  input {', '.join(ins)};", f"  output {', '.join(outs)};", f"  wire {', '.join(wires)};"]
    for cell, name, conns in instances:
        dummy = "     // dummy load" if name.startswith("u_d") else ""
        lines.append(f"  {cell} {name} ({', '.join(f'.{p}({n})' for p, n in conns.items())});{dummy}")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def star_spef(top: str, program: str, ports: tuple, nets: dict, cells: dict) -> str:
    """The SPEF of a generated design: every net of `nets` (net -> (driver,
    [loads]), pins 'inst:PIN', ports by name) a star of R_PIN_OHM branches
    around C_NET_FF; `cells` inst -> cell; `ports` (inputs, outputs)."""
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{top}"', '*DATE "lucor"', '*VENDOR "Lucor"',
             f'*PROGRAM "{program}"', '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
             "*PORTS"] + [f"{p} I" for p in ports[0]] + [f"{p} O" for p in ports[1]] + [""]

    def conn(p, drives):
        if ":" not in p:
            return f"*P {p} {'I' if drives else 'O'}"
        inst = p.split(":")[0]
        return f"*I {p} {'O' if drives else 'I'} *D {cells[inst]}"

    # wire cap of the unloaded dummy outputs is left out: they drive nothing
    for net, (drv, loads) in nets.items():
        total = C_NET_FF
        lines += [f"*D_NET {net} {total:g}", "*CONN", conn(drv, True)] + [conn(p, False) for p in loads]
        lines += ["*CAP", f"1 {net}:1 {C_NET_FF:g}", "*RES", f"1 {drv} {net}:1 {R_PIN_OHM:g}"]
        lines += [f"{i} {net}:1 {p} {R_PIN_OHM:g}" for i, p in enumerate(loads, start=2)]
        lines += ["*END", ""]
    return "\n".join(lines)
