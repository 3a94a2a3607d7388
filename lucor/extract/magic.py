"""Extract a kit cell's layout with Magic (templates/extract.tcl).

Magic runs with the kit's own magicrc (libs.tech/magic/sky130A.magicrc,
which loads the kit's tech file and puts the kit's .mag libraries on its
path), so the layout is read in place; everything Magic writes goes into a
work folder under the output directory (build/extract by default), never
into the repository.  Three netlists per cell from Magic (see the template):
devices only (for LVS), devices + capacitances, devices + capacitances +
resistances; and the last with its capacitances corrected
(netlist.rc_capacitances), the models' diffusion resistance off
(netlist.diffusion_once) and each transistor's length of diffusion
measured on the layout (lod.py).
"""
from __future__ import annotations

import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from ..kit import KitError, pdk_root
from ..sta.runner import write_vars
from .lod import with_lod
from .netlist import canonical, diffusion_once, rc_capacitances

TEMPLATE = Path(__file__).resolve().parent / "templates" / "extract.tcl"

# Every parasitic capacitance is kept (threshold 0 fF): the smallest the
# extractor writes on these cells is ~0.1 aF, and a threshold would be a
# choice that needs a study; 0 drops nothing.
CTHRESH_FF = 0
# A Magic run is ~0.5 s per cell (measured: inv_1 0.53 s, dfxtp_1 ~1 s with
# extresist); anything near this is a hung interpreter.
MAGIC_TIMEOUT_S = 120
# The netlists of one extraction, by the name the rest of Lucor uses: Magic
# writes lvs, c and rc_magic (templates/extract.tcl); rc_twice is rc_magic
# with each net's capacitance made the C extraction's (netlist.rc_capacitances:
# extresist double-counts or grounds coupling capacitance); rc_nolod is
# rc_twice with the models' own source/drain diffusion resistance off, since
# extresist extracts it (netlist.diffusion_once); rc is rc_nolod with each
# transistor's length of diffusion (sa, sb) measured on the layout (lod.py):
# the extracted netlist.
KINDS = ("lvs", "c", "rc", "rc_nolod", "rc_twice", "rc_magic")
MAGIC_KINDS = ("lvs", "c", "rc_magic")


class ExtractionError(RuntimeError):
    """Magic did not produce a netlist for a cell (names the cell and the log)."""


@dataclass(frozen=True)
class Extraction:
    cell: str                  # kit cell name, e.g. sky130_fd_sc_hd__inv_1
    lvs: Path                  # devices only
    c: Path                    # devices + parasitic capacitances
    rc: Path                   # devices + capacitances (as in c) + resistances, diffusion R once, LOD
    rc_twice: Path             # the same with the models' diffusion resistance too
    rc_magic: Path             # capacitances and resistances as extresist wrote them
    seconds: float             # Magic's wall time
    rc_nolod: Path             # rc without the devices' sa/sb (the models' LOD effect off)

    def path(self, kind: str) -> Path:
        if kind not in KINDS:
            raise ValueError(f"unknown extraction kind {kind!r} (one of {', '.join(KINDS)})")
        return getattr(self, kind)


def magicrc() -> Path:
    path = pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise KitError(f"the kit's Magic start-up file is missing: {path}")
    return path


def kit_layout(cell: str) -> Path:
    path = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "mag" / f"{cell}.mag"
    if not path.is_file():
        raise ExtractionError(f"{cell}: no layout in the kit ({path})")
    return path


def extract_cell(cell: str, out_dir: Path, layout_dir: Path | None = None) -> Extraction:
    """Run Magic on `cell` (a kit cell, or with `layout_dir` a cell whose
    .mag lies there: Lucor's own once it has layouts); netlists are written
    to out_dir/<cell>/{lvs,c,rc}.spice."""
    exe = shutil.which("magic")
    if not exe:
        raise ExtractionError("Magic (magic) is not on PATH")
    if layout_dir is None:
        kit_layout(cell)
    elif not (Path(layout_dir) / f"{cell}.mag").is_file():
        raise ExtractionError(f"{cell}: no layout {Path(layout_dir) / (cell + '.mag')}")
    work = (Path(out_dir) / cell).resolve()
    if work.exists():
        shutil.rmtree(work)              # nothing of an earlier run is read back
    work.mkdir(parents=True)
    outs = {k: work / f"{k}.spice" for k in MAGIC_KINDS}
    vars_path = write_vars(work / "vars.tcl", cell=cell, work=str(work), cthresh=CTHRESH_FF,
                           **{f"{k}_out": str(p) for k, p in outs.items()})
    driver = work / "run.tcl"
    path_line = f"addpath {Path(layout_dir).resolve()}\n" if layout_dir else ""
    driver.write_text(f"{path_line}if {{[catch {{source {vars_path}; source {TEMPLATE}}} err]}} "
                      "{puts \"LUCOR_ERROR $err\"}\nquit -noprompt\n")
    t0 = time.perf_counter()
    try:
        proc = subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(driver)],
                              cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"{cell}: Magic did not finish in {MAGIC_TIMEOUT_S} s (work folder {work})") from None
    seconds = time.perf_counter() - t0
    log = proc.stdout + proc.stderr
    (work / "magic.log").write_text(log)
    err = re.search(r"^LUCOR_ERROR (.*)$", log, re.M)
    missing = [str(p) for p in outs.values() if not p.is_file() or f".subckt {cell}" not in p.read_text()]
    if proc.returncode != 0 or err or f"LUCOR_EXTRACTED {cell}" not in log or missing:
        why = err.group(1) if err else (f"no subcircuit in {', '.join(missing)}" if missing
                                        else f"exit code {proc.returncode}")
        raise ExtractionError(f"{cell}: Magic extraction failed: {why}\n(log {work / 'magic.log'}; tail:\n"
                              + "\n".join(log.splitlines()[-10:]) + ")")
    for p in outs.values():               # one fixed form: Magic's element order varies by run
        p.write_text(canonical(p.read_text(), cell))
    twice, nolod, rc = (work / f"{k}.spice" for k in ("rc_twice", "rc_nolod", "rc"))
    twice.write_text(rc_capacitances(outs["rc_magic"].read_text(), outs["c"].read_text(), cell))
    nolod.write_text(diffusion_once(twice.read_text(), cell))
    layout = Path(layout_dir) / f"{cell}.mag" if layout_dir else kit_layout(cell)
    rc.write_text(with_lod(nolod.read_text(), (work / f"{cell}.ext").read_text(), layout, cell,
                           (work / f"{cell}.res.ext").read_text()))
    return Extraction(cell, outs["lvs"], outs["c"], rc, twice, outs["rc_magic"], seconds, nolod)
