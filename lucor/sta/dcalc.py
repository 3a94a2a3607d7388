"""Parse report_dcalc output into (arc index, edge) -> (delay, slew)."""
from __future__ import annotations

import re

_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$")


def parse_dcalc(text: str) -> dict:
    """Returns {point_id: [ {from, from_edge, to, to_edge, when, delay, slew,
    input_slew, ceff (with parasitics)}, ... ]}
    with arcs in the order OpenSTA printed them."""
    out, cur, arcs = {}, None, None
    for line in text.splitlines():
        if line.startswith("LUCOR_POINT "):
            cur, arcs, conds = line.split()[1], [], []
            continue
        if line.startswith("LUCOR_END "):
            # blocks come as (rise, fall) pairs per timing group, in edge order
            per_group = len(arcs) // max(len(conds), 1)
            for i, a in enumerate(arcs):
                a["when"] = conds[i // per_group] if conds else ""
            out[cur] = arcs
            cur = None
            continue
        if cur is None:
            continue
        if line.startswith("LUCOR_COND"):
            conds.append(line[len("LUCOR_COND"):].strip().replace("*", "&"))
            continue
        m = _ARC.match(line.strip())
        if m:
            arcs.append(dict(frm=m.group(1), from_edge="rise" if m.group(2) == "^" else "fall",
                             to=m.group(3), to_edge="rise" if m.group(4) == "^" else "fall"))
            continue
        m = re.search(r"input_net_transition = ([-0-9.eE+]+)", line)
        if m and arcs and "input_slew" not in arcs[-1]:
            arcs[-1]["input_slew"] = float(m.group(1))
            continue
        m = re.search(r"Ceff=([-0-9.eE+]+)", line)
        if m and arcs:
            arcs[-1]["ceff"] = float(m.group(1))
            continue
        m = re.match(r"^(Delay|Slew) = ([-0-9.eE+]+)", line.strip())
        if m and arcs:
            arcs[-1][m.group(1).lower()] = float(m.group(2))
    return out
