"""Parse `report_power -instances` output printed between LUCOR_POWER and
LUCOR_END markers."""
from __future__ import annotations

import re

_NUM = re.compile(r"^[-0-9.eE+]+$")


def instance_power(text: str) -> dict:
    """instance -> (internal, switching, leakage, total) in watts."""
    out, inside = {}, False
    for line in text.splitlines():
        if line.startswith("LUCOR_POWER"):
            inside = True
            continue
        if line.startswith("LUCOR_END"):
            break
        parts = line.split()
        if inside and len(parts) == 5 and all(_NUM.match(p) for p in parts[:4]):
            out[parts[4]] = tuple(float(p) for p in parts[:4])
    return out
