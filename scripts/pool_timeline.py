"""Where a run's wall time goes: every deck's interval on the pool.

Runs `python3 -m lucor.cli ARGS...` (e.g. `lib --no-lvf --jobs 8 --out
/tmp/x`) with its pool wrapped so that each deck records, in its worker,
when it started and ended (time.time()), its ngspice analysis time, the
ngspice process's wall time and whether it came from the cache; the
parent's progress stages are recorded beside them.  Writes one JSON line
per deck and per stage to OUT (a .jsonl), then prints per stage: its wall,
the summed ngspice analysis time, the workers' busy time (ngspice process
wall) and what the pool spent idle, and the idle time by the number of
workers busy.

    LUCOR_CACHE=/tmp/c python3 scripts/pool_timeline.py OUT.jsonl -- lib --no-lvf --jobs 8 --out /tmp/x
    python3 scripts/pool_timeline.py OUT.jsonl            # summary of a recorded run
"""
from __future__ import annotations

import json
import os
import sys
import threading
import time
from pathlib import Path

ROOT = Path(os.environ.get("LUCOR_ROOT") or Path(__file__).resolve().parent.parent)
sys.path.insert(0, str(ROOT))


def timed(fn, *args):
    """Worker: fn(*args) (a Result), stamped with its start and end."""
    t0 = time.time()
    r = fn(*args)
    r.t_start, r.t_end, r.pid = t0, time.time(), os.getpid()
    return r


def record(out: Path, argv: list) -> int:
    from lucor import cli
    from lucor.sim import pool, progress

    lock = threading.Lock()
    f = out.open("w")

    def write(row):
        with lock:
            f.write(json.dumps(row) + "\n")
            f.flush()

    def stamped(submit, fn, args, kw):
        if fn is int:
            return submit(fn, *args, **kw)
        t_sub = time.time()
        fut = submit(timed, fn, *args, **kw)

        def done(fu):
            if fu.cancelled() or fu.exception() is not None:
                return
            r = fu.result()
            write({"deck": r.name, "submit": t_sub, "start": r.t_start, "end": r.t_end, "pid": r.pid,
                   "sim": r.sim_time, "wall": r.wall_time, "cached": r.cached})
        fut.add_done_callback(done)
        return fut

    class TimedPool(pool.DeckPool):
        # every deck, at every level, goes through submit_at (a pool without
        # levels: through submit)
        if hasattr(pool.DeckPool, "submit_at"):
            def submit_at(self, level, fn, /, *args, **kw):
                return stamped(lambda *a, **k: super(TimedPool, self).submit_at(level, *a, **k), fn, args, kw)
        else:
            def submit(self, fn, /, *args, **kw):
                return stamped(super().submit, fn, args, kw)

    stage = progress.stage

    def stage_mark(name):
        write({"stage": name, "t": time.time()})
        stage(name)

    progress.stage = stage_mark
    cli._executor = lambda jobs: TimedPool(jobs)
    write({"stage": "start", "t": time.time(), "argv": argv})
    try:
        return cli.main(argv)
    finally:
        write({"stage": "end", "t": time.time()})
        f.close()


def summary(path: Path, workers: int | None = None) -> None:
    rows = [json.loads(x) for x in path.read_text().splitlines()]
    stages = [r for r in rows if "stage" in r]
    decks = [r for r in rows if "deck" in r]
    workers = workers or len({r["pid"] for r in decks}) or 1
    t_start, t_end = stages[0]["t"], stages[-1]["t"]
    print(f"{path}: {len(decks)} decks ({sum(r['cached'] for r in decks)} cached), {workers} workers, "
          f"wall {t_end - t_start:.1f} s")
    marks = stages + [{"stage": "(end)", "t": t_end}]
    print(f"{'stage':48s} {'wall':>7s} {'decks':>6s} {'ngspice':>8s} {'busy':>8s} {'busy x/ngspice':>14s} "
          f"{'wall x w/ngspice':>16s}")
    for a, b in zip(marks, marks[1:]):
        if b["t"] - a["t"] < 0.5:
            continue
        inside = [r for r in decks if a["t"] <= r["end"] < b["t"]]
        sim = sum(r["sim"] for r in inside if not r["cached"])
        busy = sum(min(r["end"], b["t"]) - max(r["start"], a["t"]) for r in decks
                   if r["end"] > a["t"] and r["start"] < b["t"])
        w = b["t"] - a["t"]
        print(f"{a['stage'][:48]:48s} {w:7.1f} {len(inside):6d} {sim:8.1f} {busy:8.1f} "
              f"{busy / sim if sim else 0:14.2f} {w * workers / sim if sim else 0:16.2f}")
    sim = sum(r["sim"] for r in decks if not r["cached"])
    busy = sum(r["end"] - r["start"] for r in decks)
    proc = sum(r["wall"] for r in decks)
    print(f"total: ngspice analysis {sim:.1f} s, worker busy {busy:.1f} s (ngspice process wall {proc:.1f} s), "
          f"wall x workers / ngspice {(t_end - t_start) * workers / sim:.2f}")
    # idle core-seconds by how many workers were busy (a sweep over the intervals)
    ev = sorted([(r["start"], 1) for r in decks] + [(r["end"], -1) for r in decks])
    busy_n, t_prev, hist = 0, t_start, {}
    for t, d in ev + [(t_end, 0)]:
        hist[busy_n] = hist.get(busy_n, 0.0) + (t - t_prev)
        busy_n, t_prev = busy_n + d, t
    idle = sum(max(0, workers - k) * v for k, v in hist.items())
    print(f"idle worker-seconds {idle:.1f} (= {idle / sim:.2f} of the ngspice time); wall by workers busy: "
          + ", ".join(f"{k}: {v:.0f} s" for k, v in sorted(hist.items())))
    print(f"per deck outside ngspice's analysis: {(busy - sim) / max(1, len(decks)):.3f} s "
          f"(process wall - analysis {(proc - sim) / max(1, len(decks)):.3f} s)")


if __name__ == "__main__":
    out = Path(sys.argv[1])
    if "--" in sys.argv:
        rc = record(out, sys.argv[sys.argv.index("--") + 1:])
        summary(out)
        sys.exit(rc)
    summary(out)
