"""Events of the two simulations and their matching, edge by edge (pure).

* `vcd_events`: a VCD's scalar changes per signal, times in seconds;
* `crossings`: every crossing of a level in a sampled waveform (ngspice's
  wrdata), linearly interpolated, with its direction;
* `match`: the transitions of each net in both simulations, grouped by
  their launching event (the latest clock edge or input change before
  them) and paired in order within each group; a group where the two
  disagree on the number or direction of transitions is a `Mismatch`.
"""
from __future__ import annotations

import bisect
import re
from dataclasses import dataclass

import numpy as np


class EventError(ValueError):
    """A VCD or waveform Lucor cannot read; names the file or net."""


_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def vcd_events(text: str, scope: str | None = None) -> dict:
    """{signal name: [(time s, '0'|'1'|'x'|'z'), ...]} of the scalar
    signals declared in `scope` (the innermost scope's name; None: all)."""
    m = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", text)
    if not m or m.group(2) not in _UNITS:
        raise EventError("VCD has no readable $timescale")
    unit = int(m.group(1)) * _UNITS[m.group(2)]
    head, _, body = text.partition("$enddefinitions")
    ids, stack = {}, []
    for tok in re.finditer(r"\$scope\s+\w+\s+(\S+)\s+\$end|\$upscope|\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)", head):
        if tok.group(1):
            stack.append(tok.group(1))
        elif tok.group(0).startswith("$upscope"):
            stack.pop()
        elif tok.group(2) == "1" and (scope is None or (stack and stack[-1] == scope)):
            ids.setdefault(tok.group(3), []).append(tok.group(4))
    out = {n: [] for names in ids.values() for n in names}
    t = 0.0
    for line in body.split("\n")[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            t = int(line[1:]) * unit
        elif line[0] in "01xzXZ" and line[1:] in ids:
            for n in ids[line[1:]]:
                out[n].append((t, line[0].lower()))
    return out


def transitions(events: list) -> list:
    """[(time, 'rise'|'fall')] of the 0<->1 changes of one signal (a change
    through x or z is not a transition; `known_from` finds those)."""
    out, last = [], None
    for t, v in events:
        if v in "01":
            if last is not None and v != last:
                out.append((t, "rise" if v == "1" else "fall"))
            last = v
        else:
            last = None
    return out


def known_from(events: list) -> float:
    """Time from which the signal holds 0/1 for good: its first 0/1 after
    its last x or z (-inf if it never holds x or z; +inf if it ends in one)."""
    last_x = max((i for i, (_, v) in enumerate(events) if v not in "01"), default=None)
    if last_x is None:
        return float("-inf")
    return events[last_x + 1][0] if last_x + 1 < len(events) else float("inf")


def crossings(t, v, level: float) -> list:
    """[(time, 'rise'|'fall')] of every crossing of `level` by the sampled
    waveform, interpolated linearly; a sample on the level ends a crossing."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise EventError("waveform: time and voltage must be equal 1-d arrays, time increasing")
    above = v >= level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        out.append((float(tc), "rise" if above[i + 1] else "fall"))
    return out


@dataclass(frozen=True)
class Transition:
    net: str
    edge: str                   # rise | fall
    launch: float               # s, the launching event
    launch_kind: str            # "clock" | "input"
    t_verilog: float            # s
    t_spice: float              # s

    @property
    def since_verilog(self) -> float:
        return self.t_verilog - self.launch

    @property
    def since_spice(self) -> float:
        return self.t_spice - self.launch

    @property
    def error(self) -> float:
        """Verilog - SPICE, s."""
        return self.t_verilog - self.t_spice

    @property
    def relative(self) -> float:
        """(Verilog - SPICE) / SPICE, both from the launching event."""
        return self.error / self.since_spice


@dataclass(frozen=True)
class Mismatch:
    net: str
    launch: float
    verilog: tuple              # edges in the group
    spice: tuple
    verilog_times: tuple = ()   # s, of those edges
    spice_times: tuple = ()

    @staticmethod
    def _widths(times) -> tuple:
        return tuple(b - a for a, b in zip(times, times[1:]))

    @property
    def widths(self) -> tuple:
        """Pulse widths (s) between consecutive edges: Icarus's, then SPICE's."""
        return self._widths(self.verilog_times), self._widths(self.spice_times)


def _groups(events: list, launches: list, start: float) -> dict:
    """launch index -> events after `start` grouped by their launching event."""
    out = {}
    for t, e in events:
        if t <= start:
            continue
        k = bisect.bisect_left(launches, t) - 1
        if k < 0:
            raise EventError(f"transition at {t:.6g} s before the first launching event")
        out.setdefault(k, []).append((t, e))
    return out


def match(verilog: dict, spice: dict, launches: list, start: float) -> tuple:
    """(transitions, mismatches) over the nets of `verilog` ({net: [(t, edge)]}),
    counting events after `start`; `launches` = sorted [(time, kind)]."""
    times = [t for t, _ in launches]
    if times != sorted(times):
        raise EventError("launching events are not in time order")
    pairs, bad = [], []
    for net in sorted(verilog):
        if net not in spice:
            raise EventError(f"net {net}: no SPICE waveform")
        gv, gs = _groups(verilog[net], times, start), _groups(spice[net], times, start)
        for k in sorted(set(gv) | set(gs)):
            a, b = gv.get(k, []), gs.get(k, [])
            if [e for _, e in a] != [e for _, e in b]:
                bad.append(Mismatch(net, times[k], tuple(e for _, e in a), tuple(e for _, e in b),
                                    tuple(t for t, _ in a), tuple(t for t, _ in b)))
                continue
            pairs += [Transition(net, e, times[k], launches[k][1], tv, ts) for (tv, e), (ts, _) in zip(a, b)]
    return tuple(pairs), tuple(bad)
