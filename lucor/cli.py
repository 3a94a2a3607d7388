"""Command line: python -m lucor.cli <command> [options]."""
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path


def _usable_cores() -> int:
    from .sim.pool import usable_cores
    return usable_cores()


def _executor(jobs: int | None):
    from .sim.pool import DeckPool
    return DeckPool(jobs)


def cmd_lib(args):
    """Characterise, run the cell-level gates (lucor/gates/run.py) and write
    the cells they let through (the merge is make's), each checked against
    the candidate the gates read; the verdict goes to gates.json beside the
    cells' folder, with the list check's outcome.  With --listed, the run
    fails unless every miss is a left-out row of that list and every such
    row of the cells run still misses (rows of what this run did not judge
    are neither); the merge refuses a verdict whose list check failed."""
    import json
    import pandas as pd
    from .characterise.flow import RunStats
    from .gates.run import run_gates, write_library
    from .gates.offgrid import load_index_rows
    from .gates.verdict import LVF, OFF_GRID, against_list, listed_left_out, unjudged_rows
    from .sim import progress
    t0 = time.perf_counter()
    stats = RunStats()
    lvf = RunStats()
    walls = {}
    out = Path(args.out) if args.out else Path("build") / args.corner / "cells"
    with _executor(args.jobs) as ex:
        workers = ex._max_workers
        env, data = _characterise(args, ex, stats, args.cells)
        walls["nominal"] = time.perf_counter() - t0
        progress.stage("lib: gates")
        t2 = time.perf_counter()
        gated = run_gates(env, data, ex, out.parent / "gates", ongrid=None, kit=None, lvf=False)
        walls["gates"] = time.perf_counter() - t2
        verdict = gated.verdict
        # variation tables for the cells the nominal gates write (none where
        # the corner is left out whole), then their gate on every group
        written = {n: data[n] for n in verdict.written()}
        if args.no_lvf:
            verdict.not_judged[LVF] = "--no-lvf: no variation characterised"
        elif verdict.corner_left_out() or not written:
            verdict.not_judged[LVF] = "the corner is left out whole" if verdict.corner_left_out() else "no cell written"
        else:
            from .characterise.lvf import characterise_lvf
            from .gates.run import gate_variation
            progress.stage("lib: variation (LVF)")
            t1 = time.perf_counter()
            characterise_lvf(env, written, ex, stats=lvf)
            walls["variation (LVF)"] = time.perf_counter() - t1
            progress.stage("lib: variation gate")
            t3 = time.perf_counter()
            gate_variation(env, data, gated, ex)
            walls["gates"] += time.perf_counter() - t3
    og = gated.frames.get(OFF_GRID, pd.DataFrame())
    lipath = out.parent / "loadindex.json"       # each searched table's index and figures (make libraries)
    lipath.parent.mkdir(parents=True, exist_ok=True)
    lipath.write_text(json.dumps(dict(corner=verdict.corner, provenance=verdict.provenance,
                                      tables=load_index_rows(data, og)), indent=1) + "\n")
    og.to_csv(out.parent / "offgrid.csv", index=False)     # every off-grid value judged
    paths, _ = write_library(env, data, verdict, out, None, candidate=gated.candidate.parent / "cells")
    for p in paths:
        print(f"wrote {p}")
    for line in verdict.header_lines():
        print(line)
    if verdict.corner_left_out():
        print(f"corner {env.corner.name} left out whole: the checks' designs need {', '.join(verdict.corner_left_out())}"
              f"; no library written")
    rc = 0
    if args.listed:
        rows = listed_left_out(Path(args.listed), env.corner.name)
        new, stale = against_list(verdict, rows)
        unjudged = unjudged_rows(verdict, rows)
        for gate, item in new:
            print(f"lucor lib: {gate} miss without a left-out row in {args.listed}: {item}", file=sys.stderr)
        for gate, item in stale:
            print(f"lucor lib: left out in {args.listed} but passes now (write it again: remove the row): "
                  f"{gate} {item}", file=sys.stderr)
        for gate, item in unjudged:
            print(f"not judged by this run (its row stands): {gate} {item}")
        verdict.listed = dict(list=str(args.listed), ok=not new and not stale, new=[list(x) for x in new],
                              stale=[list(x) for x in stale], unjudged=[list(x) for x in unjudged])
        rc = 1 if new or stale else 0
    vpath = verdict.to_json(out.parent / "gates.json")
    print(f"verdict {vpath}")
    for what, st in (("nominal", stats), ("variation (LVF)", lvf)):
        if what in walls:
            print(stage_figures(what, walls[what], st, workers))
    print(f"gates: wall {walls['gates']:.1f} s (nominal and variation)")
    cost = og.attrs.get("cost", {})
    nominal_t = stats.sim_time + stats.cached_time
    (out.parent / "offgrid-cost.json").write_text(json.dumps(dict(
        corner=verdict.corner,
        offgrid={k: dict(decks=n, ngspice_s=round(t, 1)) for k, (n, t) in sorted(cost.items())},
        characterisation=dict(decks=stats.decks, ngspice_s=round(nominal_t, 1))), indent=1) + "\n")
    for k, (n, t) in sorted(cost.items()):
        print(f"off-grid gate, {k} points: {n} decks, ngspice {t:.1f} s (cached decks as recorded) = "
              f"{n / max(stats.decks, 1):.3f} of characterisation's decks, {t / nominal_t if nominal_t else float('nan'):.3f} "
              f"of its ngspice time ({stats.decks} decks, {nominal_t:.1f} s)")
    if lvf.decks:
        print(f"variation / nominal ngspice time (all decks, as recorded): "
              f"{(lvf.sim_time + lvf.cached_time) / (stats.sim_time + stats.cached_time):.2f}")
    print(f"wall {time.perf_counter() - t0:.1f} s")
    return rc


