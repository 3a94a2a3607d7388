"""Area rule: a cell's width in placement sites of the kit's standard-cell row.

Rule (README "Cells"): every transistor finger takes one gate column of the
row, the NMOS fingers under the PMOS ones (they share columns), and one more
site holds the cell's diffusion ends and its share of the row's spacing:

    sites  = max(NMOS fingers, PMOS fingers) + 1
    fingers of a device = m * ceil(w / widest finger of its type)
    area   = sites * site width * site height

The site (sky130_fd_sc_hd's `unithd`, 0.46 x 2.72 um: one gate column is one
site wide) is read from the kit's tech LEF, and the widest finger of each type
(NMOS 0.65 um, PMOS 1.0 um: the diffusion heights of the hd row) from the
kit's own hd netlists -- nothing here is typed in.  Against the kit's hd cells
of the same topology the rule gives inv x1/x2/x4 2/3/5 sites (kit 3/3/5),
nand2 and nor2 x1/x2/x4 3/5/9 (kit 3/5/9), buf x1/x2/x4 3/4/7 (kit 3/4/6).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from functools import lru_cache

from ..kit import KitError, pdk_root

_LIB = "sky130_fd_sc_hd"
_SITE = "unithd"


@dataclass(frozen=True)
class Site:
    name: str
    width: float     # um
    height: float    # um


@lru_cache(maxsize=None)
def row_site() -> Site:
    """The hd library's placement site, from the kit's tech LEF."""
    path = pdk_root() / "libs.ref" / _LIB / "techlef" / f"{_LIB}__nom.tlef"
    if not path.is_file():
        raise KitError(f"kit tech LEF not found: {path}")
    m = re.search(rf"^SITE {_SITE}\b.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(),
                  re.M | re.S)
    if not m:
        raise KitError(f"{path}: no SIZE of SITE {_SITE}")
    return Site(_SITE, float(m.group(1)), float(m.group(2)))


@lru_cache(maxsize=None)
def finger_widths() -> dict:
    """Widest finger (um) of each device type ('n', 'p') in the kit's hd netlists."""
    path = pdk_root() / "libs.ref" / _LIB / "spice" / f"{_LIB}.spice"
    if not path.is_file():
        raise KitError(f"kit hd netlist not found: {path}")
    text = path.read_text()
    out = {}
    for kind in ("n", "p"):
        ws = [float(w) for w in re.findall(rf"sky130_fd_pr__{kind}fet_01v8\w*\s+w=([0-9.e+]+)u", text)]
        if not ws:
            raise KitError(f"{path}: no {kind}fet_01v8 device widths")
        out[kind] = max(ws) * 1e-6          # w=650000u is 0.65 um (netlist at scale 1e-6)
    return out


_DEVICE = re.compile(r"^X\S+\s.*?sky130_fd_pr__([np])fet_01v8\S*\s+w=([0-9.]+)\s+l=\S+(?:\s+m=([0-9]+))?\s*$",
                     re.M)


def cell_sites(netlist: str) -> int:
    """Width in sites of a rendered subcircuit by the rule above."""
    widest = finger_widths()
    fingers = {"n": 0, "p": 0}
    devices = _DEVICE.findall(netlist)
    lines = [ln for ln in netlist.splitlines() if ln.startswith("X")]
    if not devices or len(devices) != len(lines):
        raise KitError(f"area rule: {len(lines)} device lines, {len(devices)} read as "
                       f"sky130_fd_pr__nfet/pfet_01v8 with w, l and m")
    for kind, w, m in devices:
        fingers[kind] += int(m or 1) * math.ceil(round(float(w) / widest[kind], 9))
    return max(fingers.values()) + 1


def cell_area(netlist: str) -> float:
    site = row_site()
    return round(cell_sites(netlist) * site.width * site.height, 4)
