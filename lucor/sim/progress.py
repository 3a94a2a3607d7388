"""Progress of long work: decks done / asked for, cached, time left.

Off unless `enable()` is called (the command line does; tests stay quiet).
`stage(name)` starts a new count; every `run_decks` call adds its decks to
the stage's total and each finished deck to its done count.  On a terminal
one line is rewritten (\\r) at most 5 times a second; otherwise a plain
line is printed at most every 15 s, and once at the end of each stage.
The estimate of the time left assumes the decks still to come run at the
rate of those simulated so far (cached ones cost nothing).  The total grows
while a stage runs (searches ask for decks as they go).
"""
from __future__ import annotations

import sys
import threading
import time

_LOCK = threading.Lock()
_STATE: dict = {"on": False}


def enable(stream=None) -> None:
    stream = stream or sys.stderr
    _STATE.update(on=True, stream=stream, tty=bool(getattr(stream, "isatty", lambda: False)()),
                  name="", total=0, done=0, cached=0, failed=0, t0=time.perf_counter(), last=0.0, shown="")


def disable() -> None:
    finish()
    _STATE["on"] = False


def _line(s: dict) -> str:
    elapsed = time.perf_counter() - s["t0"]
    simulated = s["done"] - s["cached"]
    left = s["total"] - s["done"]
    if s["failed"]:
        eta = f"{s['failed']} failed or cancelled"
    elif left == 0:
        eta = "done"
    elif simulated:
        eta = f"~{elapsed / simulated * left:.0f} s left"
    else:
        eta = "time left unknown"
    return (f"{s['name'] or 'decks'}: {s['done']}/{s['total']} decks, {s['cached']} cached, "
            f"{elapsed:.0f} s, {eta}")


def _show(force: bool = False) -> None:
    s = _STATE
    now = time.perf_counter()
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


def finish() -> None:
    """End the current stage's line (printed once more if anything ran)."""
    with _LOCK:
        s = _STATE
        if not s["on"] or not s["total"]:
            return
        _show(force=True)
        if s["tty"]:
            s["stream"].write("\n")
            s["stream"].flush()
        s.update(total=0, done=0, cached=0, failed=0, shown="")


def stage(name: str) -> None:
    if not _STATE["on"]:
        return
    finish()
    with _LOCK:
        _STATE.update(name=name, t0=time.perf_counter(), last=time.perf_counter())


def _done(fut) -> None:
    with _LOCK:
        s = _STATE
        s["done"] += 1
        if fut.cancelled() or fut.exception() is not None:
            s["failed"] += 1
        elif fut.result().cached:
            s["cached"] += 1
        _show()


def track(futures) -> None:
    """Count `futures` (of Results) into the current stage."""
    if not _STATE["on"]:
        return
    with _LOCK:
        _STATE["total"] += len(futures)
    for f in futures:
        f.add_done_callback(_done)
