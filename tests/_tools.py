"""The two tool calls the library tests share: OpenSTA reading a Liberty
file, Yosys synthesising a case and mapping it with one command."""
from __future__ import annotations

import json
import os
import subprocess
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def opensta_read(lib: Path, tmp: Path) -> tuple:
    """(return code, everything OpenSTA printed) for `read_liberty lib`."""
    tcl = Path(tmp) / "read_liberty.tcl"
    tcl.write_text(f"read_liberty {lib}\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, timeout=120)
    return p.returncode, (p.stdout + p.stderr).strip()


def yosys_map(design: str, top: str, command: str, out: Path) -> tuple:
    """Synthesise tests/cases/`design` (top `top`), run `command` (abc or
    dfflibmap with a Liberty), return (return code, log, mapped cell types)."""
    p = subprocess.run(["yosys", "-q", "-p", f"read_verilog {CASES / design}; synth -top {top}; "
                        f"{command}; opt_clean; write_json {out}"],
                       capture_output=True, text=True, timeout=300, env=dict(os.environ, TMPDIR="/tmp"))
    if p.returncode:
        return p.returncode, p.stdout + p.stderr, []
    cells = json.loads(Path(out).read_text())["modules"][top]["cells"].values()
    return 0, p.stdout + p.stderr, [c["type"] for c in cells]
