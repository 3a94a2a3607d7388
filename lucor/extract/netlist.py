"""Netlists not written by Lucor -- Magic's extractions and the kit's
schematic netlists -- read and rendered as a Lucor cell subcircuit.

Both come in the kit's port form (`.subckt NAME A VGND VNB VPB VPWR Y`,
body and well ties VNB/VPB as their own ports).  Rendered for a deck, the
subcircuit takes the cell's name and Lucor's port order (pins, VPWR,
VGND), the wells are tied to the rails (VNB to VGND, VPB to VPWR, as in
every placed row), and a capacitor the tie leaves with both plates on one
rail is dropped.  Devices, parameters and parasitics are kept as written:
Magic's device names are the kit's (sky130_fd_pr__nfet_01v8,
..._pfet_01v8_hvt, ..._special_nfet_01v8; checked by LVS), its W/L are in
um and AD/AS/PD/PS in um^2/um, the units the combined models read under
their own `.option scale=1.0u`, so nothing is mapped.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from ..cells.table import Cell, get_cell
from ..characterise.common import SimEnv

WELL_TIES = {"VNB": "VGND", "VPB": "VPWR"}
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
           "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class NetlistError(ValueError):
    """A netlist (extracted or the kit's) cannot be read or rendered."""


def spice_number(text: str) -> float:
    m = _NUMBER.match(text)
    if not m:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def subckt_text(text: str, name: str) -> str:
    """The `.subckt name ... .ends` block of `text`, continuation lines joined."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    return re.sub(r"\n\+", " ", m.group(0))


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    w: float          # um, as the kit's models read it (scale 1u)
    l: float


def _split(line: str) -> tuple:
    """(element letter, nodes, model or None, params) of one element line."""
    tokens = line.split()
    params = dict(t.split("=", 1) for t in tokens if "=" in t)
    plain = [t for t in tokens if "=" not in t]
    kind = plain[0][0].upper()
    if kind == "X":
        return kind, tuple(plain[1:-1]), plain[-1], params
    if kind in "RC":
        return kind, tuple(plain[1:3]), None, params
    raise NetlistError(f"element kind {kind!r} not expected in a cell netlist: {line!r}")


def devices(subckt: str) -> list:
    """The transistors (X lines) of one subcircuit; W and L in um (the
    kit's `650000u` form and Magic's `0.65` both read as 0.65)."""
    out = []
    for line in subckt.splitlines()[1:]:
        if line[:1].upper() != "X":
            continue
        _, nodes, model, p = _split(line)
        if "w" not in p or "l" not in p:
            raise NetlistError(f"device without w/l: {line!r}")
        w, l = (spice_number(p[k]) for k in ("w", "l"))
        # the kit's schematic writes 650000u (= 0.65, read under scale 1u)
        out.append(Device(line.split()[0], nodes, model, round(w, 6), round(l, 6)))
    return out


def _base(node: str) -> str:
    """A net's name without Magic's '#' and extresist's .tN / .nN sub-node tag."""
    return re.sub(r"\.[tn]\d+$", "", node).rstrip("#")


def _pick(nodes: set, base: str, cell: str) -> str:
    """The node of net `base` to name: the net itself when it is one node,
    else (split by extresist) its first sub-node -- resistively joined to
    the others, so an .ic or .nodeset on it sets the whole net."""
    exact = [n for n in nodes if n in (base, base + "#")]
    split = sorted(n for n in nodes if _base(n) == base)
    if not (exact or split):
        raise NetlistError(f"{cell}: no net {base} in the netlist to name")
    return (exact or split)[0]


def render(text: str, kit_name: str, cell: Cell, names: dict | None = None) -> str:
    """Subcircuit `kit_name` of `text` as Lucor cell `cell`: its name, Lucor's
    port order, wells on the rails; `names` {lucor node: net base name}
    gives internal nets the names Lucor's decks use (the flip-flop's S, M)."""
    lines = subckt_text(text, kit_name).splitlines()
    ports = lines[0].split()[2:]
    if set(ports) - set(WELL_TIES) != set(cell.ports):
        raise NetlistError(f"{kit_name}: ports {ports} do not match cell {cell.name}'s "
                           f"{list(cell.ports)} (+ wells {list(WELL_TIES)})")
    body = [ln for ln in lines[1:-1] if ln.strip() and not ln.startswith("*")]
    nodes = {n for ln in body for n in _split(ln)[1]}
    rename = dict(WELL_TIES)
    for new, base in (names or {}).items():
        if any(n.lower() == new.lower() for n in nodes):
            raise NetlistError(f"{kit_name}: already has a node {new}; cannot name net {base} so")
        rename[_pick(nodes, base, kit_name)] = new
    out = [f"* {kit_name} as {cell.name}", f".subckt {cell.name} {' '.join(cell.ports)}"]
    for ln in body:
        kind, nn, _, _ = _split(ln)
        mapped = tuple(rename.get(n, n) for n in nn)
        if kind == "C" and mapped[0] == mapped[1]:
            continue                      # a well-to-rail capacitance, now on one node
        toks = ln.split()
        out.append(" ".join([toks[0], *mapped, *toks[1 + len(nn):]]))
    out.append(f".ends {cell.name}")
    return "\n".join(out) + "\n"


@dataclass(frozen=True)
class NetlistEnv(SimEnv):
    """A SimEnv whose cells are rendered from given subcircuit texts (an
    extraction, the kit's schematic) and looked up among `cells` first."""
    netlists: dict = field(default_factory=dict, hash=False)    # cell name -> rendered subcircuit
    cells: dict = field(default_factory=dict, hash=False)       # cell name -> Cell

    def subckt(self, cell: Cell) -> str:
        try:
            return self.netlists[cell.name]
        except KeyError:
            raise NetlistError(f"no netlist given for {cell.name} (have {', '.join(self.netlists)})") from None

    def cell(self, name: str) -> Cell:
        return self.cells[name] if name in self.cells else get_cell(name)


@dataclass(frozen=True)
class Parasitics:
    capacitors: int
    total_cap_ff: float        # sum of every capacitor (ground, well and coupling), fF
    resistors: int
    total_res_ohm: float


def parasitics(text: str, name: str) -> Parasitics:
    """Count and sum the C and R elements of one subcircuit."""
    c, r = [], []
    for line in subckt_text(text, name).splitlines()[1:]:
        kind = line[:1].upper()
        if kind in "RC":
            toks = [t for t in line.split() if "=" not in t]
            (c if kind == "C" else r).append(spice_number(toks[3]))
    return Parasitics(len(c), sum(c) / 1e-15, len(r), sum(r))


# Magic's substrate node in these cells' extractions (the p-substrate under
# the cell is labelled VNB in every sky130_fd_sc_hd layout).
SUBSTRATE = "VNB"


def _caps(subckt: str) -> list:
    """[(node a, node b, farads)] of a subcircuit's C lines."""
    out = []
    for line in subckt.splitlines()[1:]:
        if line[:1].upper() == "C":
            toks = [t for t in line.split() if "=" not in t]
            out.append((toks[1], toks[2], spice_number(toks[3])))
    return out


def _ground_caps(caps, base=lambda n: n) -> dict:
    """net -> its summed capacitance to the substrate."""
    g = {}
    for a, b, v in caps:
        if SUBSTRATE in (a, b) and a != b:
            n = base(b if a == SUBSTRATE else a)
            g[n] = g.get(n, 0.0) + v
    return g


def _coupling(caps) -> dict:
    """(net, net) -> summed coupling capacitance, by net base name."""
    out = {}
    for a, b, v in caps:
        if SUBSTRATE not in (a, b):
            k = tuple(sorted((_base(a), _base(b))))
            out[k] = out.get(k, 0.0) + v
    return out


def _net_totals(caps) -> dict:
    tot = {}
    for a, b, v in caps:
        for n in {_base(a), _base(b)} - {SUBSTRATE}:
            tot[n] = tot.get(n, 0.0) + v
    return tot


def rc_capacitances(rc_text: str, c_text: str, name: str) -> str:
    """Magic's extresist netlist with each net's capacitance made the C
    extraction's.  extresist moves every coupling capacitance of a net it
    splits into resistor nodes onto that net's substrate capacitance
    (magic issue #550); where a resistor node keeps the net's own name (the
    ports) ext2spice keeps the coupling capacitors as well, so they count
    twice, and elsewhere the coupling becomes a capacitance to ground.
    Measured: inv_1's Y -- the substrate capacitances of its four resistor
    nodes sum to 0.3889 fF = its 0.0961 fF to the substrate + 0.2928 fF of
    coupling in the C extraction, and the 0.2928 fF of coupling capacitors
    are in the RC netlist too; dfxtp_1 -- the RC netlist keeps 0.75 of the
    C extraction's 7.14 fF of coupling.  Here each net's substrate
    capacitors are scaled to its substrate capacitance in the C extraction
    (extresist's split along the resistors is kept) and every coupling
    capacitor extresist dropped is put back between the two nets' first
    resistor nodes; each net's total is checked against the C extraction."""
    rc_sub, c_sub = subckt_text(rc_text, name), subckt_text(c_text, name)
    rc_caps, c_caps = _caps(rc_sub), _caps(c_sub)
    want, have = _ground_caps(c_caps, _base), _ground_caps(rc_caps, _base)
    kept, coupling = _coupling(rc_caps), _coupling(c_caps)
    extra = [k for k in kept if abs(kept[k] - coupling.get(k, 0.0)) > 1e-6 * coupling.get(k, 1.0)]
    if extra or set(want) - set(have):
        raise NetlistError(f"{name}: RC and C extractions disagree (coupling {extra}, ground "
                           f"{sorted(set(want) - set(have))})")
    lines = rc_sub.splitlines()
    nodes = {n for ln in lines[1:-1] if ln.strip() and not ln.startswith("*") for n in _split(ln)[1]}
    out = []
    for line in lines[:-1]:
        toks = line.split()
        if line[:1].upper() == "C" and SUBSTRATE in toks[1:3] and toks[1] != toks[2]:
            net = _base(toks[2] if toks[1] == SUBSTRATE else toks[1])
            toks[3] = f"{spice_number(toks[3]) * want.get(net, 0.0) / have[net] / 1e-15:.6g}f"
            line = " ".join(toks)
        out.append(line)
    for i, (a, b) in enumerate(k for k in sorted(coupling) if k not in kept):
        out.append(f"Ccoupling{i} {_pick(nodes, a, name)} {_pick(nodes, b, name)} {coupling[(a, b)] / 1e-15:.6g}f")
    out.append(lines[-1])
    text = "\n".join(out) + "\n"
    got, ref = _net_totals(_caps(text)), _net_totals(c_caps)
    bad = [n for n in ref if abs(got.get(n, 0.0) - ref[n]) > 1e-5 * ref[n]]
    if bad:
        raise NetlistError(f"{name}: RC capacitance per net differs from the C extraction's on {bad}")
    return text


# Model parameters that put source/drain diffusion resistance into the
# kit's transistor (models_fet.spice: nrd = nrs = 0.14/w squares at rsh =
# 89.1*nf/w + 443.5 ohm/sq for nfet_01v8).  Magic's extresist already
# extracts the diffusion from each contact to the device's terminal, so in
# an RC extraction the model's own is switched off (nrd=0 nrs=0) and the
# diffusion is counted once.  Measured (tt, Vgs = Vds = 1.8 V, op): the
# model's own diffusion resistance lowers the on-current 5.4 % for nfet_01v8
# w=0.65 (296.2 vs 312.9 uA) and 6.5 % for pfet_01v8_hvt w=1 (133.7 vs 143.1
# uA); Magic's terminal resistors on inv_1 are 153 and 167 ohm (nfet drain,
# source) and 236 and 265 ohm (pfet), the model's own nfet's 125 ohm a side.
DIFFUSION_ONCE = "nrd=0 nrs=0"


def diffusion_once(text: str, name: str) -> str:
    """The subcircuit with every transistor's model diffusion resistance off."""
    out = []
    for line in subckt_text(text, name).splitlines():
        if line[:1].upper() == "X":
            if re.search(r"\bnr[sd]=", line):
                raise NetlistError(f"{name}: device already carries nrd/nrs: {line!r}")
            line = f"{line} {DIFFUSION_ONCE}"
        out.append(line)
    return "\n".join(out) + "\n"


_KIND_ORDER = {"X": 0, "R": 1, "C": 2}


def canonical(text: str, name: str) -> str:
    """Subcircuit `name` of a Magic netlist in one fixed form: element lines
    sorted (devices, resistors, capacitors; each capacitor's plates in name
    order), renamed X0.., R0.., C0...  Magic writes the same elements in a
    different order from run to run (measured: two extractions of a21oi_1
    differ line by line and are equal as sets), which would change every
    deck's text -- and so its cache key -- at each `make extract`."""
    lines = subckt_text(text, name).splitlines()
    body = []
    for ln in lines[1:-1]:
        if not ln.strip() or ln.startswith("*"):
            continue
        toks = ln.split()
        kind = toks[0][0].upper()
        if kind not in _KIND_ORDER:
            raise NetlistError(f"{name}: element kind {kind!r} not expected: {ln!r}")
        if kind == "C":
            toks[1:3] = sorted(toks[1:3])
        body.append((_KIND_ORDER[kind], toks[1:], kind))
    body.sort()
    count = {k: 0 for k in _KIND_ORDER}
    out = [lines[0]]
    for _, rest, kind in body:
        out.append(" ".join([f"{kind}{count[kind]}", *rest]))
        count[kind] += 1
    return "\n".join(out + [lines[-1]]) + "\n"


def net_capacitance(text: str, name: str, net: str) -> float:
    """Every capacitance touching `net` (its resistor nodes included), F."""
    return _net_totals(_caps(subckt_text(text, name))).get(net, 0.0)
