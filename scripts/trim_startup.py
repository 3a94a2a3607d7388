"""Per-deck start-up of ngspice with the full and the trimmed model include.

Runs a trivial deck -- the leakage operating point of lucor_inv_1
(lucor/characterise/leakage.py states_deck; nearly all of its time is
reading the models) -- N times each way, alternating, for the sections tt,
ss, ff and a tt_mm Monte Carlo sample (its seed file), straight through
`ngspice -b` with Lucor's .spiceinit (no cache); prints the median wall and
CPU time per run, and checks the echoed values of both are equal.  CPU time (the ngspice child's user + system)
moves less with the machine's load than wall time.

    taskset -c 2-7 python3 scripts/trim_startup.py [--runs 20]"""
from __future__ import annotations

import argparse
import resource
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lucor.sim.runner import SPICEINIT, Deck  # noqa: E402
from lucor.sim.trim import trim_deck  # noqa: E402


def _child_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run_once(text: str, work: Path) -> tuple:
    """(wall seconds, CPU seconds, LUCOR lines) of one ngspice batch run."""
    (work / "deck.sp").write_text(text)
    c0, t0 = _child_cpu(), time.perf_counter()
    out = subprocess.run([shutil.which("ngspice"), "-b", "deck.sp"], cwd=work, capture_output=True,
                         text=True, timeout=120)
    wall, cpu = time.perf_counter() - t0, _child_cpu() - c0
    if out.returncode:
        raise RuntimeError(f"ngspice exited with {out.returncode}: {out.stderr[-500:]}")
    return wall, cpu, tuple(x for x in out.stdout.splitlines() if x.startswith("LUCOR "))


def probe(deck: Deck, runs: int) -> dict:
    work = Path(tempfile.mkdtemp(prefix="lucor-startup-"))
    (work / ".spiceinit").write_text(SPICEINIT)
    texts = {"full": deck.text, "trimmed": trim_deck(deck).text}
    walls, cpus, echoed = {k: [] for k in texts}, {k: [] for k in texts}, {}
    for _ in range(runs):
        for k, text in texts.items():
            wall, cpu, lines = run_once(text, work)
            walls[k].append(wall)
            cpus[k].append(cpu)
            if echoed.setdefault(k, lines) != lines:
                raise RuntimeError(f"{deck.name} {k}: two runs echoed different values: {echoed[k]} then {lines}")
    shutil.rmtree(work, ignore_errors=True)
    if echoed["full"] != echoed["trimmed"] or not echoed["full"]:
        raise RuntimeError(f"{deck.name}: trimmed and full echo differ: {echoed}")
    return {(k, w): statistics.median(v[k]) for k in texts for w, v in (("wall", walls), ("cpu", cpus))}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--runs", type=int, default=20)
    args = ap.parse_args(argv)
    from lucor.cells.table import CELLS
    from lucor.characterise.flow import make_env
    from lucor.characterise.leakage import states_deck
    from lucor.correlate.montecarlo import BASE_SEED, sample_setup
    from lucor.kit import read_corner
    envs = {c: make_env(read_corner(c)) for c in ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")}
    tt = envs["tt_025C_1v80"]
    # tt_mm as Lucor runs it: a Monte Carlo sample's seed file (without a
    # seed ngspice draws a new mismatch sample on every run)
    envs["tt_025C_1v80 tt_mm seed"] = sample_setup(tt, BASE_SEED)
    print("| corner (section) | median wall per deck, full / trimmed (s) | median CPU per deck, "
          "full / trimmed (s) | CPU saved |\n|---|---:|---:|---:|")
    for name, env in envs.items():
        m = probe(states_deck(env, CELLS["lucor_inv_1"], tag="startup"), args.runs)
        print(f"| {name} ({Path(env.models).name.split('.')[0]}) "
              f"| {m['full', 'wall']:.3f} / {m['trimmed', 'wall']:.3f} "
              f"| {m['full', 'cpu']:.3f} / {m['trimmed', 'cpu']:.3f} "
              f"| {m['full', 'cpu'] - m['trimmed', 'cpu']:.3f} s ({1 - m['trimmed', 'cpu'] / m['full', 'cpu']:.0%}) |",
              flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
