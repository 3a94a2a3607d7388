"""Leakage power per input state and the DC truth table, from one
operating-point deck per cell that loops over every state in one session."""
from __future__ import annotations

from dataclasses import dataclass

from ..cells.table import Cell, evaluate, input_states, when_string
from ..sim.runner import Deck, render_template
from .common import CharacterisationError, SimEnv, fmt


def states_deck(env: SimEnv, cell: Cell, states: list | None = None, tag: str = "") -> Deck:
    corner = env.corner
    vdd = corner.voltage
    states = states if states is not None else list(input_states(cell))
    ports = " ".join({"VPWR": "vpwr", "VGND": "vgnd"}.get(p, f"n_{p}") for p in cell.ports)
    sources = "\n".join(f"V{p} n_{p} 0 0" for p in cell.inputs)
    blocks = []
    for i, st in enumerate(states):
        lets = [f"alter V{p} {fmt(vdd * v)}" for p, v in st.items()]
        probes = []
        lets.append("op")
        lets.append("let isup = -i(vvpwr)")
        probes.append("$&isup")
        for p in cell.inputs:
            lets.append(f"let i_{p} = -i(V{p})")
            probes.append(f"$&i_{p}")
        for o in cell.outputs:
            lets.append(f"let v_{o} = v(n_{o})")
            probes.append(f"$&v_{o}")
        blocks.append(render_template("op_state.sp", key=f"s{i}", label=when_string(st) or "-",
                                      alters="\n".join(lets),
                                      probes=" ".join(probes)))
    text = render_template("op_states.sp", title=f"{cell.name} leakage and DC truth table {tag}",
                           section=corner.model_section, models=env.models, temp=fmt(corner.temperature),
                           options=env.numerics.options(),
                           subckt=env.subckt(cell), vdd=fmt(vdd), sources=sources,
                           ports=f"{ports} {cell.name}", extra="", states="\n".join(blocks))
    n = 1 + len(cell.inputs) + len(cell.outputs)
    return Deck(name=f"{cell.name} leakage/truth-table {tag}".strip(), text=text,
                expect=tuple((f"s{i}", n) for i in range(len(states))),
                labels=tuple((f"s{i}", f"state {when_string(st)}") for i, st in enumerate(states)))


# The smallest leakage power the operating point resolves (W).  Measured
# (tt, the 100 Monte Carlo samples): the tie cells, whose devices all sit at
# zero bias (no path from VPWR to VGND), draw -2.5e-17 .. +8.6e-17 W -- the
# floating-point rest of the supply current, of either sign -- while the
# smallest real state (NAND2 !A&!B) draws 3.7e-14 W.  A state below the
# floor is written at the floor (an upper bound, never a negative or a noise
# value) and marked unresolved; a state at or below -floor is an error.
LEAK_FLOOR_W = 1e-15


@dataclass
class StateLeakage:
    state: dict
    when: str
    power: float          # Liberty leakage units
    outputs: dict         # output -> logic value from DC
    resolved: bool = True     # False: below LEAK_FLOOR_W, power is the floor (a bound)


def reduce_states(env: SimEnv, cell: Cell, result, states: list | None = None) -> list:
    corner = env.corner
    vdd = corner.voltage
    states = states if states is not None else list(input_states(cell))
    out = []
    for i, st in enumerate(states):
        vals = result[f"s{i}"]
        isup, iin = vals[0], vals[1:1 + len(cell.inputs)]
        vouts = vals[1 + len(cell.inputs):]
        # power drawn from the supply plus the inputs held at a rail
        power_w = vdd * isup + sum(vdd * st[p] * ii for p, ii in zip(cell.inputs, iin))
        logic = {}
        for o, v in zip(cell.outputs, vouts):
            frac = v / vdd
            if 0.1 < frac < 0.9:
                raise CharacterisationError(f"{cell.name} state {when_string(st)}: output {o} at "
                                            f"{v:.3f} V is not a logic level")
            logic[o] = int(frac > 0.5)
            expect = int(evaluate(cell.pin(o).function, st))
            if logic[o] != expect:
                raise CharacterisationError(
                    f"{cell.name} state {when_string(st)}: DC output {o}={logic[o]} but function "
                    f"{cell.pin(o).function!r} gives {expect}")
        if power_w <= -LEAK_FLOOR_W:
            raise CharacterisationError(f"{cell.name} state {when_string(st)}: leakage {power_w} W < 0")
        resolved = power_w >= LEAK_FLOOR_W
        out.append(StateLeakage(st, when_string(st), max(power_w, LEAK_FLOOR_W) / corner.units.leakage_w,
                                logic, resolved))
    return out
