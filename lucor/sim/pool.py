"""The process pool decks run in, and a clean stop on SIGINT/SIGTERM.

`DeckPool` is a plain `concurrent.futures.ProcessPoolExecutor` whose
workers are all started at once from the thread that makes it, die with
their parent (Linux PR_SET_PDEATHSIG), ignore SIGINT (the parent decides)
and, on SIGTERM, kill the ngspice process they run and remove its partial
files.  `install_signal_handlers()` (called by the command line, main
thread) makes SIGINT/SIGTERM to the parent stop every live pool at once --
pending decks cancelled, workers and their ngspice killed -- and then raise
`Interrupted` in the main thread, so no thread waits for decks to finish.

Order: a DeckPool hands work to its processes never more at once than it
has workers, the rest held in its own queue by level -- URGENT before BULK,
first come first served within a level.  `submit` is BULK; `urgent(ex)`
is a view of the pool whose `submit` is URGENT (any other executor is
returned as it is).  The flip-flops' searches (chains: each deck asks for
the next) run URGENT beside the combinational decks, so no chain waits
behind a queue of independent decks and those fill the workers the chains
leave idle.
"""
from __future__ import annotations

import concurrent.futures as cf
import heapq
import itertools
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


URGENT, BULK = 0, 1


class DeckPool(cf.ProcessPoolExecutor):
    def __init__(self, jobs: int | None = None):
        super().__init__(max_workers=jobs or usable_cores(),
                         initializer=_worker_init, initargs=(os.getpid(),))
        _LIVE.add(self)
        super().submit(int).result()    # start every worker now, from this thread
        self._queue: list = []          # (level, order, future, fn, args, kwargs)
        self._order = itertools.count()
        self._out = 0                   # handed to the processes, not finished
        self._closed = False
        self._cv = threading.Condition()
        self._feeder = threading.Thread(target=self._feed, name="lucor-deckpool-feeder", daemon=True)
        self._feeder.start()

    def submit(self, fn, /, *args, **kwargs):
        return self.submit_at(BULK, fn, *args, **kwargs)

    def submit_at(self, level: int, fn, /, *args, **kwargs) -> cf.Future:
        fut = cf.Future()
        with self._cv:
            if self._closed:
                raise RuntimeError("cannot schedule new futures after shutdown")
            heapq.heappush(self._queue, (level, next(self._order), fut, fn, args, kwargs))
            self._cv.notify_all()
        return fut

    def urgent(self) -> "LevelView":
        return LevelView(self, URGENT)

    def _feed(self) -> None:
        """Hand the queue's first item to the processes whenever fewer than
        max_workers are out (a thread of its own: never a pool callback)."""
        while True:
            with self._cv:
                while self._queue and self._out >= self._max_workers or not self._queue and not self._closed:
                    self._cv.wait()
                if not self._queue:
                    return                      # closed and drained
                _, _, fut, fn, args, kwargs = heapq.heappop(self._queue)
                if not fut.set_running_or_notify_cancel():
                    continue                    # cancelled while queued
                self._out += 1
            try:
                inner = cf.ProcessPoolExecutor.submit(self, fn, *args, **kwargs)
            except BaseException as e:          # a broken (killed) pool: the error is the deck's
                self._settle(fut, None, e)
                continue
            inner.add_done_callback(lambda f, fut=fut: self._settle(fut, f))

    def _settle(self, fut: cf.Future, inner, error=None) -> None:
        with self._cv:
            self._out -= 1
            self._cv.notify_all()
        if inner is not None and inner.cancelled():
            error = cf.CancelledError()
        elif inner is not None:
            error = inner.exception()
        if error is not None:
            fut.set_exception(error)
        else:
            fut.set_result(inner.result())

    def shutdown(self, wait: bool = True, *, cancel_futures: bool = False) -> None:
        with self._cv:
            self._closed = True
            if cancel_futures:
                for item in self._queue:
                    item[2].cancel()
                self._queue.clear()
            self._cv.notify_all()
        if wait:
            self._feeder.join()
        super().shutdown(wait=wait, cancel_futures=cancel_futures)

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


class LevelView(cf.Executor):
    """A DeckPool seen at one level: `submit` queues there.  Shut down with
    its pool, not by itself."""

    def __init__(self, pool: DeckPool, level: int):
        self.pool, self.level = pool, level
        self._max_workers = pool._max_workers

    def submit(self, fn, /, *args, **kwargs):
        return self.pool.submit_at(self.level, fn, *args, **kwargs)

    def urgent(self) -> "LevelView":
        return LevelView(self.pool, URGENT)

    def shutdown(self, wait: bool = True, *, cancel_futures: bool = False) -> None:
        pass


def urgent(executor):
    """`executor` at the URGENT level if it has levels (a DeckPool or a view
    of one); any other executor, or None, as it is."""
    return executor.urgent() if hasattr(executor, "urgent") else executor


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
