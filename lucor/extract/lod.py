"""Length of diffusion (LOD): each extracted transistor's SA and SB, measured
on the layout Magic extracted, added to the extracted netlist.

The kit's transistor models carry BSIM4's stress (LOD) effect: the mobility
and threshold of a device move with the distance from its gate to the edge
of its diffusion on either side (instance parameters sa, sb; model saref,
sbref, ku0, kvth0 in continuous/models_fet.spice), and with sa = sb = 0 --
the models' default, and all that the kit's schematic or Magic's ext2spice
writes -- the effect is off (the device sits at the reference distances,
1.1..3 um).  A standard cell's diffusions are far shorter (0.26 um on a
single-finger device: 0.055 um poly-to-contact, 0.17 um contact, 0.04 um
enclosure).  Measured (tt, op, Vgs = Vds = 1.8 V, the models' own diffusion
resistance on): pfet_01v8_hvt w=1 l=0.15 drives 154.7 uA at sa = sb = 0.265
against 133.7 uA with the effect off (+15.7 %), nfet_01v8 w=0.65 278.8
against 296.2 uA (-5.9 %); `.option scale=1.0u` applies to sa/sb (sa =
0.265e-6 moves the current to 255.8 uA, i.e. it is read in um).  So an
extraction without SA/SB simulates every transistor of a cell as if its
diffusion were 1-3 um long.

Geometry: the cell's .mag (flat, Magic's internal units, the extraction's
own; a device's gate is the rect of a transistor layer whose lower-left
corner is the device's position in Magic's .ext).  The channel runs across
the gate's side of length L.  Along the gate's width, in slices where the
diffusion outline does not change, the diffusion (the device's own
diffusion layers, its contacts and every gate of its type, so a shared
diffusion runs on across neighbouring gates) is followed from each side of
the gate to its edge: sa_i, sb_i.  A diffusion of uneven length gets
BSIM4's effective value (BSIM4 manual, irregular LOD):
1 / (SAeff + L/2) = sum_i (w_i / W) / (sa_i + L/2), the same for SB.

Devices are matched to the netlist's transistor lines by model, gate node
and source/drain nodes with their junction area and perimeter (Magic's .ext
for the C netlist, extresist's .res.ext for the RC one, whose nodes are the
resistor sub-nodes); devices alike in all of these are parallel and
interchangeable, and keep their values as a set.  A device without a gate
rect, a gate that is no rectangle of side L, or a netlist transistor
without a device is an LodError naming the cell.
"""
from __future__ import annotations

import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from .netlist import spice_number, subckt_text

# Diffusion layers (and their contacts) of each transistor polarity, by
# Magic's sky130A layer names; a gate layer's polarity is read from its name.
DIFFUSION = {"n": ("ndiff", "ndiffc", "ndiffres"), "p": ("pdiff", "pdiffc", "pdiffres")}
_GATE_NAME = {"n": re.compile(r"nmos|nfet"), "p": re.compile(r"pmos|pfet")}


class LodError(ValueError):
    """SA/SB cannot be measured or matched for a cell's devices (names the cell)."""


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int


@dataclass(frozen=True)
class Lod:
    sa: float            # um, effective (BSIM4's irregular-diffusion rule)
    sb: float


def mag_rects(path: Path, cell: str) -> dict:
    """layer -> [Rect] of a flat .mag (a subcell `use` is refused)."""
    rects, layer = defaultdict(list), None
    for line in Path(path).read_text().splitlines():
        if line.startswith("use "):
            raise LodError(f"{cell}: {path} is not flat (uses a subcell); LOD needs a flat layout")
        m = re.match(r"^<< (\S+) >>", line)
        if m:
            layer = m.group(1)
        elif line.startswith("rect ") and layer:
            rects[layer].append(Rect(*(int(v) for v in line.split()[1:5])))
    return rects


def _polarity(layer: str, cell: str) -> str:
    for pol, pat in _GATE_NAME.items():
        if pat.search(layer):
            return pol
    raise LodError(f"{cell}: transistor layer {layer!r} is neither n nor p")


def _is_gate(layer: str, pol: str) -> bool:
    """A transistor layer of polarity `pol` (and of no other)."""
    other = "p" if pol == "n" else "n"
    return bool(_GATE_NAME[pol].search(layer)) and not _GATE_NAME[other].search(layer)


def _extent(intervals, lo: int, hi: int) -> tuple:
    """The connected stretch of `intervals` (x1, x2) that holds [lo, hi]."""
    changed = True
    while changed:
        changed = False
        for a, b in intervals:
            if a < lo <= b:
                lo, changed = a, True
            if a <= hi < b:
                hi, changed = b, True
    return lo, hi


def gate_lod(gate: Rect, active: list, length: int, unit: float) -> Lod:
    """SA/SB of one gate in `active` (Rects of its diffusion and gates),
    channel along x if the gate's x side is `length`, else along y."""
    if gate.x2 - gate.x1 != length:
        if gate.y2 - gate.y1 != length:
            raise LodError(f"gate {gate} has no side of the device's length {length}")
        swap = lambda r: Rect(r.y1, r.x1, r.y2, r.x2)      # noqa: E731 - channel along y
        gate, active = swap(gate), [swap(r) for r in active]
    half = length * unit / 2
    ys = sorted({gate.y1, gate.y2} | {y for r in active for y in (r.y1, r.y2) if gate.y1 < y < gate.y2})
    inv_a = inv_b = 0.0
    for y0, y1 in zip(ys, ys[1:]):
        ym = (y0 + y1) / 2
        lo, hi = _extent(sorted((r.x1, r.x2) for r in active if r.y1 < ym < r.y2), gate.x1, gate.x2)
        share = (y1 - y0) / (gate.y2 - gate.y1)
        inv_a += share / ((gate.x1 - lo) * unit + half)
        inv_b += share / ((hi - gate.x2) * unit + half)
    return Lod(round(1 / inv_a - half, 4), round(1 / inv_b - half, 4))