def stage_figures(what: str, wall: float, st, workers: int) -> str:
    """One stage of `lib` in figures: its wall, its decks, the ngspice
    analysis time of the decks it simulated and wall x workers / that time
    (1.0: every worker ran ngspice analysis all the stage long; only
    meaningful on a cold cache)."""
    ratio = f"{wall * workers / st.sim_time:.2f}" if st.sim_time > 0 else "n/a (nothing simulated)"
    return (f"{what}: wall {wall:.1f} s, decks {st.decks} (cached {st.cached}, simulated {st.decks - st.cached}), "
            f"ngspice analysis time of the simulated decks {st.sim_time:.1f} s (cached decks had taken "
            f"{st.cached_time:.1f} s), wall x {workers} workers / ngspice {ratio}")


def _characterise(args, ex, stats=None, names=None):
    """Characterise the named cells (default: every cell of the table)."""
    from .cells.table import CELLS, get_cell
    from .characterise.flow import characterise, make_env
    from .kit import read_corner
    env = make_env(read_corner(args.corner))
    from .sim import progress
    cells = [get_cell(n) for n in names] if names else list(CELLS.values())
    data = characterise(env, cells, ex, stats=stats)
    progress.stage(args.cmd)
    return env, data


def cmd_offgrid(args):
    from .correlate.corners import bounds_for_misses
    from .gates.offgrid import INTERVAL_SEED, OFFGRID_SEED, fit_frame, run_off_grid, write_report
    from .correlate.gridcheck import cells_of
    held = [n for p in args.libs for n in cells_of(p)]       # the cells the libraries hold (their gates let through)
    seed = OFFGRID_SEED if args.seed is None else args.seed
    import socket
    from .liberty.build import lucor_commit
    note = (f"The gate's points (seeds {OFFGRID_SEED} and {INTERVAL_SEED}). Run: `python3 -m lucor.cli offgrid "
            f"--corner {args.corner} --libs {' '.join(args.libs)}` (`make offgrid`) on commit {lucor_commit()}, "
            f"host {socket.gethostname()}.")
    if seed != OFFGRID_SEED:        # a new draw: a score with its own report and work folder
        if args.report == "reports/offgrid.md":
            args.report = f"reports/offgrid-seed{seed}.md"
        note = (f"Points drawn with seed {seed} (the seeded points and the interval points), not the gate's "
                f"({OFFGRID_SEED}, {INTERVAL_SEED}): a score on a new draw, "
                f"not the gate. Run: `python3 -m lucor.cli offgrid --seed {seed} --corner {args.corner} --libs "
                f"{' '.join(args.libs)}` on commit {lucor_commit()}, host {socket.gethostname()}.")
    with _executor(args.jobs) as ex:
        env, data = _characterise(args, ex, names=[n for n in (getattr(args, "cells", None) or held) if n in held])
        work = Path("build") / args.corner / ("offgrid" if seed == OFFGRID_SEED else f"offgrid-seed{seed}")
        df = run_off_grid(env, data, args.libs, work, ex, seed=seed,
                          interval_seed=INTERVAL_SEED if seed == OFFGRID_SEED else seed)
        bounds = bounds_for_misses(env, data, df, ex)
    write_report(df, Path(args.report), bounds, title_note=note, fits=fit_frame(data))
    if len(bounds):
        print(bounds.to_string(index=False))
    worst = df.assign(a=df.err.abs()).sort_values("a").iloc[-1]
    print(f"off-grid: {len(df)} values, worst {100 * worst.err:+.2f}% ({worst.arc} {worst.table}), "
          f"outside tolerance: {(~df.ok).sum()}; report {args.report}")
    return 0 if df.ok.all() else 1


def cmd_flipflop(args):
    from .cells.table import CELLS
    from .correlate.flipflop import write_report
    names = [n for n, c in CELLS.items() if c.ff is not None]      # the latch: tests/test_latch.py
    with _executor(args.jobs) as ex:
        env, data = _characterise(args, ex, None, names)
        for i, name in enumerate(names):      # the first at --report, the others beside it
            path = Path(args.report) if i == 0 else Path(args.report).with_name(
                f"{Path(args.report).stem}_{name.split('_')[1]}.md")
            df = write_report(env, data[name], path, ex)
            print(f"{name}: {len(df)} setup/hold points, {df.sims.sum()} searched decks; report {path}")


def cmd_latch(args):
    from .cells.table import CELLS
    from .correlate.latch import write_report
    (name,) = [n for n, c in CELLS.items() if c.is_latch]
    with _executor(args.jobs) as ex:
        env, data = _characterise(args, ex, None, [name])
        df = write_report(env, data[name], Path(args.report), ex)
    misses = [m for ms in df.misses for m in ms]
    print(f"{name}: {len(df)} setup/hold points against direct transients, {len(misses)} misses; report {args.report}")
    return 0


