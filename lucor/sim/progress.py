"""Progress of long work: decks done / asked for, cached, time left.

Off unless `enable()` is called (the command line does; tests stay quiet).
`stage(name)` starts a new count; every `run_decks` call adds its decks to
the stage's total and each finished deck to its done count.  On a terminal
one line is rewritten (\\r) at most 5 times a second; otherwise a plain
line is printed at most every 15 s when a deck finishes, and once at the
end of each stage.  A heartbeat (a daemon thread calling `heartbeat()`
every HEARTBEAT_POLL_S) prints the line again whenever HEARTBEAT_S have
passed without one while decks are outstanding, so a stage whose decks
are long still shows that it runs.  The total grows while a stage runs
(searches ask for decks as they go).

Time left (see `time_left`): when every outstanding deck carries a cost
(`Deck.cost`, predicted ngspice seconds: the LVF decks), the predicted
seconds still to run, scaled by what the decks simulated so far took per
predicted second, spread over the pool's workers, and never less than the
longest outstanding deck; the first estimate is the prediction itself.
Otherwise the decks still to come are assumed to run at the rate of those
simulated so far (cached ones cost nothing).  Both assume the decks still
queued get the whole pool; the first ignores how far the running decks
have got.
"""
from __future__ import annotations

import sys
import threading
import time

# a line at least this often while a stage has decks outstanding (s of the
# clock; what it prints is counts, it limits no work); with the poll below,
# never more than 35 s without one
HEARTBEAT_S = 30.0
HEARTBEAT_POLL_S = 5.0

_LOCK = threading.Lock()
_STATE: dict = {"on": False}


def _counts() -> dict:
    return dict(total=0, done=0, cached=0, failed=0, shown="",
                pending={},             # id(future) -> its deck's cost (0: none)
                spent=0.0,              # wall s of the simulated decks that had a cost
                priced_done=0.0,        # their predicted s
                workers=1)


def enable(stream=None, clock=None, beat: bool = True) -> None:
    """Start printing to `stream` (default stderr).  clock: the time source
    (default time.perf_counter; tests pass their own); beat: start the
    thread that calls heartbeat() every HEARTBEAT_POLL_S."""
    stream = stream or sys.stderr
    clock = clock or time.perf_counter
    if "stop" in _STATE:            # one heartbeat thread at a time
        _STATE["stop"].set()
    stop = threading.Event()
    _STATE.update(on=True, stream=stream, tty=bool(getattr(stream, "isatty", lambda: False)()), clock=clock,
                  name="", t0=clock(), last=clock(), stop=stop, **_counts())
    if beat:
        def loop():
            while not stop.wait(HEARTBEAT_POLL_S):
                heartbeat()
        threading.Thread(target=loop, name="lucor-progress-heartbeat", daemon=True).start()


def disable() -> None:
    finish()
    if "stop" in _STATE:
        _STATE["stop"].set()
    _STATE["on"] = False


def time_left(s: dict, elapsed: float) -> float | None:
    """Seconds the stage still needs (None: no basis yet); the module
    docstring states what it assumes."""
    left = s["total"] - s["done"]
    costs = list(s["pending"].values())
    if left and costs and all(c > 0 for c in costs):
        scale = s["spent"] / s["priced_done"] if s["priced_done"] else 1.0
        return max(sum(costs) / max(1, s["workers"]), max(costs)) * scale
    simulated = s["done"] - s["cached"]
    return elapsed / simulated * left if simulated else None


def _line(s: dict) -> str:
    elapsed = s["clock"]() - s["t0"]
    left = s["total"] - s["done"]
    if s["failed"]:
        eta = f"{s['failed']} failed or cancelled"
    elif left == 0:
        eta = "done"
    else:
        t = time_left(s, elapsed)
        eta = "time left unknown" if t is None else f"~{t:.0f} s left"
    return (f"{s['name'] or 'decks'}: {s['done']}/{s['total']} decks, {s['cached']} cached, "
            f"{elapsed:.0f} s, {eta}")


def _show(force: bool = False) -> None:
    s = _STATE
    now = s["clock"]()
    if not force and now - s["last"] < (0.2 if s["tty"] else 15.0):
        return
    s["last"] = now
    text = _line(s)
    if s["tty"]:
        s["stream"].write("\r" + text.ljust(len(s["shown"])))
    else:
        s["stream"].write(text + "\n")
    s["shown"] = text
    s["stream"].flush()


def heartbeat() -> bool:
    """Print the line if decks are outstanding and nothing was printed for
    HEARTBEAT_S (the heartbeat thread calls this; so may a test).  True if
    it printed."""
    with _LOCK:
        s = _STATE
        if not s["on"] or s["done"] >= s["total"] or s["clock"]() - s["last"] < HEARTBEAT_S:
            return False
        _show(force=True)
        return True


def finish() -> None:
    """End the current stage's line (printed once more if anything ran)."""
    with _LOCK:
        s = _STATE
        if not s["on"] or not s["total"]:
            return
        if _line(s) != s["shown"]:      # not the line just printed once more
            _show(force=True)
        if s["tty"]:
            s["stream"].write("\n")
            s["stream"].flush()
        s.update(_counts())


def stage(name: str) -> None:
    if not _STATE["on"]:
        return
    finish()
    with _LOCK:
        now = _STATE["clock"]()
        _STATE.update(name=name, t0=now, last=now)


def _done(fut) -> None:
    with _LOCK:
        s = _STATE
        if not s["on"]:
            return
        cost = s["pending"].pop(id(fut), 0.0)
        s["done"] += 1
        if fut.cancelled() or fut.exception() is not None:
            s["failed"] += 1
        elif fut.result().cached:
            s["cached"] += 1
        elif cost > 0:
            s["spent"] += fut.result().wall_time
            s["priced_done"] += cost
        _show()


def track(futures, costs=None, workers: int = 1) -> None:
    """Count `futures` (of Results) into the current stage.  costs: per
    future its deck's predicted ngspice seconds (Deck.cost; 0: none);
    workers: how many run at once (the executor's workers)."""
    if not _STATE["on"]:
        return
    futures = list(futures)
    costs = list(costs) if costs is not None else [0.0] * len(futures)
    with _LOCK:
        s = _STATE
        s["total"] += len(futures)
        s["workers"] = max(s["workers"], workers)
        for f, c in zip(futures, costs):
            s["pending"][id(f)] = float(c)
    for f in futures:
        f.add_done_callback(_done)
