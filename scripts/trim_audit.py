"""Wide proof that trimmed model includes (lucor/sim/trim.py) move no value.

Runs a sample of every deck family twice in a fresh cache -- once as the
runner runs it (of models_fet.spice only the device families the deck uses
and of those only the bins its devices can take; of the section's other kit
files only those defining something the deck or a kept file uses), once with
the full model files (Deck.full_models) -- and compares
every value each deck returns (echoed LUCOR lines, and the reference
family's Python measurement) for exact equality, i.e. to the last printed
digit.  Families that only exist inside a correlation flow (path, ring,
block leakage, dynamic power, playback) run through that flow with a small sample and
an executor that runs each deck both ways.  Also prints what the trimmed
include kept (fet bins and kit files, median per deck), ngspice's analysis
time and the wall time per deck both ways.

    taskset -c 2-5 python3 scripts/trim_audit.py [--jobs 4] [--out FILE.md]

Exit status 1 if any value differs."""
from __future__ import annotations

import argparse
import os
import concurrent.futures as cf
import dataclasses
import re
import statistics
import sys
import tempfile
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lucor.sim.runner import run_deck_cached, run_decks  # noqa: E402
from lucor.sim.trim import trim_deck  # noqa: E402

LIB = ROOT / "samples" / "lucor_tt_025C_1v80.lib"
HEAD = """# Trimmed model includes: no value moves

Written by `make trim-audit` (scripts/trim_audit.py): every deck below ran twice in a fresh
cache, with its model include trimmed (lucor/sim/trim.py, as every run does: the fet families
the deck uses, of them the bins its devices can take, and the section's kit files it or a kept
file uses) and with the full model files (48 bins in each fet family it uses, 12 kit files
of the section); "values compared" counts every value the deck returned, compared for exact
equality (the last printed digit).  Wall and ngspice times are of a shared machine.

"""


class AuditExecutor(cf.Executor):
    """Submits every deck of `run_decks` twice to `inner`: as the runner
    runs it, and with the full model files; the caller gets the first."""

    def __init__(self, inner: cf.Executor):
        self.inner, self.family, self.pairs = inner, "", []
        self._lock = threading.Lock()

    def submit(self, fn, *args, **kwargs):
        if fn is not run_deck_cached:
            return self.inner.submit(fn, *args, **kwargs)
        deck, digest, cache = args
        cut = self.inner.submit(run_deck_cached, deck, None, cache)
        full = self.inner.submit(run_deck_cached, dataclasses.replace(deck, full_models=True), None, cache)
        with self._lock:
            self.pairs.append((self.family, deck.name, cut, full, kept(deck)))
        return cut

    def shutdown(self, wait=True, *, cancel_futures=False):
        pass


def kept(deck) -> tuple:
    """(fet bins, kit files) the deck's trimmed include holds, followed
    through a seed file into its section."""
    todo = re.findall(r"(?m)^\.include \"?(\S+/models/[^\s\"]+\.inc)", trim_deck(deck).text)
    bins = files = 0
    while todo:
        text = Path(todo.pop()).read_text()
        for line in text.splitlines():
            if not line.startswith(".include"):
                continue
            path = line.split()[1].strip('"')
            if "/models/models_fet." in path:
                bins += len(re.findall(r"(?m)^\.model\s+\S+\.\d+\s", Path(path).read_text()))
            elif "/models/" in path:
                todo.append(path)
            else:
                files += 1
    return bins, files


