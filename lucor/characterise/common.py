"""Shared pieces of deck planning: arcs, unit conversion, ramps."""
from __future__ import annotations

from dataclasses import dataclass, field, replace
from pathlib import Path

from ..cells.table import Cell, get_cell, output_value, render_netlist, sensitising_states, when_string
from ..kit import Corner
from ..sim.numerics import CHARACTERISATION, CHECK, EDGE, Numerics


class CharacterisationError(RuntimeError):
    """A characterisation step produced no usable value (names cell/arc/point)."""


# A node counts as holding a logic level when it is within this fraction of
# VDD of the rail.  Settled CMOS nodes sit within millivolts of a rail; a
# node this far off is mid-transition or in the wrong state -- the check
# only has to tell those apart, and 0.1 VDD is far from both.
LOGIC_TOL = 0.1


def off_level(v_over_vdd: float, level: float) -> bool:
    """True if a node voltage (as a fraction of VDD) is not at `level` (0/1)."""
    return abs(v_over_vdd - level) > LOGIC_TOL


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    state: tuple            # ((side_pin, value), ...)

    @property
    def when(self) -> str:
        return when_string(dict(self.state))

    @property
    def label(self) -> str:
        w = f" when {self.when}" if self.state else ""
        return f"{self.cell} {self.pin}->{self.output}{w}"


@dataclass(frozen=True)
class SimEnv:
    """The simulation environment: everything a deck needs that is not the
    cell -- corner, models, fault overrides and numerical settings (named
    apart from setup *time*, sequential.py)."""
    corner: Corner
    models: str                       # path of the per-corner include file
    overrides: dict = field(default_factory=dict, hash=False)   # cell -> sizes (planted faults)
    # numerical settings (lucor/sim/numerics.py): characterisation decks,
    # setup/hold edge decks, and the checks' SPICE side (never the same set)
    numerics: Numerics = CHARACTERISATION
    edge: Numerics = EDGE
    check: Numerics = CHECK

    @property
    def t(self) -> float:   # seconds per Liberty time unit
        return self.corner.units.time_s

    @property
    def c(self) -> float:   # farads per Liberty capacitance unit
        return self.corner.units.cap_f

    def subckt(self, cell: Cell) -> str:
        return render_netlist(cell, self.overrides.get(cell.name))

    def cell(self, name: str) -> Cell:
        """The cell an arc names (an environment of netlists not ours --
        lucor/extract/netlist.py -- knows cells beyond the cell table)."""
        return get_cell(name)


def mismatch_env(env: SimEnv, seed: int | None) -> SimEnv:
    """The environment whose model file fixes the mismatch draw (`seed`):
    `.option seed=<seed>`, then the kit's `<section>_mm` section (mismatch
    on); `seed` None: `env` itself (the nominal models)."""
    from ..sim.runner import model_file, model_include
    if seed is None:
        return env
    cache = Path(env.models).parent.parent        # the cache the nominal models live in
    mm = model_include(f"{env.corner.model_section}_mm", cache)
    text = f"* lucor: mismatch sample, seed {seed}\n.option seed={seed}\n.include {mm}\n"
    path = model_file(f"{env.corner.model_section}_mm_seed{seed}", text, cache)
    return replace(env, models=str(path))


def combinational_arcs(cell: Cell) -> list:
    """Combinational arcs (flip-flops have none: their CLK->Q arc and
    constraints are characterised by lucor.characterise.sequential; a latch
    has its transparent D->Q arc, the enable held at its active level)."""
    arcs = []
    if cell.is_latch:
        return [Arc(cell.name, cell.data_pin, out, ((cell.clock_pin, 1),)) for out in cell.outputs]
    if cell.is_sequential:
        return arcs
    for out in cell.outputs:
        for pin in cell.inputs:
            if cell.pin(pin).clock:
                continue
            for s in sensitising_states(cell, pin, out):
                arcs.append(Arc(cell.name, pin, out, tuple(s.items())))
    return arcs


def predicted_output(cell: Cell, arc: Arc, pin_value: int) -> int:
    try:
        return output_value(cell, arc.output, {**dict(arc.state), arc.pin: pin_value})
    except ValueError as e:
        raise CharacterisationError(f"{arc.label}: {e}") from None


def fmt(x: float) -> str:
    return f"{x:.6g}"
