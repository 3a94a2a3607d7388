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


def pattern_pwl(pattern: list, t_clk: float, T: float, tr: float, vdd: float) -> list:
    """PWL points of a port taking pattern[k] in cycle k, changing at mid-cycle."""
    pts = [(0.0, vdd * pattern[0])]
    for k in range(1, len(pattern)):
        if pattern[k] != pattern[k - 1]:
            t = t_clk + (k - 1) * T + T / 2
            pts += [(t, vdd * pattern[k - 1]), (t + tr, vdd * pattern[k])]
    return pts


def _deck(env, pipe: Pipeline, title: str, period_ns: float, d_pattern: list, q0: int, extra: str = "") -> Deck:
    """The block's power deck: d_in on `d_pattern`, both flip-flops storing
    `q0` at the start; `extra` (more sources) goes before the instances."""
    c = env.corner
    vdd = c.voltage
    slew = c.transition_grid[len(c.transition_grid) // 2]
    tr = c.driver.full_swing_time(slew) * env.t
    T = period_ns * 1e-9
    n = WARM + CYCLES
    t_clk = T / 2                         # first rising clock edge (its ramp start)
    pts = pattern_pwl(d_pattern, t_clk, T, tr, vdd)
    cells = [CELLS[x] for x in dict.fromkeys([pipe.inv, pipe.dff] + [cell for cell, _, _ in pipe.instances()])]
    ic = " ".join(f"v(xu_{w}.{STATE_NODE.lower()})={fmt(vdd * (1 - q0))}" for w in ("l", "c"))
    text = render_template(
        "dyn_power.sp", title=title, section=c.model_section, models=env.models, temp=fmt(c.temperature),
        options=env.check.options(),
        subckts=subckt_library(cells, env.overrides), vdd=fmt(vdd), t_clk=fmt(t_clk), tr=fmt(tr),
        pw=fmt(T / 2 - tr), period=fmt(T), d_pwl=" ".join(f"{fmt(t)} {fmt(v)}" for t, v in pts),
        instances=(extra + "\n" if extra else "") + pipe.spice_instances(), ic=ic, cycles=CYCLES, warm=WARM,
        tstep=fmt(DYN_STEP_S * env.check.step_scale),
        tstop=fmt(t_clk + n * T), t1=fmt(t_clk + WARM * T), t2=fmt(t_clk + n * T))
    return Deck(name=title, text=text, expect=(("power", 1),))


def power_deck(env, pipe: Pipeline, period_ns: float, activity: float) -> Deck:
    pat = data_pattern(activity, WARM + CYCLES + 1)
    title = f"{pipe.top} dynamic power, period {period_ns:g} ns, activity {activity:g}"
    return _deck(env, pipe, title, period_ns, pat, pat[0])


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


def write_report(df: pd.DataFrame, path: Path, reset: pd.DataFrame | None, corner: str):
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
        f"# Dynamic power at {corner}: OpenSTA report_power vs ngspice", "",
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
    if reset is not None:
        r = reset.copy()
        r["sta_uW"], r["spice_uW"] = r.sta_w * 1e6, r.spice_w * 1e6
        r["err"] = r.err.map(lambda v: f"{100 * v:+.2f}%")
        lines += [
            "## The clear's internal power (the reset pipeline)", "",
            f"Block: rstpipe{DYN_STAGES} (lucor_dfrtp_1 -> {DYN_STAGES} FO-2 inverters -> lucor_dfrtp_1, RESET_B of both "
            "from the port rst_n). d_in holds 1; rst_n is low for one cycle (mid-cycle to mid-cycle) every "
            "`reset_every` cycles, so each reset makes every Q fall through the clear arc and rise again through "
            "CLK->Q. OpenSTA gets the same activities (rst_n and both Q: 2 per reset; d_in 0) and times the "
            "RESET_B pin's internal power (release and quiet assert) and Q's fall_power related to RESET_B "
            f"(lucor/characterise/sequential.py clear_power). Tolerance {100 * DYN_TOL:.0f}%.", "",
            md_table(r[["period_ns", "reset_every", "sta_uW", "spice_uW", "err"]]), ""]
    path.write_text("\n".join(lines) + "\n")


# --- the clear's internal power in the block ------------------------------------

# The reset pipeline (rstpipe<DYN_STAGES>, lucor_dfrtp_1): d_in held at 1, the
# clear asserted for one cycle (mid-cycle to mid-cycle, so it spans one clock
# edge) every R cycles of RESET_EVERY; each reset clears both flip-flops and
# the next edges store the 1 again, so every Q falls once through the clear
# arc and rises once through CLK->Q per reset.
RESET_EVERY = (4, 8)
RESET_PERIODS_NS = (2.0,)


def reset_pattern(every: int, n: int) -> list:
    """rst_n per cycle: 0 in the last cycle of every `every`, else 1."""
    return [0 if k % every == every - 1 else 1 for k in range(n)]


def reset_power_deck(env, pipe: Pipeline, period_ns: float, every: int) -> Deck:
    from ..designs.design import RESET_NET
    c = env.corner
    tr = c.driver.full_swing_time(c.transition_grid[len(c.transition_grid) // 2]) * env.t
    T = period_ns * 1e-9
    rst = pattern_pwl(reset_pattern(every, WARM + CYCLES + 1), T / 2, T, tr, c.voltage)
    src = f"VRST {RESET_NET} 0 pwl(" + " ".join(f"{fmt(t)} {fmt(v)}" for t, v in rst) + ")"
    title = f"{pipe.top} dynamic power, period {period_ns:g} ns, clear every {every} cycles"
    return _deck(env, pipe, title, period_ns, [1] * (WARM + CYCLES + 1), 1, extra=src)


def reset_activities(pipe: Pipeline, every: int) -> list:
    """OpenSTA's activities of the reset scenario: rst_n two transitions per
    reset, low one cycle of `every`; each Q two transitions per reset, low
    from the assert to the edge that stores the 1 again (u_l: 1.5 cycles,
    u_c one cycle later: 2.5)."""
    from ..designs.design import RESET_NET
    a = 2 / every
    return [["port", RESET_NET, a, 1 - 1 / every], ["port", "d_in", 0, 1],
            ["pin", "u_l/Q", a, 1 - 1.5 / every], ["pin", "u_c/Q", a, 1 - 2.5 / every]]


def run_reset_power(env, libs, workdir: Path, executor=None, cache=None, periods=RESET_PERIODS_NS,
                    every=RESET_EVERY) -> pd.DataFrame:
    """report_power of rstpipe<DYN_STAGES> against its transient, per
    (period, reset interval)."""
    pipe = Pipeline(DYN_STAGES, dff="lucor_dfrtp_1", reset="port")
    combos = [(p, e) for p in periods for e in every]
    res = run_decks([reset_power_deck(env, pipe, p, e) for p, e in combos], executor, cache)
    c = env.corner
    rows = []
    for (p, e), r in zip(combos, res):
        work = Path(workdir).resolve() / f"{pipe.top}_{p:g}ns_every{e}"
        work.mkdir(parents=True, exist_ok=True)
        v = work / f"{pipe.top}.v"
        v.write_text(pipe.verilog())
        out = run_sta("dyn_power_reset.tcl", dict(
            libs=[str(Path(x).resolve()) for x in libs], verilog=str(v), top=pipe.top, period=p * 1e-9 / env.t,
            slew=c.transition_grid[len(c.transition_grid) // 2], activities=reset_activities(pipe, e)), work / "sta")
        sta = sum(x[3] for inst, x in instance_power(out).items() if inst.startswith("u_"))
        rows.append(dict(period_ns=p, reset_every=e, sta_w=sta, spice_w=r["power"][0]))
    df = pd.DataFrame(rows)
    df["err"] = (df.sta_w - df.spice_w) / df.spice_w
    df["ok"] = df.err.abs() <= DYN_TOL
    return df
