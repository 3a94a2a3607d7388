"""Measuring code of the playback decks (run by the runner in its worker:
``Deck(measure="lucor.verilog.measure:measure_playback")``).

The deck carries one comment line ``*@lucor-playback {json}`` (deck name,
wave file, level in volts, the nodes in vector order); the waveforms are
ngspice's wrdata of those nodes.  Returned: ``count`` (the number of nodes)
and, per node i, ``x<i>``: its crossings of the level, rising ones as +t and
falling ones as -t (seconds; every crossing is after t = 0).  A node with
no crossing has an empty list.  Kept apart from lucor/correlate/playback.py
so that the cached results depend on this code only.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..reference.measure import read_meta, read_wrdata
from .events import crossings

META_TAG = "*@lucor-playback "


def measure_playback(work_dir: Path, log: str) -> dict:
    meta = read_meta((Path(work_dir) / "deck.sp").read_text(), META_TAG)
    names, data = read_wrdata(Path(work_dir) / meta["wavefile"])
    cols = {n: i for i, n in enumerate(names)}
    t = data[:, cols["time"]]
    out = {"count": [len(meta["nodes"])]}
    for i, node in enumerate(meta["nodes"]):
        key = f"v({node})".lower()
        if key not in cols:
            raise ValueError(f"node {node} not in the waveform file {meta['wavefile']}")
        xs = crossings(t, data[:, cols[key]], float(meta["level"]))
        out[f"x{i}"] = [tc if e == "rise" else -tc for tc, e in xs]
    if np.any(t < 0):
        raise ValueError("negative time in the waveform file")
    return out
