"""Numerical settings of every deck family, in one place.

Two sets that share no value, so that a check's SPICE side never runs with
the characterisation's settings (a check with the same settings could only
prove self-consistency):

* ``CHARACTERISATION`` -- arc, hidden-power, CLK->Q, pin-charge and leakage
  decks and the Monte Carlo circuits (trapezoidal rule); ``EDGE`` -- the
  flip-flop's setup/hold decks (trapezoidal, tighter reltol, and the step
  cap EDGE_TMAX_S in lucor/characterise/sequential.py).
* ``CHECK`` -- every deck whose result is compared with a Liberty file: the
  independent reference family (lucor/reference/), pipeline paths, rings,
  block leakage and dynamic power (Gear, tighter tolerances, smaller gmin).

Every value was chosen by the refinement study (``python3 -m lucor.cli
convergence``, reports/convergence.md): each setting refined on its own --
time step / 4, gmin down to 1e-18 and 0, gmin stepping off, reltol / 10,
abstol and vntol / 10, the other integration method -- on a fixed sample of
every family; the
measured movement of every quantity is written beside the setting below and
must stay under MOVE_TIMING (delay, transition, setup/hold, period) and
MOVE_POWER (leakage, energy, power) of the quantity.  tests/test_convergence.py
reruns a fixed sample in CI and fails if anything moves more.
"""
from __future__ import annotations

from dataclasses import dataclass, replace

# Largest movement a refinement may cause, as a fraction of the value: 1/25
# of the off-grid timing bound (5 %) and of the leakage bound (5 %) less
# a margin.  Under a floor the movement is absolute: 1/25 of the 1 ps floor.
MOVE_TIMING = 0.002
MOVE_TIMING_ABS_S = 0.04e-12
MOVE_POWER = 0.01
# A level read against a threshold (Q's peak where a removal's clear still
# wins, against REMOVAL_Q_MAX = 0.1 VDD): 1/25 of that threshold, in VDD.
MOVE_LEVEL = 0.004


@dataclass(frozen=True)
class Numerics:
    name: str
    method: str             # trap | gear
    reltol: float
    abstol: float           # A
    vntol: float            # V
    gmin: float             # S, across every junction and in Newton iterations
    step_scale: float = 1.0  # multiplies every step rule of the family (0.25 in the study)
    gminsteps: int | None = None   # None: ngspice's default (gmin stepping as a fallback)
    # ngspice's truncation-error factor (None: its default, 7).  Where set it
    # is part of the family's time-step rule, so step/4 divides it by 4 too
    # (the written value is trtol * step_scale).
    trtol: float | None = None

    def options(self) -> str:
        """The deck's `.option` line."""
        return (f".option method={self.method} reltol={self.reltol:g} abstol={self.abstol:g} "
                f"vntol={self.vntol:g} gmin={self.gmin:g}"
                + (f" gminsteps={self.gminsteps}" if self.gminsteps is not None else "")
                + (f" trtol={self.trtol * self.step_scale:g}" if self.trtol is not None else ""))

    def refined(self, what: str) -> "Numerics":
        """One setting refined on its own (the refinement study's variants)."""
        if what == "step/4":
            return replace(self, step_scale=self.step_scale / 4)
        if what == "gmin 1e-18":
            return replace(self, gmin=min(self.gmin, 1e-18) if self.gmin > 1e-18 else self.gmin / 100)
        if what == "gmin 0":
            return replace(self, gmin=0.0)
        if what == "gmin stepping off":
            return replace(self, gminsteps=0)
        if what == "reltol/10":
            return replace(self, reltol=self.reltol / 10)
        if what == "abstol,vntol/10":
            return replace(self, abstol=self.abstol / 10, vntol=self.vntol / 10)
        if what == "method":
            return replace(self, method="gear" if self.method == "trap" else "trap")
        raise ValueError(f"unknown refinement {what!r}")


REFINEMENTS = ("step/4", "gmin 1e-18", "gmin 0", "gmin stepping off", "reltol/10", "abstol,vntol/10", "method")

# gmin: ngspice's default 1e-12 S puts ~1.8 pA across each reverse-biased
# junction at 1.8 V, 15x an off INV x1's real leakage (3.46 vs 0.225 pW,
# measured); at 1e-16 the leakage of every state of INV/NAND2/NOR2/MUX2 is
# within MOVE_POWER of gmin = 0 (reports/convergence.md).
# Measured worst movement of each family's sample under any one refinement,
# in units of its budget (reports/convergence.md, 1204 movements):
#   characterisation: arc tables and internal power 0.40 (Gear, mux2 A0
#   cell_rise at 0.2823 ns / 0.81 fF; 0.75 with the earlier TG-input MUX2),
#   CLK->Q 0.66 (Gear), hidden power 0.59 (Gear and step/4, mux2 S), leakage 0.53 (gmin 0, NAND2 !A&!B), Monte Carlo FO4 0.02;
#   edge (trtol 0.05, 500 ps cap): setup/hold edge decks 0.03 (Gear); the
#   thesis search at its one point: every quantity within 0.11 (t_hold, Gear)
#   -- over 28 search points t_hold still moves up to 2.5 ps (tests/unmet.toml);
#   check: reference family 0.40 (step/4), path 0.45 (step/4), ring 0.01,
#   block leakage 0.00, dynamic power 0.01.
#   The flip-flops' new deck kinds: pulse-width decks 0.02 and
#   release decks 0.02 (edge, Gear); clear-arc decks (characterisation, clock
#   low and high) 0.001 for timing, assert energies 0.10, the quiet clear
#   release energy (-1.18 fJ, a small net) 1.04 under Gear (tests/unmet.toml);
#   reference pulse/release decks 0.12 and clear-arc reference decks 0.22
#   (check, step/4); the reset pipeline's whole-design clear path 0.36 (step/4).
# Cost of step/4 against the chosen step: x3.3 .. x4.2 (edge decks x1.2 .. x1.7).
CHARACTERISATION = Numerics("characterisation", "trap", reltol=1e-4, abstol=1e-13, vntol=1e-7, gmin=1e-16)
# Setup/hold edge decks: reltol 1e-5 with the trapezoidal rule, trtol 0.05
# (ngspice's default 7 let the truncation-error control take steps that
# moved C->Q by up to 3 ps at the hold roots once the step cap was lifted),
# and a 500 ps step cap EDGE_TMAX_S that only bounds the quiet stretches
# (lucor/characterise/sequential.py, where the measured movements are).
# Measured (C->Q at T_D-C 0.5 ns, clock and data 0.122 ns, 5 fF): the
# former Gear, reltol 1e-4, 9.973 ps cap sat 0.68 % above the step/16
# value (189.58 vs 188.31 ps).
# The min_pulse_width and reset-release (recovery/removal) decks use EDGE on
# the same template; their refinement study is beside PULSE_XTOL_PS and
# RELEASE_XTOL_PS (lucor/characterise/sequential.py): widths move <= 0.17 ps,
# removal <= 0.19 ps, recovery <= 0.42 ps (0.52 ps where its resolution is 1.4 ps).
EDGE = Numerics("setup/hold edge", "trap", reltol=1e-5, abstol=1e-13, vntol=1e-7, gmin=1e-16, trtol=0.05)
CHECK = Numerics("check", "gear", reltol=1e-5, abstol=1e-14, vntol=1e-8, gmin=1e-18)
