"""Ring oscillators: OpenSTA (loop cut, one lap per edge, the entering
transition iterated to the returning one; period = rise lap + fall lap)
against an ngspice transient of the whole closed loop; and the disabled
ring's leakage (report_power vs one operating point).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from ..cells.table import CELLS, subckt_library
from ..characterise.common import CharacterisationError, fmt, off_level
from ..designs.ring import RINGS, Ring
from ..sim.runner import Deck, render_template, run_decks
from ..sta.power import instance_power
from ..sta.runner import run_sta

PERIOD_TOL = 0.10        # a whole timed path
LEAK_TOL = 0.05
LAP_REL_TOL = 1e-3       # convergence of the entering transition (0.1%)
LAP_MAX_ITER = 30
SKIP_CYCLES = 5          # rising crossings let pass before timing (start-up)
COUNT_CYCLES = 10        # periods timed
MIN_AMPLITUDE = 0.5      # fraction of VDD swing after settling that counts as oscillating


def lap_vars(env, ring: Ring, libs, work: Path) -> dict:
    """The cut ring's Verilog written into `work`; the lap script's variables."""
    work.mkdir(parents=True, exist_ok=True)
    v = work / f"{ring.name}.v"
    v.write_text(ring.verilog_cut())
    s0 = env.corner.transition_grid[len(env.corner.transition_grid) // 2]
    return dict(libs=[str(Path(x).resolve()) for x in libs], verilog=str(v), top=ring.name,
                last_pin=f"u{ring.stages - 1}/Y", s0=s0, rel_tol=LAP_REL_TOL, max_iter=LAP_MAX_ITER)


def sta_period(env, ring: Ring, libs, workdir: Path) -> dict:
    work = Path(workdir).resolve() / ring.name
    out = run_sta("ring_lap.tcl", lap_vars(env, ring, libs, work), work / "sta")
    iters = [ln.split()[1:] for ln in out.splitlines() if ln.startswith("LUCOR_ITER")]
    if not any(ln.startswith("LUCOR_CONVERGED") for ln in out.splitlines()):
        raise RuntimeError(f"{ring.name}: lap transition did not converge in {LAP_MAX_ITER} iterations")
    i, s_r, s_f, lap_r, lap_f, out_r, out_f = (float(x) for x in iters[-1])
    return dict(iterations=int(i) + 1, slew_rise=s_r, slew_fall=s_f, lap_rise_s=lap_r, lap_fall_s=lap_f,
                period_s=lap_r + lap_f)


def _nodeset(ring: Ring, vdd: float) -> str:
    return " ".join(f"v({n})={fmt(vdd * v)}" for n, v in ring.disabled_values().items())


# Check-family step rule of the ring transient (no tmax: ngspice caps its
# internal step at tstep): 1 ps, or 1/2000 of the period if smaller, times
# env.check.step_scale.  Movement under step/4: reports/convergence.md.
RING_STEP_S = 1e-12
RING_STEPS_PER_PERIOD = 2000


def ring_step(env, period_guess_s: float) -> float:
    return min(RING_STEP_S, period_guess_s / RING_STEPS_PER_PERIOD) * env.check.step_scale


def stage_measures(ring: Ring, th: float, node: str = "r0") -> tuple:
    """(meas lines, echo fields) of every node's two crossings (at `th`) in
    the first timed period, relative to its start c0 (the rising crossing
    of `node` that opens it): each node crosses once each way between c0 and
    c1, so per stage the delay of either wave follows (stage_delays)."""
    meas, echo = [], []
    for k in range(ring.stages):
        for d in ("rise", "fall") if k else ("fall",):
            m = f"x{k}{d[0]}"
            meas += [f"meas tran {m} when v(r{k})={fmt(th)} {d}=1 td=$&c0", f"let e{k}{d[0]} = {m} - c0"]
            echo.append(f"$&e{k}{d[0]}")
    return meas, echo


def ring_deck(env, ring: Ring, period_guess_s: float, enabled: bool = True, skip: int = SKIP_CYCLES,
              count: int = COUNT_CYCLES, stages: bool = False) -> Deck:
    """The closed loop; `skip` rising crossings let pass, `count` periods
    timed (the Monte Carlo truth times fewer: lucor/correlate/mcpaths.py).
    `stages`: every node's crossings in the first timed period too
    (stage_measures; result key "stages")."""
    c = env.corner
    vdd = c.voltage
    t_en = 0.1e-9
    tr = c.driver.full_swing_time(c.transition_grid[0]) * env.t
    en = f"pwl(0 0 {fmt(t_en)} 0 {fmt(t_en + tr)} {fmt(vdd)})" if enabled else "0"
    node = "r0"
    t_settle = t_en + (skip + 0.5) * period_guess_s
    tstop = t_en + (skip + count + 3) * period_guess_s * 1.3
    th = c.trip.input_rise * vdd
    meas = [f"meas tran c{k} when v({node})={fmt(th)} rise={skip + 1 + k}" for k in range(count + 1)]
    # times after the first timed crossing, taken inside ngspice (echo keeps 6 digits)
    meas += [f"let d{k} = c{k} - c0" for k in range(1, count + 1)]
    expect = (("amp", 2), ("cross", count + 1))
    if stages:
        lines, fields = stage_measures(ring, th, node)
        meas += lines + [f'echo "LUCOR stages {" ".join(fields)}"']
        expect += (("stages", len(fields)),)
    title = f"{ring.name} closed loop, enable {'rising' if enabled else 'low'}"
    text = render_template(
        "ring_tran.sp", title=title, section=c.model_section, models=env.models, temp=fmt(c.temperature),
        subckts=subckt_library([CELLS[ring.inv], CELLS[ring.nand]], env.overrides), vdd=fmt(vdd),
        en_source=en, instances=ring.spice_instances(), nodeset=_nodeset(ring, vdd), t_en=fmt(t_en), node=node, skip=skip,
        count=count + 1, tstep=fmt(ring_step(env, period_guess_s)), tstop=fmt(tstop),
        options=env.check.options(),
        t_settle=fmt(t_settle), min_amp=fmt(MIN_AMPLITUDE * vdd), meas="\n".join(meas),
        echo="$&c0 " + " ".join(f"$&d{k}" for k in range(1, count + 1)),
        zeros=" ".join("0" for _ in range(count + 1)))
    return Deck(name=title, text=text, expect=expect)


def reduce_ring(env, deck: Deck, res) -> dict:
    vdd = env.corner.voltage
    vmax, vmin = res["amp"]
    if vmax - vmin <= MIN_AMPLITUDE * vdd:
        return dict(oscillates=False, amplitude_v=vmax - vmin, period_s=np.nan, spread_s=np.nan)
    c = np.asarray(res["cross"])
    t = np.concatenate([[0.0], c[1:]])          # relative to the first timed crossing
    per = np.diff(t)
    if (per <= 0).any():
        raise CharacterisationError(f"{deck.name}: crossing times not increasing: {t}")
    return dict(oscillates=True, amplitude_v=vmax - vmin, period_s=float((t[-1] - t[0]) / (len(t) - 1)),
                spread_s=float(per.max() - per.min()), std_s=float(per.std(ddof=1)))


def op_deck(env, ring: Ring) -> Deck:
    c = env.corner
    nodes = [f"r{k}" for k in range(ring.stages)]
    lets = "\n".join(f"let v{k} = v({n})" for k, n in enumerate(nodes))
    text = render_template("ring_op.sp", title=ring.name, section=c.model_section, models=env.models,
                           temp=fmt(c.temperature), options=env.check.options(),
                           subckts=subckt_library([CELLS[ring.inv], CELLS[ring.nand]], env.overrides),
                           vdd=fmt(c.voltage), instances=ring.spice_instances(), lets=lets,
                           nodeset=_nodeset(ring, c.voltage),
                           probes=" ".join(f"$&v{k}" for k in range(len(nodes))))
    return Deck(name=f"{ring.name} enable low, operating point", text=text, expect=(("op", 1 + len(nodes)),))


def sta_leakage(env, ring: Ring, libs, workdir: Path) -> float:
    work = Path(workdir).resolve() / ring.name
    work.mkdir(parents=True, exist_ok=True)
    v = work / f"{ring.name}.v"
    v.write_text(ring.verilog_cut())
    out = run_sta("ring_power.tcl", dict(libs=[str(Path(x).resolve()) for x in libs], verilog=str(v),
                                         top=ring.name, loop_value=ring.disabled_values()[ring.last]),
                  work / "sta_power")
    # the cut's stand-in load (u_brk) is not in the ring
    ring_insts = {k: v for k, v in instance_power(out).items() if k != "u_brk"}
    total, seen = sum(v[2] for v in ring_insts.values()), len(ring_insts)
    expected = ring.stages + (ring.stages - 1 if ring.fanout == 2 else 0)
    if seen != expected:
        raise RuntimeError(f"{ring.name}: report_power listed {seen} ring instances, expected {expected}")
    return total


def run_rings(env, libs, workdir: Path, executor=None, cache=None, rings=RINGS,
              extra_disabled: bool = True) -> tuple:
    """(period table, leakage table, non-oscillating check)."""
    sta = {r.name: sta_period(env, r, libs, workdir) for r in rings}
    decks = [ring_deck(env, r, sta[r.name]["period_s"]) for r in rings]
    ops = [op_deck(env, r) for r in rings]
    dead = ring_deck(env, rings[0], sta[rings[0].name]["period_s"], enabled=False) if extra_disabled else None
    res = run_decks(decks + ops + ([dead] if dead else []), executor, cache)
    rows, leak = [], []
    vdd = env.corner.voltage
    for r, d, rr, od, orr in zip(rings, decks, res[:len(rings)], ops, res[len(rings):2 * len(rings)]):
        sp = reduce_ring(env, d, rr)
        if not sp["oscillates"]:
            raise CharacterisationError(f"{d.name}: does not oscillate (swing {sp['amplitude_v']:.3f} V)")
        s = sta[r.name]
        rows.append(dict(ring=r.name, stages=r.stages, fanout=r.fanout, iterations=s["iterations"],
                         lap_rise_ps=s["lap_rise_s"] * 1e12, lap_fall_ps=s["lap_fall_s"] * 1e12,
                         sta_ps=s["period_s"] * 1e12, spice_ps=sp["period_s"] * 1e12,
                         spread_ps=sp["spread_s"] * 1e12, std_ps=sp["std_s"] * 1e12))
        vals = orr["op"]
        logic = r.disabled_values()
        wrong = [f"r{k}" for k, v in enumerate(vals[1:]) if off_level(v / vdd, logic[f"r{k}"])]
        if wrong:
            raise CharacterisationError(f"{od.name}: nodes {wrong[:5]} not at their disabled value")
        leak.append(dict(ring=r.name, sta_w=sta_leakage(env, r, libs, workdir), spice_w=vdd * vals[0]))
    df = pd.DataFrame(rows)
    df["err"] = (df.sta_ps - df.spice_ps) / df.spice_ps
    df["ok"] = df.err.abs() <= PERIOD_TOL
    lk = pd.DataFrame(leak)
    lk["err"] = (lk.sta_w - lk.spice_w) / lk.spice_w
    lk["ok"] = lk.err.abs() <= LEAK_TOL
    dead_result = dict(reduce_ring(env, dead, res[-1]), ring=rings[0].name) if dead else None
    return df, lk, dead_result


def write_report(df: pd.DataFrame, lk: pd.DataFrame, dead: dict, path: Path, unit_w: float, unit: str):
    from .report import md_table
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    show = df.copy()
    show["err"] = show.err.map(lambda v: f"{100 * v:+.2f}%")
    for c in ("lap_rise_ps", "lap_fall_ps", "sta_ps", "spice_ps"):
        show[c] = show[c].map(lambda v: f"{v:.1f}")
    show["spread_ps"] = show.spread_ps.map(lambda v: f"{v:.3f}")
    lks = lk.copy()
    lks[f"sta_{unit}"] = lks.sta_w / unit_w
    lks[f"spice_{unit}"] = lks.spice_w / unit_w
    lks["err"] = lks.err.map(lambda v: f"{100 * v:+.4f}%")
    lines = [
        "# Ring oscillators: OpenSTA lap x 2 vs ngspice transient", "",
        "Rings: the enable NAND (A in the loop) and an even number of INV x1, closed (lucor/designs/ring.py); "
        "`_fo2`: every inverter output also drives a dummy inverter.", "",
        "**OpenSTA**: the loop is cut at the net from the last inverter back to the NAND's A: that pin is driven "
        "by the port `loop_in`, the last inverter drives the port `loop_out` and `u_brk`, a second enable NAND "
        "whose A pin is the load the net carries in the ring (its own leakage is left out of the power sum). "
        "EN is held high by case analysis. One lap = arrival from `loop_in` to `loop_out` for a rising and for a "
        "falling entry; a rising entry returns falling, so the transition entering on a rising lap is set to the "
        "rise transition coming back from the falling lap, and vice versa, iterated until both change by no more "
        f"than {100 * LAP_REL_TOL:.1f}% (`iterations`). Period = rise lap + fall lap.", "",
        f"**ngspice**: the closed loop starts from its enable-low operating point, EN rises at 0.1 ns; "
        f"{SKIP_CYCLES} rising crossings of r0 are let pass, the next {COUNT_CYCLES} periods are timed "
        f"(`spice_ps` their mean, `spread_ps` max - min, cycle to cycle). A ring is called oscillating only if "
        f"its swing after settling exceeds {100 * MIN_AMPLITUDE:.0f}% of VDD; otherwise it is reported as not "
        f"oscillating, never given a period.", "",
        f"Tolerance: {100 * PERIOD_TOL:.0f}% (a whole timed path).", "",
        md_table(show[["ring", "stages", "iterations", "lap_rise_ps", "lap_fall_ps", "sta_ps", "spice_ps",
                       "spread_ps", "err"]]), "",
        "The FO-2 ring errs most: each inverter there drives two receivers whose lumped pin capacitance in the "
        "table model differs from their loading in the transient (see reports/paths.md for the same effect "
        "split into its parts).", "",
        "## Enable tied low", "",
        f"{dead['ring']} with EN held low: swing after settling "
        f"{dead['amplitude_v']:.4f} V -> {'oscillates' if dead['oscillates'] else 'does not oscillate (no period reported)'}.", "",
        "## Disabled-state leakage (EN low)", "",
        f"OpenSTA: case analysis EN = 0 and the cut net at its settled value; `report_power` per instance. "
        f"ngspice: one operating point of the closed loop, every node checked against its expected value. "
        f"Tolerance {100 * LEAK_TOL:.0f}%.", "",
        md_table(lks[["ring", f"sta_{unit}", f"spice_{unit}", "err"]]), "",
    ]
    path.write_text("\n".join(lines) + "\n")
