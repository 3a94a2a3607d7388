"""The ngspice analysis time lucor_dlxtp_1 adds to `make test` on a fresh
cache: every deck of the latch that CI runs -- its characterisation in the
session fixture, its arcs in the off-grid and on-grid checks, its
direct-transient and operating-point checks (tests/test_latch.py,
tests/test_pulse_width.py) and its Monte Carlo leakage sample -- built as the
tests build them and run through the cache: a deck simulated here counts its
analysis time, a cached one the time it took when it was simulated (the
runner records both), so the sum is what a fresh cache pays.  Usage:
python3 scripts/latch_ci_cost.py [--jobs N]"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

LATCH = "lucor_dlxtp_1"


def _cost(results) -> tuple:
    return len(results), sum(r.sim_time for r in results)


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args()
    from lucor.cells.table import CELLS
    from lucor.characterise.flow import RunStats, characterise, make_env
    from lucor.correlate.montecarlo import BASE_SEED, N_SAMPLES, sample_setup, seeds
    from lucor.characterise import sequential as seq
    from lucor.sim.pool import DeckPool
    from lucor.sim.runner import run_decks
    from lucor.correlate.flipflop import pulse_checks
    from lucor.correlate.latch import check_decks
    from lucor.reference.deck import arc_decks, clkq_decks
    from lucor.gates.offgrid import off_grid_points, POINTS_PER_ARC
    from lucor.gates.ongrid import grid_sample
    from lucor.reference.op import leakage_deck
    import zlib
    rows = {}
    env = make_env()
    with DeckPool(args.jobs) as ex:
        st = RunStats()
        data = characterise(env, [CELLS[LATCH]], ex, stats=st)
        rows["characterisation (session fixture)"] = (st.decks, st.sim_time + st.cached_time)
        d = data[LATCH]
        c = env.corner
        og = []
        for label, mk in ((f"{LATCH} GATE->Q", lambda p: clkq_decks(c, env.models, p, LATCH, env.check)),
                          (d.arcs[0].arc.label, lambda p: arc_decks(c, env.models, LATCH, "D", "Q", d.arcs[0].arc.state,
                                                                    p, env.check))):
            og += [rd.deck for rd in mk(off_grid_points(c.transition_grid, d.loads, POINTS_PER_ARC,
                                                        2026 + zlib.crc32(label.encode())))]
        rows["off-grid reference decks"] = _cost(run_decks(og, ex))
        pts = grid_sample(c.transition_grid, d.loads)
        on = [rd.deck for rd in clkq_decks(c, env.models, pts, LATCH, env.check)]
        on += [rd.deck for rd in arc_decks(c, env.models, LATCH, "D", "Q", d.arcs[0].arc.state, pts, env.check)]
        rows["on-grid reference decks"] = _cost(run_decks(on, ex))
        sh = [dk for k, r in d.flipflop.setup_hold.items() if k[1] == k[2] for dk in check_decks(env, LATCH, r)]
        rows["setup/hold direct transients (tt, CI's 6 of 18)"] = _cost(run_decks(sh, ex))
        rows["leakage reference op (tt)"] = _cost(run_decks([leakage_deck(c, env.models, LATCH, env.check)], ex))
        rows["min_pulse_width direct transients (tt)"] = _cost([res for _, _, res in pulse_checks(env, d, ex)])
        mc = [seq.leakage_deck(sample_setup(env, s), CELLS[LATCH], tag=f"seed {s}") for s in seeds(N_SAMPLES, BASE_SEED)]
        rows["Monte Carlo leakage (100 seeds)"] = _cost(run_decks(mc, ex))
    total = sum(t for _, t in rows.values())
    for k, (n, t) in rows.items():
        print(f"{k:45s} {n:5d} decks {t:8.1f} s")
    print(f"{'total (tt; the ss/ff sample: pytest summary)':45s} {sum(n for n, _ in rows.values()):5d} decks {total:8.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
