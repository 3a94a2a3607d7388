"""Write tests/cases/synthetic_lvf_tt.lib: a SYNTHETIC test input for the
statistical-STA runner (lucor/sta/pocv.py), never a result.

It is the committed typical sample library (samples/) cut to the three cells
the pipelines and rings use (INV x1, the ring's enable NAND, the flip-flop),
with LVF groups added beside every delay and transition table whose values
are a fixed fraction of the nominal table -- invented numbers, chosen only so
that a test can predict what OpenSTA must print:
  ocv_sigma_*     = SIGMA_FRAC x nominal            (normal mode)
  ocv_std_dev_*   = SIGMA_FRAC x nominal            (skew_normal mode)
  ocv_mean_shift_* = SHIFT_FRAC x nominal
  ocv_skewness_*  = SKEWNESS (a constant)
Run: python3 scripts/make_synthetic_lvf.py (rewrites the file; --all-cells OUT
writes every cell of the sample library to OUT instead).
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SRC = ROOT / "samples" / "lucor_tt_025C_1v80.lib"
OUT = ROOT / "tests" / "cases" / "synthetic_lvf_tt.lib"
CELLS = ("lucor_inv_1", "lucor_ennand_1", "lucor_dfxtp_1")
SIGMA_FRAC = 0.05
SHIFT_FRAC = 0.01
SKEWNESS = 0.5
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
_BLOCK = re.compile(r"^( *)(" + "|".join(TABLES) + r") \((\w+)\) \{\n(.*?)^\1\}\n", re.M | re.S)


def cell_blocks(text: str) -> tuple:
    """(header up to the first cell, {cell: its block})."""
    starts = [(m.start(), m.group(1)) for m in re.finditer(r"^  cell \((\w+)\) \{$", text, re.M)]
    header = text[:starts[0][0]]
    blocks = {}
    for i, (pos, name) in enumerate(starts):
        end = starts[i + 1][0] if i + 1 < len(starts) else text.rindex("}")
        blocks[name] = text[pos:end]
    return header, blocks


def _scaled(body: str, f) -> str:
    head, _, vals = body.partition("values (")
    nums = re.sub(r"-?\d[\d.]*(?:e[-+]?\d+)?", lambda m: f"{f(float(m.group(0))):.6g}", vals)
    return head + "values (" + nums


_OCV = re.compile(r"^( *)ocv_\w+ \(\w+\) \{\n.*?^\1\}\n", re.M | re.S)


def add_lvf(block: str) -> str:
    """The block's NLDM delay and transition tables each followed by invented
    LVF groups (any variation groups the sample carries are removed first:
    the synthetic numbers replace them)."""
    block = _OCV.sub("", block)

    def one(m):
        ind, table, tmpl, body = m.groups()
        groups = [("ocv_sigma_", lambda v: SIGMA_FRAC * v), ("ocv_std_dev_", lambda v: SIGMA_FRAC * v),
                  ("ocv_mean_shift_", lambda v: SHIFT_FRAC * v), ("ocv_skewness_", lambda v: SKEWNESS)]
        out = m.group(0)
        for prefix, f in groups:
            sig = f"{ind}  sigma_type : early_and_late;\n" if prefix == "ocv_sigma_" else ""
            out += f"{ind}{prefix}{table} ({tmpl}) {{\n{sig}{_scaled(body, f)}{ind}}}\n"
        return out
    return _BLOCK.sub(one, block)


def main(argv=()) -> int:
    """`--all-cells OUT`: every cell of the sample library, written to OUT
    (not committed: for trying the real-logic paths, which need every cell)."""
    out, cells = OUT, CELLS
    header, blocks = cell_blocks(SRC.read_text())
    if "--all-cells" in argv:
        out, cells = Path(argv[list(argv).index("--all-cells") + 1]), tuple(blocks)
    header = header.replace("library (lucor_tt_025C_1v80)", "library (synthetic_lvf_tt)")
    # the sample's gates comment (its cells left out, its dropped variation
    # groups) is the sample's verdict, not this file's: not carried over
    header = re.sub(r"^/\*\n \* Gates at .*?^ \*/\n", "", header, flags=re.M | re.S)
    lines = header.splitlines(keepends=True)
    which = "every cell" if cells != CELLS else "INV x1, enable NAND and flip-flop"
    lines[0] = (f"/* SYNTHETIC TEST INPUT (scripts/make_synthetic_lvf.py): the sample library's {which} "
                f"with invented LVF tables (sigma = {SIGMA_FRAC:g} x nominal, mean shift = "
                f"{SHIFT_FRAC:g} x nominal, skewness {SKEWNESS:g}); not a measurement */\n")
    text = "".join(lines) + "".join(add_lvf(blocks[c]) for c in cells) + "}\n"
    out.write_text(text)
    print(f"wrote {out} ({len(text)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
