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


def extracted_env(env, cells, extractions: dict, kind: str = "rc"):
    """A SimEnv (NetlistEnv) in which each of `cells` (Lucor Cells) is
    simulated from its extraction (`extractions`: cell name -> Extraction,
    the extracted subcircuit named as the cell's layout): the input path of
    Lucor's own cells once they have layouts -- `characterise(extracted_env(
    ...), cells)` then writes their Liberty from the laid-out netlists.  The
    flip-flop's decks need its storage nets named S and M in the layout
    (labels), as in lucor/cells/dff.spice."""
    from .netlist import NetlistEnv, render
    texts = {c.name: render(extractions[c.name].path(kind).read_text(), extractions[c.name].cell, c)
             for c in cells}
    return NetlistEnv(env.corner, env.models, {}, env.numerics, env.edge, env.check, netlists=texts,
                      cells={c.name: c for c in cells})