def direct_decks(env, ss, ff) -> dict:
    """family -> decks, built by each family's own builder."""
    from lucor.cells.table import CELLS
    from lucor.characterise import sequential as seq
    from lucor.characterise.combinational import arc_deck, hidden_deck, hidden_states
    from lucor.characterise.common import combinational_arcs
    from lucor.characterise.leakage import states_deck
    from lucor.characterise.tie import restore_deck
    from lucor.correlate.mcpaths import copies_deck
    from lucor.correlate.montecarlo import fo4_deck, sample_setup
    from lucor.gates.shipped import KitSetup
    from lucor.reference.deck import arc_decks, clkq_decks
    tg = env.corner.transition_grid
    pts = [(tg[0], 0.0005), (tg[3], 0.004), (tg[-1], 0.05)]
    cells = [CELLS[n] for n in ("lucor_inv_1", "lucor_nand2_2", "lucor_aoi21_1", "lucor_mux2_1")]
    arcs = [a for c in cells for a in combinational_arcs(c)]
    out = {"arc point (tran_point.sp), tt": [arc_deck(env, a, pts, tag="audit") for a in arcs],
           "arc point, ss and ff": [arc_deck(e, a, pts[:2], tag="audit") for e in (ss, ff) for a in arcs[:3]],
           "hidden power": [hidden_deck(env, c, p, s, tg, 0.004, tag="audit")
                            for c in cells for p, s in hidden_states(c)][:6],
           "leakage op": [states_deck(e, c, tag="audit") for e in (env, ss, ff) for c in cells],
           "tie cell restore": [restore_deck(env, CELLS[n], [0.0005, 0.05], tag="audit")
                                for n in ("lucor_tiehi_1", "lucor_tielo_1")],
           "DFF CLK->Q": [seq.clkq_deck(env, new, pts, tag="audit") for new in (1, 0)],
           "DFF leakage op, D charge": [seq.leakage_deck(env, tag="audit"), seq.d_charge_deck(env, tg[3])],
           "DFF setup/hold edge": [seq.edge_deck(e, mode, new, tg[3], tg[3], 0.005, x)
                                   for e in (env, ss) for mode, new, x in
                                   (("setup", 1, 0.5), ("setup", 0, 0.06), ("hold", 1, -0.02))],
           "reference family": [r.deck for r in arc_decks(env.corner, env.models, "lucor_nand2_1", "A", "Y",
                                                          {"B": 1}, pts)]
           + [r.deck for r in clkq_decks(env.corner, env.models, pts[:2])],
           "Monte Carlo FO4 (tt_mm, seeds)": [fo4_deck(sample_setup(env, s), f"audit seed {s}")
                                              for s in (20261216, 20261217)],
           "Monte Carlo setup edge (tt_mm)": [seq.edge_deck(sample_setup(env, 20261216), "setup", 1,
                                                            tg[3], tg[3], 0.005, 0.06)],
           "Monte Carlo FO4 and setup edge (ss_mm)": [fo4_deck(sample_setup(ss, 20261216), "audit ss seed"),
                                                      seq.edge_deck(sample_setup(ss, 20261216), "setup", 1,
                                                                    tg[3], tg[3], 0.005, 0.06)],
           "Monte Carlo copies (mc_copies.sp; tt_mm, ff_mm)": [copies_deck(e, 20261218, 8) for e in (env, ff)],
           "latch D->Q, reset flip-flop clear (CLK->Q decks)": [
               arc_deck(env, combinational_arcs(CELLS["lucor_dlxtp_1"])[0], pts[:2], tag="audit"),
               seq.clkq_deck(env, 0, pts[:2], cell=CELLS["lucor_dfrtp_1"], tag="audit", clear=True)]}
    kit = KitSetup(env.corner, env.models, {}, env.numerics, env.edge, env.check)
    out["shipped: kit netlist (pfet_01v8_hvt)"] = [
        arc_deck(kit, a, pts, tag="audit kit") for a in combinational_arcs(CELLS["lucor_inv_1"])
        + combinational_arcs(CELLS["lucor_nand2_1"])] + [states_deck(kit, CELLS["lucor_nand2_1"], tag="audit kit")]
    return out


