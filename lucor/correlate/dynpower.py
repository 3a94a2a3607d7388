"""Dynamic power: OpenSTA report_power (internal + switching + leakage,
summed over the block's instances) against the average supply power of an
ngspice transient of the same pipeline under the same stimulus.

Block: Pipeline(DYN_STAGES) (DFF -> FO-2 inverters -> DFF).  Stimulus: the
clock at each period of PERIODS_NS; the data input toggles at mid-cycle on
a pattern whose rate is the activity (transitions per clock cycle, one of
ACTIVITIES), duty 0.5.  OpenSTA gets the same clock and activity (on the
data input and both flip-flops' Q; the inverters' activity it propagates).
Both sides leave out what the ports' ideal sources do (the clock and data
nets' charging): OpenSTA's sum is over instances, ngspice's is VPWR's.
"""
from __future__ import annotations

import math
from pathlib import Path

import pandas as pd

from ..cells.table import CELLS, subckt_library
from ..characterise.common import fmt
from ..characterise.sequential import STATE_NODE
from ..designs.design import Pipeline
from ..sim.runner import Deck, render_template, run_decks
from ..sta.power import instance_power
from ..sta.runner import run_sta

DYN_TOL = 0.10
DYN_STAGES = 4
PERIODS_NS = (1.0, 2.0, 5.0)
ACTIVITIES = (0.25, 0.5, 1.0)
CYCLES = 16          # measured cycles (the activity patterns repeat within 4 or 8)
WARM = 2
# Check-family step (tstep; ngspice caps its internal step at it), times
# env.check.step_scale.  Movement under step/4: reports/convergence.md.
# Chosen by a step study (all 9 period x activity decks, tt): against 1 ps
# the block power moved by at most 0.037 % at 2.493 ps and 0.042 % at
# 4.987 ps (budget 1 %), for 1.7x / 4.5x less ngspice time.
DYN_STEP_S = 4.987e-12


def data_pattern(activity: float, n: int) -> list:
    """0/1 value of the data for cycles 0..n-1: toggles at a rate of exactly
    `activity` per cycle over the window."""
    v, out = 0, []
    for k in range(n):
        if math.floor((k + 1) * activity) > math.floor(k * activity):
            v ^= 1
        out.append(v)
    return out


