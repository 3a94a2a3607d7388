"""Extract and LVS a list of cells (`make extract`).

Kit cells by default: their layouts (libs.ref/sky130_fd_sc_hd/mag) and
schematics (libs.ref/sky130_fd_sc_hd/spice) are read in place.  Lucor's own
cells, once they have layouts, take the same path with `layout_dir` (their
.mag files, named as the cell) and `schematic` (a SPICE file holding each
cell's schematic subcircuit in the kit's port form: pins, VGND, VNB, VPB,
VPWR); see README, "Extracted cells".
"""
from __future__ import annotations

from pathlib import Path

from .kitcells import CELLS
from .lvs import lvs
from .magic import extract_cell


def extract_all(names, out_dir: Path, layout_dir: Path | None = None, schematic: Path | None = None) -> list:
    """[(Extraction, LvsResult)] per cell, in order; the first cell that does
    not extract or does not match raises (ExtractionError / LvsError)."""
    if (layout_dir is None) != (schematic is None):
        raise ValueError("cells of our own need both their layouts and their schematic netlist")
    out = []
    for name in names or CELLS:
        ext = extract_cell(name, out_dir, layout_dir)
        out.append((ext, lvs(ext, schematic)))
    return out
