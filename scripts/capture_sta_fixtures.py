"""Capture OpenSTA output for the parsers' golden tests (tests/test_golden.py).

Runs Lucor's own Tcl templates with the committed sample library and the
two-inverter pipeline of tests/cases, and saves what OpenSTA printed into
tests/fixtures/opensta/ (output of the installed OpenSTA, taken as it came).
Run again only when OpenSTA's version changes: python3 scripts/capture_sta_fixtures.py
(--pocv-only: the statistical-mode fixtures alone; --latch-only: the latch path reports)."""
from __future__ import annotations

import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lucor.sta.runner import run_sta, write_vars  # noqa: E402

OUT = ROOT / "tests" / "fixtures" / "opensta"
LIB = ROOT / "samples" / "lucor_tt_025C_1v80.lib"
CASES = ROOT / "tests" / "cases"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    version = subprocess.run(["sta", "-version"], capture_output=True, text=True).stdout.strip()
    work = Path(tempfile.mkdtemp(prefix="lucor-capture-"))
    common = dict(libs=[str(LIB)], verilog=str(CASES / "pipe2.v"), top="pipe2")
    # report_dcalc of two stages and report_checks -format json (paths.tcl's
    # own commands, without write_path_spice)
    tcl = work / "dcalc_checks.tcl"
    tcl.write_text(
        "foreach lib $libs { read_liberty $lib }\nread_verilog $verilog\nlink_design $top\n"
        "read_spef $spef\ncreate_clock -name clk -period 5 [get_ports clk]\nset_propagated_clock [all_clocks]\n"
        "set_input_transition 0.122 [get_ports {clk d_in}]\nset_input_delay 0 -clock clk [get_ports d_in]\n"
        "report_checks -rise_to u_c/D -path_delay max -format json -digits 6 > $out_dir/checks_rise.json\n"
        "foreach s {{u_l CLK Q} {u_s1 A Y}} {\n  lassign $s inst from to\n"
        "  puts \"LUCOR_POINT rise:$inst\"\n  report_dcalc -from $inst/$from -to $inst/$to -digits 6\n"
        "  puts \"LUCOR_END rise:$inst\"\n}\n")
    out = _run(tcl, dict(common, spef=str(CASES / "pipe2.spef"), out_dir=str(work)), work)
    (OUT / "report_dcalc.txt").write_text(out)
    (OUT / "report_checks.json").write_text((work / "checks_rise.json").read_text())
    out = run_sta("dyn_power.tcl", dict(common, period=5, slew=0.122, activity=0.5, duty=0.5,
                                        flop_q=["u_l/Q", "u_c/Q"]), work / "power")
    (OUT / "report_power.txt").write_text(out)
    (OUT / "VERSION").write_text(f"OpenSTA {version}\n")
    print(f"captured OpenSTA {version} output into {OUT}")


def capture_pocv():
    """OpenSTA's statistical mode (lucor/sta/pocv.py's templates) over the
    SYNTHETIC LVF test library: pipe2 with its SPEF and the 5-stage ring, in
    both modes."""
    from lucor.characterise.flow import make_env
    from lucor.designs.design import Pipeline
    from lucor.designs.ring import Ring
    from lucor.sta import pocv
    env = make_env()
    lib = [CASES / "synthetic_lvf_tt.lib"]
    work = Path(tempfile.mkdtemp(prefix="lucor-capture-pocv-"))
    for mode in pocv.MODES:
        _, out = pocv.sta_paths(env, Pipeline(2), lib, work, mode, CASES)
        (OUT / f"pocv_pipe2_{mode}.txt").write_text(out)
        _, out = pocv.sta_ring(env, Ring(5), lib, work, mode)
        (OUT / f"pocv_ring5_{mode}.txt").write_text(out)
    print(f"captured OpenSTA's statistical-mode output into {OUT}")


def capture_latch():
    """The latch pipeline lpipe5_5 (tests/cases) through latchpaths.tcl over
    the sample library: the launch and borrow kinds' reports of each edge at
    the capturing D and at the latch's D."""
    from lucor.cells.table import subckt_library
    from lucor.characterise.flow import make_env
    from lucor.correlate import latchpaths as lp
    from lucor.designs.latchpipe import LatchPipeline
    env = make_env()
    work = Path(tempfile.mkdtemp(prefix="lucor-capture-latch-"))
    cells = work / "cells.spice"
    cells.write_text(subckt_library())
    pipe = LatchPipeline(5, 5)
    lp.prepare(env, pipe, [LIB], work, 0.1224745, cells, CASES)
    for kind in lp.KINDS:
        for name in ("to_latch", "checks"):
            for e in lp.EDGES:
                (OUT / f"latch_{kind}_{name}_{e}.txt").write_text((work / pipe.top / kind / f"{name}_{e}.txt").read_text())
    print(f"captured OpenSTA's latch path reports into {OUT}")


def _run(tcl: Path, variables: dict, work: Path) -> str:
    """OpenSTA on a script outside the templates folder, as run_sta does."""
    write_vars(work / "vars.tcl", **variables)
    driver = work / "run.tcl"
    driver.write_text(f"source {work / 'vars.tcl'}\nsource {tcl}\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(driver)], cwd=work,
                       capture_output=True, text=True, timeout=600)
    if p.returncode:
        raise SystemExit(f"OpenSTA failed on {tcl}:\n{p.stdout}{p.stderr}")
    return p.stdout + p.stderr


if __name__ == "__main__":
    if "--pocv-only" in sys.argv:        # the statistical-mode fixtures alone
        capture_pocv()
    elif "--latch-only" in sys.argv:     # the latch path reports alone
        capture_latch()
    else:
        main()
        capture_pocv()
        capture_latch()