def power_deck(env, pipe: Pipeline, period_ns: float, activity: float) -> Deck:
    c = env.corner
    vdd = c.voltage
    slew = c.transition_grid[len(c.transition_grid) // 2]
    tr = c.driver.full_swing_time(slew) * env.t
    T = period_ns * 1e-9
    n = WARM + CYCLES
    pat = data_pattern(activity, n + 1)
    t_clk = T / 2                         # first rising clock edge (its ramp start)
    pts = [(0.0, vdd * pat[0])]
    for k in range(1, n + 1):
        if pat[k] != pat[k - 1]:
            t = t_clk + (k - 1) * T + T / 2
            pts += [(t, vdd * pat[k - 1]), (t + tr, vdd * pat[k])]
    title = f"{pipe.top} dynamic power, period {period_ns:g} ns, activity {activity:g}"
    cells = [CELLS[pipe.inv], CELLS[pipe.dff]]
    ic = " ".join(f"v(xu_{w}.{STATE_NODE.lower()})={fmt(vdd * (1 - pat[0]))}" for w in ("l", "c"))
    text = render_template(
        "dyn_power.sp", title=title, section=c.model_section, models=env.models, temp=fmt(c.temperature),
        options=env.check.options(),
        subckts=subckt_library(cells, env.overrides), vdd=fmt(vdd), t_clk=fmt(t_clk), tr=fmt(tr),
        pw=fmt(T / 2 - tr), period=fmt(T), d_pwl=" ".join(f"{fmt(t)} {fmt(v)}" for t, v in pts),
        instances=pipe.spice_instances(), ic=ic, cycles=CYCLES, warm=WARM, tstep=fmt(DYN_STEP_S * env.check.step_scale),
        tstop=fmt(t_clk + n * T), t1=fmt(t_clk + WARM * T), t2=fmt(t_clk + n * T))
    return Deck(name=title, text=text, expect=(("power", 1),))


def sta_power(env, pipe: Pipeline, libs, workdir: Path, period_ns: float, activity: float) -> float:
    work = Path(workdir).resolve() / f"{pipe.top}_{period_ns:g}ns_{activity:g}"
    work.mkdir(parents=True, exist_ok=True)
    v = work / f"{pipe.top}.v"
    v.write_text(pipe.verilog())
    c = env.corner
    out = run_sta("dyn_power.tcl", dict(libs=[str(Path(x).resolve()) for x in libs], verilog=str(v), top=pipe.top,
                                        period=period_ns * 1e-9 / env.t,
                                        slew=c.transition_grid[len(c.transition_grid) // 2],
                                        activity=activity, duty=0.5, flop_q=["u_l/Q", "u_c/Q"]), work / "sta")
    total = sum(p[3] for inst, p in instance_power(out).items() if inst.startswith("u_"))
    return total


def run_dynamic_power(env, libs, workdir: Path, executor=None, cache=None,
                      periods=PERIODS_NS, activities=ACTIVITIES) -> pd.DataFrame:
    pipe = Pipeline(DYN_STAGES)
    combos = [(p, a) for p in periods for a in activities]
    res = run_decks([power_deck(env, pipe, p, a) for p, a in combos], executor, cache)
    rows = []
    for (p, a), r in zip(combos, res):
        rows.append(dict(period_ns=p, activity=a, sta_w=sta_power(env, pipe, libs, workdir, p, a),
                         spice_w=r["power"][0]))
    df = pd.DataFrame(rows)
    df["err"] = (df.sta_w - df.spice_w) / df.spice_w
    df["ok"] = df.err.abs() <= DYN_TOL
    return df


def write_report(df: pd.DataFrame, path: Path):
    from .plots import error_histograms
    from .report import md_table
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    png = path.with_suffix(".png")
    error_histograms({"dynamic power": df.err}, png, "report_power vs ngspice transient (pipeline block)", DYN_TOL)
    show = df.copy()
    show["sta_uW"] = show.sta_w * 1e6
    show["spice_uW"] = show.spice_w * 1e6
    show["err"] = show.err.map(lambda v: f"{100 * v:+.2f}%")
    lines = [
        "# Dynamic power: OpenSTA report_power vs ngspice", "",
        f"Block: DFF -> {DYN_STAGES} FO-2 inverters -> DFF (lucor/designs/design.py). The clock runs at each period; "
        f"the data input toggles at mid-cycle on a fixed pattern with exactly the stated activity (transitions per "
        f"clock cycle), duty 0.5. ngspice: average VPWR power over {CYCLES} cycles after {WARM} warm-up cycles. "
        f"OpenSTA: the same clock (propagated) and activity on the data input and both flip-flops' Q "
        f"(`set_power_activity`), `report_power` summed over the instances (internal + switching of the nets they "
        f"drive + leakage). The ports' nets (clock, data) are charged by ideal sources in SPICE and left out of "
        f"both sums.", "",
        f"Tolerance {100 * DYN_TOL:.0f}%. Worst |error| {100 * df.err.abs().max():.2f}%, median "
        f"{100 * df.err.abs().median():.2f}%.", "",
        f"![histogram]({png.name})", "",
        md_table(show[["period_ns", "activity", "sta_uW", "spice_uW", "err"]]), "",
        "Power here is mostly the flip-flops' clock pins (internal power with Q held, on every clock edge) and the "
        "inverters' switching; the internal energy tables count the supply energy of each edge less C_load VDD^2 "
        "on a rising output (which STA charges as switching power).", "",
    ]
    path.write_text("\n".join(lines) + "\n")
