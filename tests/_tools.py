"""What the library tests share: OpenSTA reading a Liberty file, Yosys
synthesising a case and mapping it with one command, a cell's own
Liberty file read back (its pins and timing groups), and a script run on a
copy of lucor/ with a planted patch (tests/planted/) applied."""
from __future__ import annotations

import json
import os
import subprocess
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
PLANTED = ROOT / "tests" / "planted"


def run_copy(tmp: Path, patch: str, subs: dict, script: str, payload) -> subprocess.CompletedProcess:
    """`script` in a subprocess importing a copy of lucor/ (in tmp/copy)
    with tests/planted/`patch` applied, its placeholders filled from `subs`
    -- a deliberate test bug, never applied to the repository; `payload`
    is unpickled into the script's name `payload`."""
    import pickle
    import shutil
    import sys
    tmp = Path(tmp)
    copy = tmp / "copy"
    shutil.copytree(ROOT / "lucor", copy / "lucor", ignore=shutil.ignore_patterns("__pycache__"))
    text = (PLANTED / patch).read_text()
    for k, v in subs.items():
        text = text.replace(k, v)
    p = subprocess.run(["patch", "-p1", "--batch"], input=text, cwd=copy, capture_output=True, text=True)
    assert p.returncode == 0, f"{patch} does not apply: {p.stdout}{p.stderr}"
    (tmp / "payload.pkl").write_bytes(pickle.dumps(payload))
    head = (f"import pickle, sys\nfrom pathlib import Path\nsys.path.insert(0, {str(copy)!r})\nimport lucor\n"
            f"assert lucor.__file__.startswith({str(copy)!r}), lucor.__file__\n"
            f"payload = pickle.loads(Path({str(tmp / 'payload.pkl')!r}).read_bytes())\n")
    return subprocess.run([sys.executable, "-c", head + script], cwd=tmp, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(copy)))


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


def cell_lib(characterised, name: str) -> Path:
    """The session's per-cell Liberty file of `name`."""
    _, _, paths, _ = characterised
    got = [p for p in paths if p.name == f"{name}.lib"]
    assert got, f"{name}: not written into the session's library (left out by its gates: tests/test_gates.py)"
    return got[0]


def cell_pins(path: Path) -> tuple:
    """(the cell group, pin name -> pin group) of a one-cell Liberty file."""
    from liberty.parser import parse_liberty
    cell = parse_liberty(Path(path).read_text()).get_groups("cell")[0]
    return cell, {str(p.args[0]).strip('"'): p for p in cell.get_groups("pin")}


def timing_groups(pin, ttype: str) -> list:
    """A pin group's timing groups of one timing_type."""
    return [t for t in pin.get_groups("timing") if str(t["timing_type"]) == ttype]

