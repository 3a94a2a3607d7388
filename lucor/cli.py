"""Command line: python -m lucor.cli <command> [options]."""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import os
import sys
import time
from pathlib import Path


def _executor(jobs: int | None):
    return cf.ProcessPoolExecutor(max_workers=jobs or os.cpu_count() or 1)


def cmd_lib(args):
    from .cells.table import CELLS, get_cell
    from .characterise.flow import RunStats, characterise_combinational, make_setup, write_cell_libraries
    from .kit import read_corner
    t0 = time.perf_counter()
    corner = read_corner(args.corner)
    setup = make_setup(corner)
    names = args.cells or [n for n, c in CELLS.items() if not c.is_sequential]
    cells = [get_cell(n) for n in names]
    stats = RunStats()
    with _executor(args.jobs) as ex:
        data = characterise_combinational(setup, cells, ex, stats=stats)
    paths = write_cell_libraries(setup, data, Path(args.out))
    for p in paths:
        print(f"wrote {p}")
    print(f"decks {stats.decks} (cached {stats.cached}), points {stats.points}, "
          f"ngspice analysis time {stats.sim_time:.1f} s, wall {time.perf_counter() - t0:.1f} s")


def cmd_merge(args):
    from .liberty.merge import merge
    merge([Path(p) for p in args.inputs], Path(args.out), args.name)
    print(f"wrote {args.out}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="lucor")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("lib", help="characterise cells, one Liberty file per cell")
    p.add_argument("--corner", default="tt_025C_1v80")
    p.add_argument("--out", default="build/tt_025C_1v80/cells")
    p.add_argument("--jobs", type=int, default=None)
    p.add_argument("cells", nargs="*")
    p.set_defaults(fn=cmd_lib)
    p = sub.add_parser("merge", help="merge per-cell Liberty files into one library")
    p.add_argument("--out", required=True)
    p.add_argument("--name", required=True)
    p.add_argument("inputs", nargs="+")
    p.set_defaults(fn=cmd_merge)
    args = ap.parse_args(argv)
    args.fn(args)


if __name__ == "__main__":
    sys.exit(main())
