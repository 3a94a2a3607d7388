"""LVS: an extraction against the kit's own schematic netlist.

Netgen is called directly (`netgen -batch lvs`) with the kit's setup file
(libs.tech/netgen/sky130A_setup.tcl) on Magic's device-only netlist and
the cell's subcircuit in libs.ref/sky130_fd_sc_hd/spice (read in place).
Netgen must report a unique match with no property error; besides, the
device list (model, W, L) of every extracted netlist -- devices only, with
capacitances, with resistances -- must equal the schematic's, so the
parasitic netlists the characterisation runs are the devices LVS passed.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ..gates.shipped import kit_netlist_path
from ..kit import KitError, pdk_root
from .magic import KINDS, Extraction
from .netlist import devices, subckt_text

# Netgen compares two small cells in ~0.5 s (measured, inv_1 and dfxtp_1,
# most of it reading the kit's whole schematic file).
NETGEN_TIMEOUT_S = 120


class LvsError(RuntimeError):
    """An extraction does not match the kit's schematic netlist."""


@dataclass(frozen=True)
class LvsResult:
    cell: str
    devices: int               # transistors in the schematic (= in each extraction)
    sizes: tuple               # sorted (model, w um, l um, count) of the schematic
    report: Path               # Netgen's report
    seconds: float


def netgen_setup() -> Path:
    path = pdk_root() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    if not path.is_file():
        raise KitError(f"the kit's Netgen setup is missing: {path}")
    return path


def _size_list(text: str, cell: str) -> Counter:
    return Counter((d.model, d.w, d.l) for d in devices(subckt_text(text, cell)))


def run_netgen(layout: Path, cell: str, schematic: Path, report: Path) -> str:
    """Netgen's verdict text; raises LvsError on anything but a unique match."""
    exe = shutil.which("netgen")
    if not exe:
        raise LvsError("Netgen (netgen) is not on PATH")
    try:
        proc = subprocess.run([exe, "-batch", "lvs", f"{layout} {cell}", f"{schematic} {cell}",
                               str(netgen_setup()), str(report), "-json"],
                              cwd=report.parent, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=NETGEN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LvsError(f"{cell}: Netgen did not finish in {NETGEN_TIMEOUT_S} s") from None
    text = report.read_text() if report.is_file() else ""
    verdict = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    problems = []
    if proc.returncode != 0:
        problems.append(f"exit code {proc.returncode}")
    if not verdict or verdict[-1].strip() != "Circuits match uniquely.":
        problems.append(f"final result {verdict[-1].strip() if verdict else 'missing'!r}")
    if re.search(r"Property errors were found", text):
        problems.append("property (device size) errors")
    js = report.with_suffix(".json")
    if js.is_file():
        top = json.loads(js.read_text())[-1]
        if top.get("badnets") or top.get("badelements"):
            problems.append(f"{len(top.get('badnets', []))} unmatched nets, "
                            f"{len(top.get('badelements', []))} unmatched devices")
    else:
        problems.append("no JSON report")
    if problems:
        raise LvsError(f"{cell}: LVS failed ({'; '.join(problems)}); Netgen report {report}")
    return verdict[-1]


def lvs(ext: Extraction, schematic: Path | None = None) -> LvsResult:
    """Netgen on the device-only extraction, then the device lists of all
    three extracted netlists against the schematic's."""
    schematic = Path(schematic or kit_netlist_path())
    report = ext.lvs.parent / "lvs.out"
    t0 = time.perf_counter()
    run_netgen(ext.lvs, ext.cell, schematic, report)
    seconds = time.perf_counter() - t0
    want = _size_list(schematic.read_text(), ext.cell)
    for kind in KINDS:
        got = _size_list(ext.path(kind).read_text(), ext.cell)
        if got != want:
            diff = sorted((got - want).items()) + sorted((want - got).items())
            raise LvsError(f"{ext.cell}: {kind} extraction's devices differ from the schematic's "
                           f"(model, w, l: extra/missing {diff})")
    sizes = tuple(sorted((m, w, l, n) for (m, w, l), n in want.items()))
    return LvsResult(ext.cell, sum(want.values()), sizes, report, seconds)