@dataclass(frozen=True)
class ExtDevice:
    x: int               # lower-left corner of the gate, Magic's internal units
    y: int
    model: str
    w: int
    l: int
    gate: str
    terminals: tuple     # ((node, area units^2, perimeter units), ...) sorted


def ext_devices(text: str, sizes: dict | None = None) -> list:
    """The `device` lines of a Magic .ext / .res.ext; `sizes` {(x, y): (w,
    l)} for a .res.ext, whose lines carry no w/l (taken from the .ext by the
    device's position)."""
    out = []
    for line in text.splitlines():
        if not line.startswith("device "):
            continue
        toks = re.findall(r'"[^"]*"|\S+', line)
        params = dict(t.split("=", 1) for t in toks[7:] if "=" in t and not t.startswith('"'))
        rest = [t.strip('"') for t in toks[7:] if "=" not in t or t.startswith('"')]
        terms = []
        for i in range(4, len(rest) - 2, 3):          # node, length, "area,perimeter"
            area, perim = (int(v) for v in rest[i + 2].split(","))
            terms.append((rest[i], area, perim))
        x, y = int(toks[3]), int(toks[4])
        w, l = (int(params["w"]), int(params["l"])) if "w" in params else (sizes or {}).get((x, y), (None, None))
        if w is None:
            raise LodError(f"device at ({x}, {y}) has no w/l in the .ext")
        out.append(ExtDevice(x, y, toks[2], w, l, rest[1], tuple(sorted(terms))))
    return out


def device_lods(rects: dict, devs: list, unit: float, cell: str) -> list:
    """[(ExtDevice, Lod)] for every device."""
    gates = {(r.x1, r.y1): (layer, r) for layer, rs in rects.items()
             if _is_gate(layer, "n") or _is_gate(layer, "p") for r in rs}
    out = []
    for d in devs:
        if (d.x, d.y) not in gates:
            raise LodError(f"{cell}: no transistor rect at ({d.x}, {d.y}) for {d.model}")
        layer, gate = gates[(d.x, d.y)]
        pol = _polarity(layer, cell)
        active = [r for name, rs in rects.items() if name in DIFFUSION[pol] or _is_gate(name, pol) for r in rs]
        try:
            out.append((d, gate_lod(gate, active, d.l, unit)))
        except LodError as e:
            raise LodError(f"{cell}: {e}") from None
    return out


def _node(name: str) -> str:
    return name.rstrip("#")


def _unit(subckt: str, devs: list, cell: str) -> float:
    """um per Magic internal unit: the netlist's widths (um) over the .ext's
    (units), summed over the same set of devices."""
    ws = [spice_number(p.split("=", 1)[1]) for ln in subckt.splitlines() if ln[:1].upper() == "X"
          for p in ln.split() if p.lower().startswith("w=")]
    if len(ws) != len(devs) or not devs:
        raise LodError(f"{cell}: {len(ws)} transistors in the netlist, {len(devs)} devices in Magic's .ext")
    return sum(ws) / sum(d.w for d in devs)


def _matches(line: str, d: ExtDevice, unit: float) -> bool:
    """Netlist transistor line `line` is Magic device `d` (model, size,
    gate, and each source/drain node with its area and perimeter)."""
    toks = line.split()
    p = {k.lower(): spice_number(v) for k, v in (t.split("=", 1) for t in toks if "=" in t)}
    nodes = [t for t in toks[1:] if "=" not in t]
    drain, gate, source, model = nodes[0], nodes[1], nodes[2], nodes[4]
    mine = sorted([(_node(drain), p.get("ad", 0.0), p.get("pd", 0.0)), (_node(source), p.get("as", 0.0), p.get("ps", 0.0))])
    theirs = sorted((_node(n), a * unit * unit, pr * unit) for n, a, pr in d.terminals)
    close = lambda a, b: abs(a - b) <= 1e-4 * max(1.0, abs(b))      # noqa: E731 - Magic writes 6 digits
    return (model == d.model and _node(gate) == _node(d.gate) and close(p["w"], d.w * unit)
            and close(p["l"], d.l * unit) and len(theirs) == 2
            and all(m[0] == t[0] and close(m[1], t[1]) and close(m[2], t[2]) for m, t in zip(mine, theirs)))


def with_lod(text: str, ext: str, layout: Path, cell: str, res_ext: str | None = None) -> str:
    """Subcircuit `cell` of `text` (a Magic netlist) with `sa=`/`sb=` on every
    transistor, measured on `layout` (the .mag Magic extracted) for the
    devices of `ext` (Magic's .ext), named as in `res_ext` (extresist's
    .res.ext) for a netlist written from it."""
    sub = subckt_text(text, cell)
    if re.search(r"\bs[ab]=", sub, re.I):
        raise LodError(f"{cell}: the netlist already carries sa/sb")
    devs = ext_devices(ext)
    if res_ext is not None:
        devs = ext_devices(res_ext, {(d.x, d.y): (d.w, d.l) for d in devs})
    unit = _unit(sub, devs, cell)
    todo = device_lods(mag_rects(layout, cell), devs, unit, cell)
    out = []
    for line in sub.splitlines():
        if line[:1].upper() == "X":
            hit = next((i for i, (d, _) in enumerate(todo) if _matches(line, d, unit)), None)
            if hit is None:
                raise LodError(f"{cell}: no Magic device matches {line!r}")
            lod = todo.pop(hit)[1]
            line = f"{line} sa={lod.sa:g} sb={lod.sb:g}"
        out.append(line)
    return "\n".join(out) + "\n"