def flows(env, ex, cache, work: Path) -> None:
    """The families that live inside a correlation flow, on small samples."""
    from lucor.correlate.blockleak import run_block_leakage
    from lucor.correlate.dynpower import run_dynamic_power
    from lucor.correlate.paths import run_paths
    from lucor.correlate.playback import pipeline_design, run_playback
    from lucor.correlate.ring import run_rings
    from lucor.designs.ring import RINGS
    libs = [str(LIB)]
    steps = (("path deck", lambda: run_paths(env, libs, work / "paths", ex, cache, ns=(2, 4))),
             ("ring", lambda: run_rings(env, libs, work / "ring", ex, cache, rings=RINGS[:2])),
             ("block leakage op", lambda: run_block_leakage(env, libs, work / "block", ex, cache, n_random=3)),
             ("dynamic power", lambda: run_dynamic_power(env, libs, work / "power", ex, cache,
                                                         periods=(2.0,), activities=(0.5, 1.0))),
             ("playback (SDF vs ngspice)", lambda: run_playback(env, libs, [pipeline_design(2)],
                                                                work / "playback", ex)))
    for family, run in steps:
        ex.family = family
        run()


def compare(pairs) -> tuple:
    """(markdown rows, number of decks whose values differ)."""
    fams: dict = {}
    for family, name, cut, full, keep in pairs:
        a, b = cut.result(), full.result()
        f = fams.setdefault(family, dict(decks=0, values=0, differ=[], wall=[], sim=[], kept=[]))
        f["kept"].append(keep)
        f["decks"] += 1
        f["values"] += sum(len(v) for v in a.values.values())
        if a.values != b.values or a.cached or b.cached:
            f["differ"].append(name)
        f["wall"].append((a.wall_time, b.wall_time))
        f["sim"].append((a.sim_time, b.sim_time))
    rows = ["| family | decks | values compared | decks differing | kept: fet bins, kit files (median) "
            "| median wall per deck, trimmed / full (s) | ngspice analysis, trimmed / full (s) |",
            "|---|---:|---:|---:|---:|---|---|"]
    for family, f in fams.items():
        rows.append(f"| {family} | {f['decks']} | {f['values']} | {len(f['differ'])} "
                    f"| {statistics.median(k[0] for k in f['kept']):g}, {statistics.median(k[1] for k in f['kept']):g} "
                    f"| {statistics.median(w[0] for w in f['wall']):.2f} / "
                    f"{statistics.median(w[1] for w in f['wall']):.2f} "
                    f"| {sum(s[0] for s in f['sim']):.1f} / {sum(s[1] for s in f['sim']):.1f} |")
        rows += [f"|   differs: {n} | | | | | | |" for n in f["differ"]]
    return rows, sum(len(f["differ"]) for f in fams.values())


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--out", help="write the table (markdown) here too")
    args = ap.parse_args(argv)
    from lucor.characterise.flow import make_env
    from lucor.kit import read_corner
    from lucor.sim.pool import DeckPool
    cache = Path(tempfile.mkdtemp(prefix="lucor-trim-audit-"))
    os.environ["LUCOR_CACHE"] = str(cache)       # flows that run on the default cache
    env = make_env(cache=cache)
    ss, ff = (make_env(read_corner(c), cache=cache) for c in ("ss_100C_1v60", "ff_n40C_1v95"))
    t0 = time.perf_counter()
    with DeckPool(args.jobs) as pool:
        ex = AuditExecutor(pool)
        for family, decks in direct_decks(env, ss, ff).items():
            ex.family = family
            run_decks(decks, ex, cache)
        flows(env, ex, cache, cache / "flows")
        rows, bad = compare(ex.pairs)
    text = HEAD + "\n".join(rows) + (f"\n\n{len(ex.pairs)} decks, each run trimmed and full in a fresh cache; "
                              f"{bad} with any value differing; wall {time.perf_counter() - t0:.0f} s "
                              f"on {args.jobs} workers.\n")
    print(text)
    if args.out:
        Path(args.out).write_text(text)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
