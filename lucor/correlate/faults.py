"""Planted faults: small, named edits to a copy of a Liberty text (or to
the characterisation netlist) that the checks must catch as values.

1. swap_rise_fall: the rise and fall tables of one arc exchanged;
2. scale_leakage_unit: the leakage unit read 1000x too large;
3. set_timing_sense: a wrong timing_sense on every arc of a cell;
4. (netlist) the inverter's NMOS length doubled in the characterisation
   netlist only -- done by SimEnv.overrides, see tests/test_faults.py.
"""
from __future__ import annotations

import re

from ..liberty.model import group_spans as _groups


def _cell_span(text: str, cell: str):
    spans = list(_groups(text, rf"\bcell \({re.escape(cell)}\)"))
    if len(spans) != 1:
        raise ValueError(f"cell {cell} found {len(spans)} times")
    return spans[0]


def swap_rise_fall(text: str, cell: str, related_pin: str) -> str:
    """Exchange cell_rise/cell_fall and rise_transition/fall_transition in
    every timing group of `cell` whose related_pin is `related_pin`."""
    a, b = _cell_span(text, cell)
    body = text[a:b]
    out, last, n = [], 0, 0
    for s, e in _groups(body, r"\btiming \(\)"):
        g = body[s:e]
        if f'related_pin : "{related_pin}";' not in g:
            continue
        swap = {"cell_rise (": "cell_fall (", "cell_fall (": "cell_rise (",
                "rise_transition (": "fall_transition (", "fall_transition (": "rise_transition ("}
        g = re.sub("|".join(re.escape(k) for k in swap), lambda m: swap[m.group(0)], g)
        out += [body[last:s], g]
        last = e
        n += 1
    if not n:
        raise ValueError(f"{cell}: no timing group related to {related_pin}")
    out.append(body[last:])
    return text[:a] + "".join(out) + text[b:]


def set_timing_sense(text: str, cell: str, sense: str) -> str:
    a, b = _cell_span(text, cell)
    body, n = re.subn(r"timing_sense : \w+;", f"timing_sense : {sense};", text[a:b])
    if not n:
        raise ValueError(f"{cell}: no timing_sense to change")
    return text[:a] + body + text[b:]


def scale_leakage_unit(text: str) -> str:
    """The leakage unit one SI prefix (1000x) larger: 1nW read as 1uW."""
    m = re.search(r'leakage_power_unit : "1(\w)W"', text)
    if not m:
        raise ValueError("no 1xW leakage_power_unit")
    bigger = {"p": "n", "n": "u", "u": "m"}[m.group(1)]
    return text.replace(m.group(0), f'leakage_power_unit : "1{bigger}W"')
