"""Per-deck start-up CPU of ngspice with the full, the family-trimmed and the
fully trimmed model include.

Runs trivial decks -- leakage operating points, nearly all of whose time is
reading the models: lucor_inv_1 (lucor/characterise/leakage.py states_deck)
at tt, ss, ff and a tt_mm Monte Carlo sample (its seed file), the
flip-flop's leakage op (lucor/characterise/sequential.py leakage_deck) and
lucor_inv_1 on the kit's own netlist (pfet_01v8_hvt) at tt -- N times each
way, the three ways alternating, straight through `ngspice -b` with Lucor's
.spiceinit (no cache).  The three ways: `full` (the
section as written, Deck.full_models), `families` (lucor.sim.trim's first
stage alone, trim_families: what the runner did before its second stage) and
`trimmed` (trim_deck, as the runner runs a deck now: the bins and kit files
no device of the deck uses dropped too).  Prints the median user + system
CPU per run of the ngspice child (getrusage: what /usr/bin/time reports, at
microseconds rather than its 10 ms print) and checks that the three echo the
same values.

    taskset -c 2-5 python3 scripts/trim_startup.py [--runs 20]"""
from __future__ import annotations

import argparse
import os
import platform
import resource
import shutil
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lucor.sim.runner import SPICEINIT, Deck  # noqa: E402
from lucor.sim.trim import trim_deck, trim_families  # noqa: E402

WAYS = ("full", "families", "trimmed")


def _child_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run_once(text: str, work: Path) -> tuple:
    """(user + system CPU seconds, LUCOR lines) of one ngspice batch run."""
    (work / "deck.sp").write_text(text)
    c0 = _child_cpu()
    out = subprocess.run([shutil.which("ngspice"), "-b", "deck.sp"], cwd=work, capture_output=True, text=True,
                         timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    cpu = _child_cpu() - c0
    if out.returncode:
        raise RuntimeError(f"ngspice exited with {out.returncode}: {out.stderr[-500:]}")
    return cpu, tuple(x for x in out.stdout.splitlines() if x.startswith("LUCOR "))


def probe(deck: Deck, runs: int) -> dict:
    work = Path(tempfile.mkdtemp(prefix="lucor-startup-"))
    (work / ".spiceinit").write_text(SPICEINIT)
    texts = {"full": deck.text, "families": trim_families(deck).text, "trimmed": trim_deck(deck).text}
    cpus, echoed = {k: [] for k in texts}, {}
    for _ in range(runs):
        for k, text in texts.items():
            cpu, lines = run_once(text, work)
            cpus[k].append(cpu)
            if echoed.setdefault(k, lines) != lines:
                raise RuntimeError(f"{deck.name} {k}: two runs echoed different values: {echoed[k]} then {lines}")
    shutil.rmtree(work, ignore_errors=True)
    if len(set(echoed.values())) != 1 or not echoed["full"]:
        raise RuntimeError(f"{deck.name}: the three ways echo differently: {echoed}")
    return {k: statistics.median(v) for k, v in cpus.items()}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--runs", type=int, default=20)
    args = ap.parse_args(argv)
    from lucor.cells.table import CELLS
    from lucor.characterise.flow import make_env
    from lucor.characterise.leakage import states_deck
    from lucor.characterise.sequential import leakage_deck
    from lucor.correlate.montecarlo import BASE_SEED, sample_setup
    from lucor.gates.shipped import KitSetup
    from lucor.kit import read_corner
    envs = {c: make_env(read_corner(c)) for c in ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")}
    tt = envs["tt_025C_1v80"]
    inv = CELLS["lucor_inv_1"]
    kit = KitSetup(tt.corner, tt.models, {}, tt.numerics, tt.edge, tt.check)
    # tt_mm as Lucor runs it: a Monte Carlo sample's seed file (without a
    # seed ngspice draws a new mismatch sample on every run)
    decks = [(f"inverter leakage op, {c}", states_deck(e, inv, tag="startup")) for c, e in envs.items()]
    decks += [("inverter leakage op, tt_mm seed file", states_deck(sample_setup(tt, BASE_SEED), inv, tag="startup")),
              ("flip-flop leakage op, tt", leakage_deck(tt, tag="startup")),
              ("inverter leakage op on the kit's netlist, tt", states_deck(kit, inv, tag="startup kit"))]
    print(f"{platform.node()}: {os.cpu_count()} cores, load average {os.getloadavg()[0]:.1f} at the start; "
          f"{args.runs} runs each way, alternating\n")
    print("| deck | median CPU per deck (user + sys), full / families / trimmed (s) "
          "| trimmed vs families |\n|---|---:|---:|")
    for name, deck in decks:
        m = probe(deck, args.runs)
        print(f"| {name} | {m['full']:.3f} / {m['families']:.3f} / {m['trimmed']:.3f} "
              f"| -{m['families'] - m['trimmed']:.3f} s ({1 - m['trimmed'] / m['families']:.0%}) |", flush=True)
    print(f"\nload average {os.getloadavg()[0]:.1f} at the end")
    return 0


if __name__ == "__main__":
    sys.exit(main())
