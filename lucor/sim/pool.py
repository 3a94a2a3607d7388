"""The process pool decks run in, and a clean stop on SIGINT/SIGTERM.

`DeckPool` is a plain `concurrent.futures.ProcessPoolExecutor` whose
workers are all started at once from the thread that makes it, die with
their parent (Linux PR_SET_PDEATHSIG), ignore SIGINT (the parent decides)
and, on SIGTERM, kill the ngspice process they run and remove its partial
files.  `install_signal_handlers()` (called by the command line, main
thread) makes SIGINT/SIGTERM to the parent stop every live pool at once --
pending decks cancelled, workers and their ngspice killed -- and then raise
`Interrupted` in the main thread, so no thread waits for decks to finish.
"""
from __future__ import annotations

import concurrent.futures as cf
import os
import signal
import threading
import weakref

_LIVE: "weakref.WeakSet[DeckPool]" = weakref.WeakSet()


class Interrupted(KeyboardInterrupt):
    """SIGINT or SIGTERM reached the parent; every pool has been stopped."""

    def __init__(self, signum: int):
        super().__init__(f"stopped by {signal.Signals(signum).name}")
        self.signum = signum


def _set_pdeathsig(sig: int) -> None:
    try:
        import ctypes
        ctypes.CDLL(None, use_errno=True).prctl(1, int(sig), 0, 0, 0)   # PR_SET_PDEATHSIG
    except Exception:       # not Linux: the parent's handler still stops the pool
        pass


def _worker_init(parent: int) -> None:
    from .runner import terminate_running
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, terminate_running)
    _set_pdeathsig(signal.SIGTERM)
    if os.getppid() != parent:          # the parent died before the line above
        os._exit(1)


def usable_cores() -> int:
    """The cores this process may run on (its CPU affinity: `taskset`, a
    container's limit), not the host's count: the default worker count."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:          # not Linux
        return os.cpu_count() or 1


class DeckPool(cf.ProcessPoolExecutor):
    def __init__(self, jobs: int | None = None):
        super().__init__(max_workers=jobs or usable_cores(),
                         initializer=_worker_init, initargs=(os.getpid(),))
        _LIVE.add(self)
        self.submit(int).result()       # start every worker now, from this thread

    def kill(self) -> None:
        """SIGTERM every worker (each kills its ngspice and exits), SIGKILL
        whichever is left 2 s later.  Takes no lock (safe in a signal handler):
        the pool's own manager thread then fails every pending future."""
        pids = [p.pid for p in list((self._processes or {}).values()) if p.pid]
        for pid in pids:
            try:
                os.kill(pid, signal.SIGTERM)
            except ProcessLookupError:
                pass

        def finish():
            for pid in pids:
                try:
                    os.kill(pid, signal.SIGKILL)
                except ProcessLookupError:
                    pass
        t = threading.Timer(2.0, finish)
        t.daemon = True
        t.start()


def stop_all() -> None:
    for pool in list(_LIVE):
        pool.kill()


def _on_signal(signum, frame):
    signal.signal(signal.SIGINT, signal.SIG_IGN)     # one stop is enough
    signal.signal(signal.SIGTERM, signal.SIG_IGN)
    stop_all()
    raise Interrupted(signum)


def install_signal_handlers() -> None:
    signal.signal(signal.SIGINT, _on_signal)
    signal.signal(signal.SIGTERM, _on_signal)