def cmd_paths(args):
    from .characterise.flow import make_env
    from .correlate.paths import run_paths, write_report
    from .kit import read_corner
    env = make_env(read_corner(args.corner))
    slew = env.corner.transition_grid[len(env.corner.transition_grid) // 2]
    with _executor(args.jobs) as ex:
        df = run_paths(env, args.libs, Path("build") / args.corner / "paths", ex, slew=slew)
    write_report(df, Path(args.report), slew)
    for kind, g in df.groupby("kind"):
        w = g.assign(a=g.err.abs()).sort_values("a").iloc[-1]
        print(f"{kind:13s}: {len(g)} values, worst {100 * w.err:+.2f}% (N={w.n} {w.edge} {w.stage}), "
              f"median |err| {100 * g.err.abs().median():.2f}%, outside tolerance {(~g.ok).sum()}")
    print(f"report {args.report}")
    return 0 if df[df.gated].ok.all() else 1


def cmd_realpaths(args):
    from .characterise.flow import make_env
    from .correlate.realpaths import passes, run_realpaths, summary, write_report
    from .kit import read_corner
    env = make_env(read_corner(args.corner))
    t0 = time.perf_counter()
    with _executor(args.jobs) as ex:
        df, runs, pl, sim_time = run_realpaths(env, args.libs, Path("build") / args.corner / "realpaths", ex)
    write_report(df, runs, Path(args.report), sim_time, time.perf_counter() - t0)
    df.to_csv(Path("build") / args.corner / "realpaths" / "realpaths.csv", index=False)   # every value, for study
    print(summary(df).to_string(index=False))
    print(f"report {args.report}")
    return 0 if passes(df) else 1


def cmd_leakage(args):
    from .characterise.flow import make_env
    from .correlate.blockleak import run_block_leakage, stack_check, write_report
    from .kit import read_corner
    env = make_env(read_corner(args.corner))
    with _executor(args.jobs) as ex:
        df = run_block_leakage(env, args.libs, Path("build") / args.corner / "leakage", ex)
    text = "".join(Path(p).read_text() for p in args.libs)
    stack = stack_check(text)
    write_report(df, stack, Path(args.report), env.corner.units.leakage_power)
    w = df.err.abs().max()
    print(f"block leakage: {len(df)} states, worst |err| {100 * w:.5f}%, outside {(~df.ok).sum()}; "
          f"stack order holds: {all(h for _, _, h in stack)}; report {args.report}")
    return 0 if df.ok.all() and all(h for _, _, h in stack) else 1


def cmd_ring(args):
    from .characterise.flow import make_env
    from .correlate.ring import run_rings, write_report
    from .kit import read_corner
    env = make_env(read_corner(args.corner))
    with _executor(args.jobs) as ex:
        df, lk, dead = run_rings(env, args.libs, Path("build") / args.corner / "ring", ex)
    u = env.corner.units
    write_report(df, lk, dead, Path(args.report), u.leakage_w, u.leakage_power)
    print(f"rings: {len(df)}, worst period error {100 * df.err.abs().max():.2f}%, worst leakage error "
          f"{100 * lk.err.abs().max():.4f}%; enable low oscillates: {dead['oscillates']}; report {args.report}")
    return 0 if df.ok.all() and lk.ok.all() and not dead["oscillates"] else 1


def cmd_shipped(args):
    from .gates.shipped import PAIRS, SHIPPED_MEDIAN_TOL, medians, run_shipped, write_report
    with _executor(args.jobs) as ex:
        env, data = _characterise(args, ex, None, list(PAIRS))
        timing, static, cons = run_shipped(env, data, ex)
    write_report(timing, static, cons, Path(args.report))
    med = medians(timing)
    for cell, v in med.items():
        print(f"{cell:16s} median |timing error| vs shipped {100 * v:5.1f}% (bound {100 * SHIPPED_MEDIAN_TOL:.0f}%)")
    print(f"report {args.report}")
    return 0 if (med <= SHIPPED_MEDIAN_TOL).all() else 1


def cmd_extract(args):
    from .extract.flow import extract_all
    t0 = time.perf_counter()
    rows = extract_all(args.cells, Path(args.out), Path(args.layouts) if args.layouts else None,
                       Path(args.schematic) if args.schematic else None)
    for ext, res in rows:
        print(f"{ext.cell:28s} Magic {ext.seconds:4.2f} s, LVS match ({res.devices} devices, Netgen "
              f"{res.seconds:4.2f} s): {ext.c.parent}")
    print(f"extracted {len(rows)} cells, wall {time.perf_counter() - t0:.1f} s")
    return 0


def cmd_extracted(args):
    from .correlate.extracted import run_corners, write_report
    from .extract.flow import extract_all
    from .extract.kitcells import CELLS as KIT_CELLS
    names = args.cells or list(KIT_CELLS)
    rows = extract_all(names, Path(args.out))
    res = []
    with _executor(args.jobs) as ex:
        for corner in args.corners:      # the report is rewritten after each corner
            res += run_corners([corner], names, {e.cell: e for e, _ in rows}, ex,
                               constraints=not args.no_constraints)
            ok = write_report(res, rows, Path(args.report))
            print(f"{corner}: {res[-1].decks} decks, {res[-1].sim_s:.0f} s of ngspice simulated; "
                  f"report {args.report}")
    print(f"report {args.report}")
    return 0 if ok else 1


def cmd_montecarlo(args):
    from .correlate.montecarlo import run_montecarlo, write_report
    from .sim.runner import TOTALS
    t0 = time.perf_counter()
    with _executor(args.jobs) as ex:
        env, data = _characterise(args, ex, None, ["lucor_dfxtp_1"])
        before = dict(TOTALS)
        t1 = time.perf_counter()
        r = run_montecarlo(env, data["lucor_dfxtp_1"], ex, n=args.samples)
        t_mc = time.perf_counter() - t1
    write_report(env, r, Path(args.report))
    jobs = args.jobs or _usable_cores()
    sim = TOTALS["sim_time"] - before["sim_time"]
    print(f"Monte Carlo: {args.samples} samples, {TOTALS['decks'] - before['decks']} decks "
          f"({TOTALS['simulated'] - before['simulated']} simulated), wall {t_mc:.1f} s on {jobs} cores, "
          f"ngspice analysis {sim:.1f} s" + (f", wall x cores / ngspice {t_mc * jobs / sim:.2f}" if sim else
                                             " (all cached)"))
    print(f"99% capture margin {r['margin_ps']:.2f} ps, captured {sum(r['captured'])}/{len(r['captured'])}; "
          f"report {args.report}; total {time.perf_counter() - t0:.1f} s")


def cmd_lvfcheck(args):
    from .characterise.flow import make_env
    from .correlate import lvfcheck, lvfreport
    from .kit import read_corner
    from .sim.runner import TOTALS
    provenance = lvfcheck.require_lvf(args.libs)
    env = make_env(read_corner(args.corner))
    work = Path("build") / args.corner / "lvf"
    t0, before = time.perf_counter(), dict(TOTALS)
    ns, rings, real = lvfcheck.select(args.designs)
    with _executor(args.jobs) as ex:
        truth = lvfcheck.run_truth(env, args.libs, work, ex, n=args.samples, ns=ns, rings=rings, real_designs=real)
    t_mc, sim = time.perf_counter() - t0, TOTALS["sim_time"] - before["sim_time"]
    t1 = time.perf_counter()
    sta = lvfcheck.sta_side(env, args.libs, work / "sta", ns, truth["rings"], truth["real"])
    cmp = lvfcheck.compare(truth["summary"], sta)
    if truth["rings"]:             # where a ring period's sigma comes from (reports/lvf.md)
        truth["ring_sources"] = lvfcheck.ring_sigma_sources(env, truth, args.libs, work / "sta")
        with _executor(args.jobs) as ex:
            truth["ring_ramp"] = lvfcheck.ring_inverter_on_a_ramp(env, truth["rings"][0], args.libs, work / "ramp", ex)
    timing = {"decks": TOTALS["decks"] - before["decks"], "simulated afresh": TOTALS["simulated"] - before["simulated"],
              "ngspice analysis of those": f"{sim:.0f} s",
              "ngspice analysis of every deck (cached ones as recorded)":
                  f"{TOTALS['sim_time_all'] - before['sim_time_all']:.0f} s",
              "Monte Carlo wall": f"{t_mc:.0f} s", "OpenSTA wall": f"{time.perf_counter() - t1:.0f} s"}
    truth["samples"].to_csv(work / "samples.csv", index=False)        # every sample, for study
    cmp.to_csv(work / "comparison.csv", index=False)
    lvfreport.write_report(Path(args.report), env, truth, cmp, provenance, timing, args.libs)
    bad = cmp[~cmp.ok_mean | ~cmp.ok_sigma]
    print(f"LVF check: {len(cmp)} comparisons, outside the pass marks {len(bad)}; worst |err| mean "
          f"{100 * cmp.err_mean.abs().max():.2f}%, sigma {100 * cmp.err_sigma.abs().max():.2f}%; "
          + ", ".join(f"{k} {v}" for k, v in timing.items()) + f"; report {args.report}")
    return 0 if bad.empty else 1


def cmd_bench(args):
    """Cold run into an empty cache, then a warm (all cached) re-run; with
    --montecarlo the 100-sample Monte Carlo too, cold, in the same cache."""
    import tempfile
    from .characterise.flow import RunStats
    from .sim.runner import TOTALS
    jobs = args.jobs or _usable_cores()
    mc = None
    saved = os.environ.get("LUCOR_CACHE")
    with tempfile.TemporaryDirectory(prefix="lucor-bench-") as tmp:
        os.environ["LUCOR_CACHE"] = tmp
        cold = RunStats()
        t0 = time.perf_counter()
        with _executor(jobs) as ex:
            _characterise(args, ex, cold)
        t_cold = time.perf_counter() - t0
        warm = RunStats()
        t0 = time.perf_counter()
        with _executor(jobs) as ex:
            env, data = _characterise(args, ex, warm)
        t_warm = time.perf_counter() - t0
        if args.montecarlo:
            from .correlate.montecarlo import N_SAMPLES, run_montecarlo
            before = dict(TOTALS)
            t0 = time.perf_counter()
            with _executor(jobs) as ex:
                run_montecarlo(env, data["lucor_dfxtp_1"], ex, n=N_SAMPLES)
            mc = (N_SAMPLES, time.perf_counter() - t0, TOTALS["simulated"] - before["simulated"],
                  TOTALS["sim_time"] - before["sim_time"])
    if saved is None:                  # the cold cache is gone: point nothing at it
        os.environ.pop("LUCOR_CACHE", None)
    else:
        os.environ["LUCOR_CACHE"] = saved
    print(f"cores used                 : {jobs}")
    print(f"decks / points             : {cold.decks} / {cold.points}")
    print(f"cold wall time             : {t_cold:.1f} s")
    print(f"sum of ngspice analysis    : {cold.sim_time:.1f} s")
    print(f"wall x cores / ngspice sum : {t_cold * jobs / cold.sim_time:.2f}  (1.0 = no overhead)")
    print(f"warm re-run (all cached)   : {t_warm:.2f} s, cache hits {warm.cached}/{warm.decks}")
    if cold.searches:
        sims = [r.setup_sims + r.hold_sims for r in cold.searches]
        print(f"setup/hold searches        : {len(sims)} table points, simulations per point "
              f"min {min(sims)} / median {sorted(sims)[len(sims) // 2]} / max {max(sims)}")
    if mc:
        n, t_mc, n_dec, sim = mc
        print(f"Monte Carlo, {n} samples    : {n_dec} decks simulated, wall {t_mc:.1f} s, ngspice {sim:.1f} s, "
              f"wall x cores / ngspice {t_mc * jobs / sim:.2f}")


def cmd_lvf(args):
    """The variation tables at each corner (cached when `make lib` wrote
    them), the plan's interpolation study and the check against a fresh
    Monte Carlo (--check-corners), reports/lvf-tables.md."""
    from .characterise.flow import RunStats
    from .characterise.lvf import CHECK_SEED, characterise_lvf
    from .correlate import lvftablesreport
    from .gates import variation as lvftables
    from .sim import progress
    out = []
    with _executor(args.jobs) as ex:
        for corner in args.corners:
            args.corner = corner
            nom, var = RunStats(), RunStats()
            only = dict(x.split(":", 1) for x in args.only_at or [])
            env, data = _characterise(args, ex, nom, only[corner].split(",") if corner in only else None)
            progress.stage(f"lvf {corner}: tables")
            records = characterise_lvf(env, data, ex, stats=var)
            c = dict(env=env, records=records, nominal_s=nom.sim_time + nom.cached_time,
                     lvf_s=var.sim_time + var.cached_time, study=None, check=None)
            lib = Path("build") / corner / f"lucor_{corner}.lib"
            if lib.exists():
                c.update(lib=str(lib), readers=lvftablesreport.readers(lib))
            study = args.study_corners if args.study_corners is not None else args.check_corners
            if corner in study:
                progress.stage(f"lvf {corner}: interpolation study")
                fits = [lvftables.fit_study(env, data[n], lvftablesreport._arc(data[n], pin), lvftablesreport.LVF_PLAN,
                                            ex) for n, pin in lvftablesreport.STUDY_ARCS if n in data]
                c["study"] = pd_concat(fits) if fits else None
            if corner in args.check_corners:
                points = [tuple(int(x) for x in p.split(",")) for p in args.check_points] if args.check_points \
                    else list(lvftablesreport.CHECK_POINTS)
                progress.stage(f"lvf {corner}: check")
                c["check"] = lvfreport_check(env, data, ex, points)
                c["check_seeds"] = f"{CHECK_SEED}..{CHECK_SEED + lvftablesreport.CHECK_SEEDS - 1}"
                c["check_points"] = points
            out.append(c)
            print(f"lvf {corner}: {len(records)} timing groups, variation {c['lvf_s']:.0f} s / nominal "
                  f"{c['nominal_s']:.0f} s of ngspice = x{c['lvf_s'] / c['nominal_s']:.2f}")
    lvftablesreport.write_report(Path(args.report), out)
    print(f"wrote {args.report}")


def pd_concat(frames):
    import pandas as pd
    return pd.concat(frames, ignore_index=True)


def lvfreport_check(env, data, ex, points):
    """The check of reports/lvf-tables.md: every CHECK_ARCS arc and
    CHECK_GROUPS sequential group of the cells characterised, at `points`
    [(row, column)] of the grid (CHECK_POINTS: held out of the plan)."""
    from .characterise.lvf import FF_PLAN, LVF_PLAN
    from .correlate import lvftablesreport as rep
    from .gates import variation as lvftables
    groups = ([(data[n], rep._arc(data[n], pin).arc, LVF_PLAN) for n, pin in rep.CHECK_ARCS if n in data]
              + [(data[n], key, FF_PLAN) for n, key in rep.CHECK_GROUPS if n in data])
    frames = [lvftables.run_check(env, d, key, points, rep.CHECK_COPIES, rep.CHECK_SEEDS, ex,
                                  n_table=plan.samples) for d, key, plan in groups]
    df = pd_concat(frames)
    df.attrs["sim_time"] = sum(f.attrs["sim_time"] for f in frames)
    return df


def cmd_merge(args):
    """Merge per-cell files.  With --gates (the verdict `lib` wrote): the
    verdict must have passed its list check, the inputs must be exactly the
    cells it lets through, byte for byte the files it checked (their
    hashes), and its lines go into the header; a corner left out whole gets no library (any old one is
    removed)."""
    from .kit import KitError
    from .gates.verdict import GateError, Verdict
    from .liberty.merge import merge
    from .liberty.read import LibertyError
    notes = ()
    if args.gates:
        try:
            verdict = Verdict.from_json(Path(args.gates))
        except GateError as e:
            print(f"lucor merge: {e}", file=sys.stderr)
            return 1
        if verdict.corner != args.corner:
            print(f"lucor merge: {args.gates} is the verdict at {verdict.corner}, merging {args.corner}", file=sys.stderr)
            return 1
        if verdict.corner_left_out():
            Path(args.out).unlink(missing_ok=True)
            print(f"corner {args.corner} left out whole (its designs need {', '.join(verdict.corner_left_out())}): "
                  f"no library written")
            return 0
        if not verdict.listed.get("ok"):
            print(f"lucor merge: {args.gates} " + ("failed its list check against " + verdict.listed["list"]
                                                   if verdict.listed else "was never checked against the list")
                  + ": no library from it", file=sys.stderr)
            return 1
        got = sorted(Path(p).stem for p in args.inputs)
        if got != sorted(verdict.written()):
            print(f"lucor merge: inputs {got} are not the cells {args.gates} lets through "
                  f"{sorted(verdict.written())}", file=sys.stderr)
            return 1
        import hashlib
        changed = [p for p in args.inputs if hashlib.sha256(Path(p).read_bytes()).hexdigest()
                   != verdict.files.get(Path(p).stem)]
        if changed:
            print(f"lucor merge: {changed}: not the files lib checked against the gates' candidate "
                  f"({args.gates})", file=sys.stderr)
            return 1
        notes = verdict.header_lines()
    try:
        merge([Path(p) for p in args.inputs], Path(args.out), args.name, args.corner, notes=notes)
    except (LibertyError, KitError) as e:
        print(f"lucor merge: {e}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")


def cmd_check(args):
    """Lint LIB against the corner, then every value of its cells against
    the characterised value at its own grid point (cached flow)."""
    from .correlate.gridcheck import GridMismatch, cells_of, compare_grid
    from .kit import KitError, read_corner
    from .liberty.read import LibertyError, lint
    try:
        lint(args.lib, read_corner(args.corner))
        names = cells_of(args.lib)
    except (LibertyError, KitError) as e:
        print(f"lucor check: {e}", file=sys.stderr)
        return 1
    with _executor(args.jobs) as ex:
        env, data = _characterise(args, ex, None, names)
        if "ocv_sigma_" in Path(args.lib).read_text():      # written with variation: its tables too (cached)
            from .characterise.lvf import characterise_lvf
            characterise_lvf(env, data, ex)
    try:
        n = compare_grid(env, data, args.lib)
    except (GridMismatch, LibertyError) as e:
        print(f"lucor check: {e}", file=sys.stderr)
        return 1
    print(f"check: {args.lib}: {len(names)} cells, {n} values, each equal to its characterised value at corner "
          f"{args.corner}")
    return 0


def cmd_power(args):
    from .characterise.flow import make_env
    from .correlate.dynpower import run_dynamic_power, run_reset_power, write_report
    from .kit import read_corner
    env = make_env(read_corner(args.corner))
    with _executor(args.jobs) as ex:
        df = run_dynamic_power(env, args.libs, Path("build") / args.corner / "power", ex)
        reset = run_reset_power(env, args.libs, Path("build") / args.corner / "power", ex)
    write_report(df, Path(args.report), reset, env.corner.name)
    for name, d in (("dynamic power", df), ("reset pipeline power", reset)):
        print(f"{name}: {len(d)} points, worst |err| {100 * d.err.abs().max():.2f}%, outside {(~d.ok).sum()}")
    print(f"report {args.report}")
    return 0 if df.ok.all() and reset.ok.all() else 1


def cmd_resetpaths(args):
    from .cells.table import CELLS
    from .characterise.flow import characterise, make_env
    from .correlate.resetpaths import run_clear_paths, run_release_checks, run_tied_paths, write_report
    from .kit import read_corner
    env = make_env(read_corner(args.corner))
    work = Path("build") / args.corner / "resetpaths"
    with _executor(args.jobs) as ex:
        tied = run_tied_paths(env, args.libs, work, ex)
        clear, designs = run_clear_paths(env, args.libs, work, ex)
        ff = characterise(env, [CELLS["lucor_dfrtp_1"]], ex)["lucor_dfrtp_1"].flipflop     # cached
        mid = ff.constraint_slews[len(ff.constraint_slews) // 2]
        rel = run_release_checks(env, designs["rstpipe2"], ff.releases[(mid, mid)], mid, work, ex)
    write_report(tied, clear, rel, Path(args.report), env.corner.name)
    for name, d in (("rpipe", tied), ("rstpipe", clear)):
        for kind, g in d.groupby("kind"):
            print(f"{name} {kind:20s}: {len(g)} values, worst {100 * g.err.abs().max():.2f}%, median "
                  f"{100 * g.err.abs().median():.2f}%, outside {(~g.ok).sum()}")
    print(rel.drop(columns=["deck"]).to_string(index=False))
    print(f"report {args.report}")
    gated = ("path_arrival", "path_arrival_merged", "stage_delay")
    return 0 if all(d[d.kind.isin(gated)].ok.all() for d in (tied, clear)) and rel.ok.all() else 1


def cmd_latchpaths(args):
    from .characterise.flow import make_env
    from .correlate.latchpaths import opening_study, run_latch_paths, summary, write_report
    from .kit import read_corner
    env = make_env(read_corner(args.corner))
    with _executor(args.jobs) as ex:
        df = run_latch_paths(env, args.libs, Path("build") / args.corner / "latchpaths", ex)
        study = opening_study(env, args.libs, Path("build") / args.corner / "latchpaths" / "study", ex)
    write_report(df, Path(args.report), args.corner, study=study)
    df.to_csv(Path("build") / args.corner / "latchpaths" / "latchpaths.csv", index=False)   # every value
    print(summary(df).to_string(index=False))
    print(f"report {args.report}")
    return 0 if df[df.gated].ok.all() else 1


def cmd_libraries(args):
    """reports/corners.md's block of what each corner's library holds, from
    the verdicts `make lib CORNER=X` wrote (build/X/gates.json); a corner
    without one is an error, never left blank."""
    import json
    import socket
    from .correlate.corners import libraries_block, put_libraries_block
    from .liberty.build import lucor_commit
    from .gates.verdict import GateError, Verdict
    verdicts = {}
    for c in args.corners:
        path = Path("build") / c / "gates.json"
        if not path.exists():
            print(f"lucor libraries: {path} missing: run make lib CORNER={c} first", file=sys.stderr)
            return 1
        try:
            verdicts[c] = Verdict.from_json(path)
        except GateError as e:
            print(f"lucor libraries: {e}", file=sys.stderr)
            return 1
    made = "; ".join(f"{c} on commit {v.provenance.get('commit', '?')}, host {v.provenance.get('host', '?')}"
                     for c, v in verdicts.items())
    run = (f"Run: `make lib CORNER=X` at each corner ({made}), then `make libraries` (commit {lucor_commit()}, "
           f"host {socket.gethostname()}).")
    indices = {}
    for c in args.corners:            # each searched table's load index (written by lib beside the verdict)
        li = Path("build") / c / "loadindex.json"
        if not li.exists():
            print(f"lucor libraries: {li} missing: run make lib CORNER={c} first", file=sys.stderr)
            return 1
        indices[c] = json.loads(li.read_text())["tables"]
    import pandas as pd
    offgrid = {}
    for c in args.corners:            # the off-grid gate's values and cost (written by lib beside the verdict)
        paths = [Path("build") / c / "offgrid.csv", Path("build") / c / "offgrid-cost.json"]
        for p in paths:
            if not p.exists():
                print(f"lucor libraries: {p} missing: run make lib CORNER={c} first", file=sys.stderr)
                return 1
        offgrid[c] = (pd.read_csv(paths[0]), json.loads(paths[1].read_text()))
    put_libraries_block(Path(args.report), libraries_block(verdicts, run, indices, offgrid))
    for c, v in verdicts.items():
        print(f"{c}: written {len(v.written())}, left out {sorted(v.left_out())}"
              + (f"; corner left out whole ({', '.join(v.corner_left_out())})" if v.corner_left_out() else ""))
    print(f"wrote {args.report}")
    return 0


def cmd_corners(args):
    from .correlate.corners import CORNERS, passes, summary, run_corner, write_report
    with _executor(args.jobs) as ex:
        results = {c: run_corner(c, Path("build") / "corners", ex) for c in (args.corners or CORNERS)}
    write_report(results, Path(args.report))
    df = summary(results)
    print(df.to_string(index=False))
    return 0 if passes(df) else 1


def cmd_convergence(args):
    from .characterise.flow import make_env
    from .correlate.convergence import FAMILIES, study, write_report
    from .kit import read_corner
    env = make_env(read_corner(args.corner))
    fams = [f for f in FAMILIES if (not args.only or any(o in f.name for o in args.only))]
    t0 = time.perf_counter()
    with _executor(args.jobs) as ex:
        df = study(env, fams, executor=ex)
    write_report(df, Path(args.report), time.perf_counter() - t0)
    for (fam, ref), g in df.groupby(["family", "refinement"], sort=False):
        w = g.assign(r=g.move / g.allowed).sort_values("r").iloc[-1]
        print(f"{fam:40s} {ref:16s} worst {100 * w.move:7.3f}% (allowed {100 * w.allowed:.2f}%) {w.quantity}")
    print(f"over budget: {int((~df.ok).sum())} of {len(df)}; report {args.report}")
    return 0 if df.ok.all() else 1


def cmd_ongrid(args):
    from .gates.ongrid import run_on_grid, write_report
    with _executor(args.jobs) as ex:
        env, data = _characterise(args, ex)
        df = run_on_grid(env, data, ex, sample=False)
    write_report(df, Path(args.report), args.corner)
    print(f"on-grid: {len(df)} values, worst |err| {100 * df.err.abs().max():.3f}%, outside {(~df.ok).sum()}; "
          f"report {args.report}")
    return 0 if df.ok.all() else 1


# name -> (function, help, report default or None, takes --libs)
def cmd_pincap(args):
    from .correlate.pincap import STUDY_PINS, run_fanout_check, run_pincap_check, write_report
    from .sim.runner import TOTALS
    names = sorted({c for c, _ in STUDY_PINS})
    with _executor(args.jobs) as ex:
        env, data = _characterise(args, ex, None, names)
        t0 = TOTALS["sim_time_all"]
        work = Path("build") / args.corner / "pincap"
        df = run_pincap_check(env, data, work, ex, pins=STUDY_PINS)
        fan = run_fanout_check(env, data, work, ex)
        write_report(df, fan, Path(args.report), TOTALS["sim_time_all"] - t0)
    print(f"pin capacitance: {len(df)} cases; c_th vs the driver's delay: worst {100 * df.err_th.abs().max():.2f} %, "
          f"c_whole {100 * df.err_whole.abs().max():.2f} %; min analysis on a net: library low end worst "
          f"{100 * fan.err_th.max():+.2f} %, whole-edge low end {100 * fan.err_whole.max():+.2f} %; "
          f"report {args.report}")
    return 0


def cmd_verilog(args):
    from .verilog.models import write_library
    out = Path(args.out) if args.out else Path("build") / args.corner / f"lucor_{args.corner}.v"
    print(f"wrote {write_library(out, corner=args.corner)}")
    return 0


def cmd_playback(args):
    from .characterise.flow import make_env
    from .correlate import playback as pb
    from .kit import read_corner
    env = make_env(read_corner(args.corner))
    work = Path("build") / args.corner / "playback"
    names = args.designs or [f"pipe{n}" for n in pb.PIPELINES] + list(pb.REAL_DESIGNS) + list(pb.LATCH_PIPELINES) + list(pb.LATCH_DESIGNS)
    t0 = time.perf_counter()

    def design(n):
        return pb.named_design(n, args.libs[0], work / "synth")
    with _executor(args.jobs) as ex:
        runs = pb.run_playback(env, args.libs, [design(n) for n in names], work, ex)
        cost = dict(sim_time=sum(r.sim_time for r in runs), wall=time.perf_counter() - t0)
        study = pb.refinement_study(env, pb.prepare_all(env, args.libs, [design(n) for n in pb.STUDY_DESIGNS],
                                                        work / "study"), ex) if args.study else []
    pb.write_report(runs, study, Path(args.report), cost)
    s = pb.summary(runs)
    print(f"playback: {s['n']} transitions, worst {100 * s['worst']:+.2f}%, median |err| {100 * s['median']:.2f}%, "
          f"outside {s['failing']}, pulse mismatches {s['mismatches']}; ngspice {cost['sim_time']:.1f} s")
    for x in study:
        print(f"refinement {x.design} {x.refinement}: {x.crossings} crossings, worst movement "
              f"{x.worst_move_ps:.4f} ps ({100 * x.worst_move_rel:.3f} %)")
    print(f"report {args.report}")
    return 0


COMMANDS = {
    "lib": (cmd_lib, "characterise cells, one Liberty file per cell", None, False),
    "offgrid": (cmd_offgrid, "OpenSTA report_dcalc vs ngspice at off-grid points", "offgrid", True),
    "flipflop": (cmd_flipflop, "setup/hold/race report and the T_D-Q figure", "flipflop", False),
    "latch": (cmd_latch, "the latch's setup/hold against direct transients, pulse widths, leakage", "latch", False),
    "paths": (cmd_paths, "pipeline paths: OpenSTA vs its exported SPICE decks", "paths", True),
    "resetpaths": (cmd_resetpaths, "lucor_dfrtp_1 pipelines: CLK and clear paths, recovery/removal slack vs SPICE",
                   "resetpaths", True),
    "latchpaths": (cmd_latchpaths, "latch pipelines: GATE->Q and time-borrowing D->Q paths vs a whole-design "
                   "SPICE deck", "latchpaths", True),
    "realpaths": (cmd_realpaths, "real-logic designs: OpenSTA paths vs their exported SPICE decks, per stage",
                  "realpaths", True),
    "leakage": (cmd_leakage, "block leakage: report_power vs ngspice, stack-effect order", "leakage", True),
    "ring": (cmd_ring, "ring oscillators: STA lap x 2 vs ngspice transient; disabled leakage", "ring", True),
    "shipped": (cmd_shipped, "report: our INV/NAND2/DFF vs the kit's shipped tables", "shipped", False),
    "extracted": (cmd_extracted, "the kit's layouts extracted (Magic, Netgen LVS), characterised, vs the "
                  "shipped tables beside the kit's schematic netlists", "extracted", False),
    "lvf": (cmd_lvf, "variation (LVF) tables: study, check against a fresh Monte Carlo, report", "lvf-tables", False),
    "montecarlo": (cmd_montecarlo, "Monte Carlo with the kit's mismatch models", "montecarlo", False),
    "power": (cmd_power, "dynamic power: report_power vs an ngspice transient", "power", True),
    "corners": (cmd_corners, "every corner: characterise, merge, off-grid and paths", "corners", False),
    "libraries": (cmd_libraries, "what each corner's library holds (its make lib verdict) into the corners report",
                  "corners", False),
    "ongrid": (cmd_ongrid, "characterisation vs the independent reference at every grid point", "ongrid", False),
    "convergence": (cmd_convergence, "refinement study of every deck family's numerical settings",
                    "convergence", False),
    "lvfcheck": (cmd_lvfcheck, "LVF proof: OpenSTA's statistical arrival vs Monte Carlo of paths and rings",
                 "lvf", True),
    "bench": (cmd_bench, "cold vs warm wall time against ngspice's own time", None, False),
    "pincap": (cmd_pincap, "input pins' load on a real driver, state by state, against their charge measures",
               "pincap", False),
    "verilog": (cmd_verilog, "write the Verilog cell models (build/CORNER/lucor_CORNER.v)", None, False),
    "playback": (cmd_playback, "Icarus with the models and OpenSTA's SDF vs ngspice, per transition",
                 "verilog", True),
}


# Tools each command runs (checked on PATH before the first simulation).
TOOLS = {"offgrid": ("ngspice", "sta"), "paths": ("ngspice", "sta"), "resetpaths": ("ngspice", "sta"), "latchpaths": ("ngspice", "sta"), "realpaths": ("ngspice", "sta", "yosys"), "leakage": ("ngspice", "sta"),
         "ring": ("ngspice", "sta"), "lvfcheck": ("ngspice", "sta"), "power": ("ngspice", "sta"), "corners": ("ngspice", "sta"),
         "convergence": ("ngspice", "sta"), "merge": (), "verilog": (), "libraries": (),
         "playback": ("ngspice", "sta", "yosys", "iverilog", "vvp"), "extract": (),
         "extracted": ("ngspice", "magic", "netgen")}


def _command_options(name: str, p) -> None:
    """The options only some commands take."""
    if name == "lib":
        p.add_argument("--out", default=None, help="folder of the per-cell files (default build/CORNER/cells)")
        p.add_argument("--no-lvf", action="store_true", help="leave out the variation (LVF) tables")
        p.add_argument("--listed", default=None,
                       help="the list of figures not yet met (tests/unmet.toml): fail unless the gates' misses "
                            "are exactly its left-out rows at the corner")
        p.add_argument("cells", nargs="*")
    elif name == "offgrid":
        p.add_argument("--only-at", nargs="+", default=None, metavar="CORNER:CELL,CELL",
                       help="at CORNER only these cells (default: every cell at every corner)")
        p.add_argument("--seed", type=int, default=None,
                       help="draw the points with this seed instead of the gate's (a score: its report is "
                            "reports/offgrid-seed<N>.md unless --report names one; the gate's points stay)")
    elif name == "extracted":
        p.add_argument("--corners", nargs="+", default=["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"])
        p.add_argument("--out", default="build/extract", help="folder of the extracted netlists")
        p.add_argument("--no-constraints", action="store_true", help="leave out the flip-flop's setup/hold")
        p.add_argument("cells", nargs="*")
    elif name == "montecarlo":
        p.add_argument("--samples", type=int, default=100)
    elif name == "lvfcheck":
        from .correlate.mcpaths import MC_SAMPLES
        p.add_argument("--samples", type=int, default=MC_SAMPLES)
        p.add_argument("--designs", nargs="+", default=None,
                       help="pipeN, ringN and real designs (default: all; e.g. --designs ring5 ring11 ring21)")
    elif name == "lvf":
        p.add_argument("--corners", nargs="+", default=["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"])
        p.add_argument("--check-corners", nargs="*", default=["tt_025C_1v80"],
                       help="corners whose tables get the fresh-Monte-Carlo check (and the interpolation study)")
        p.add_argument("--study-corners", nargs="*", default=None,
                       help="corners whose tables get the interpolation study (default: the check corners)")
        p.add_argument("--check-points", nargs="+", default=None, metavar="ROW,COL",
                       help="grid points of the check (default: lvftablesreport.CHECK_POINTS)")
        p.add_argument("--only-at", nargs="+", default=None, metavar="CORNER:CELL,CELL",
                       help="at CORNER only these cells (default: every cell at every corner)")
    elif name in ("corners", "libraries"):
        p.add_argument("--corners", nargs="+", default=None if name == "corners" else
                       ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"])
    elif name == "convergence":
        p.add_argument("--only", nargs="+", default=None, help="families whose name contains one of these")
    elif name == "verilog":
        p.add_argument("--out", default=None, help="default build/CORNER/lucor_CORNER.v")
    elif name == "playback":
        p.add_argument("--designs", nargs="+", default=None, help="pipeN and real designs (default: all)")
        p.add_argument("--study", action="store_true", help="also the time-step refinement study")
    elif name == "bench":
        p.add_argument("--montecarlo", action="store_true", help="also time the 100-sample Monte Carlo, cold")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="lucor")
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name, (fn, text, report, libs) in COMMANDS.items():
        p = sub.add_parser(name, help=text)
        p.add_argument("--corner", default="tt_025C_1v80")
        p.add_argument("--jobs", type=int, default=None)
        if report:
            p.add_argument("--report", default=f"reports/{report}.md")
        if libs:
            p.add_argument("--libs", nargs="+", required=True)
        p.set_defaults(fn=fn)
        _command_options(name, p)
    p = sub.add_parser("merge", help="merge per-cell Liberty files into one library")
    p.add_argument("--corner", required=True, help="the corner every input's header must be")
    p.add_argument("--out", required=True)
    p.add_argument("--name", required=True)
    p.add_argument("--gates", default=None, help="the verdict `lib` wrote (gates.json): merge exactly its cells")
    p.add_argument("inputs", nargs="*")
    p.set_defaults(fn=cmd_merge)
    p = sub.add_parser("extract", help="extract the kit's layouts with Magic and check each by LVS (Netgen)")
    p.add_argument("--out", default="build/extract", help="folder of the extracted netlists")
    p.add_argument("--layouts", default=None, help="folder of .mag files of cells not in the kit (Lucor's own)")
    p.add_argument("--schematic", default=None, help="SPICE file of those cells' schematics (for LVS)")
    p.add_argument("cells", nargs="*")
    p.set_defaults(fn=cmd_extract)
    p = sub.add_parser("check", help="a Liberty's every value against the characterised value at its grid point")
    p.add_argument("lib")
    p.add_argument("--corner", required=True)
    p.add_argument("--jobs", type=int, default=None)
    p.set_defaults(fn=cmd_check)
    args = ap.parse_args(argv)
    if not TOOLS.get(args.cmd, ("ngspice",)):        # runs no simulator (merge): nothing to set up
        return args.fn(args)
    from .sim import pool, progress
    from .sim.runner import ToolError, require_tools
    try:
        require_tools(TOOLS.get(args.cmd, ("ngspice",)), f"lucor {args.cmd}")
    except ToolError as e:
        print(f"lucor {args.cmd}: ToolError: {e}", file=sys.stderr)
        return 2
    pool.install_signal_handlers()
    progress.enable()
    progress.stage(args.cmd)
    try:
        return args.fn(args)
    except pool.Interrupted as e:
        progress.disable()
        print(f"lucor {args.cmd}: {e}; pending decks cancelled, ngspice and workers stopped",
              file=sys.stderr)
        return 128 + e.signum
    finally:
        progress.disable()


if __name__ == "__main__":
    sys.exit(main())
