"""The latch report and its setup/hold checks (lucor_dlxtp_1; `make latch`,
reports/latch.md; tests/test_latch.py runs the same checks).

Setup and hold of a latch are against its closing edge (lucor/characterise/
sequential.py, "The latch"): setup = the latest data arrival whose T_D-Q is
within 1 % of the transparent D->Q, hold = minus the earliest departure
after the edge at which Q moves less than 0.1 VDD.  Each written value is
shown against direct transients of the independent reference family
(lucor/reference/pulse.py latch_check_deck): the criterion holds at the
written value + its resolution (latch_resolution_ps) and fails at the written
value - (resolution + 2 LATCH_XTOL_PS).  A settled instance that does not
store raises GateError (the check cannot run; lucor/gates/constraint.py
judges the rest as the gate's items).
"""
from __future__ import annotations

from pathlib import Path

import pandas as pd

from ..characterise.sequential import LATCH_HOLD_Q_MAX, LATCH_SETUP_DEGRADE, LATCH_XTOL_PS
from ..gates.verdict import GateError
from ..reference.pulse import latch_check_deck
from ..sim.runner import run_decks
from .flipflop import DQ_NOISE_PS, latch_resolution_ps, pulse_load_section, pulse_section, settled_offset
from .report import md_table


def check_decks(env, cell_name: str, r) -> list:
    """The two reference decks of one SetupHold: setup (data settled long
    before the closing edge -- flipflop.settled_offset --, at setup +
    resolution, at setup - (resolution + 2 LATCH_XTOL_PS)) and hold (leaving
    as long after, at hold + resolution, at hold - (resolution + 2
    tolerances) after the edge)."""
    t_ps = env.t / 1e-12
    tol = LATCH_XTOL_PS / t_ps
    su, ho = (latch_resolution_ps(r, t_ps, k) / t_ps for k in ("setup", "hold"))
    far = settled_offset(env.corner, r.clk_slew, r.data_slew)
    new = 1 if r.data == "rise" else 0
    setup = [far, r.t_setup + su, r.t_setup - su - 2 * tol]
    hold = [-far, -(r.t_hold + ho), -(r.t_hold - ho - 2 * tol)]
    return [latch_check_deck(env.corner, env.models, cell_name, mode, new, r.clk_slew, r.data_slew, r.load, xs,
                             env.check) for mode, xs in (("setup", setup), ("hold", hold))]


def assess(decks, results, r, vdd: float, cell_name: str) -> dict:
    """One SetupHold's reference results: item -> passed (the four
    criteria), and the measured figures (T_D-Q slow-down at setup +
    resolution and one step below, Q's excursion at hold + resolution and
    one step below, of VDD).  A settled instance that does not store raises
    GateError: the deck itself is wrong."""
    (sd, ss), (hd, hs) = zip(decks, results)
    new = 1 if r.data == "rise" else 0
    where = f"{cell_name} {r.data} enable {r.clk_slew:g} data {r.data_slew:g}"

    def stored(res, j):
        return res["crossed"][j] == 1.0 and abs(res["q_end"][j] / vdd - new) < LATCH_HOLD_Q_MAX
    t_dq = ss["delay"][0]
    if not stored(ss, 0) or hs["q_far"][0] >= LATCH_HOLD_Q_MAX * vdd:
        raise GateError(f"{sd.name} / {hd.name}: the settled instances do not store ({ss.values}, {hs.values})")
    slow = [ss["delay"][j] / t_dq - 1 if stored(ss, j) else float("inf") for j in (1, 2)]
    moved = [hs["q_far"][j] / vdd if abs(hs["q_end"][j] / vdd - new) < LATCH_HOLD_Q_MAX else 1.0 for j in (1, 2)]
    ok = {f"{where} setup: T_D-Q within 1 % at setup + resolution": slow[0] <= LATCH_SETUP_DEGRADE,
          f"{where} setup: T_D-Q beyond 1 % at setup - (resolution + 2 tol)": slow[1] > LATCH_SETUP_DEGRADE,
          f"{where} hold: Q within 0.1 VDD at hold + resolution": moved[0] < LATCH_HOLD_Q_MAX,
          f"{where} hold: Q beyond 0.1 VDD at hold - (resolution + 2 tol)": moved[1] >= LATCH_HOLD_Q_MAX}
    return dict(ok=ok, slow=slow, moved=moved, t_dq_ref=t_dq)


def run_checks(env, d, executor, keys=None) -> pd.DataFrame:
    """Every (captured value, enable, data transition) of `d`'s setup/hold
    (or `keys`): one row with the written values, resolutions and the
    reference's figures and verdicts."""
    t_ps = env.t / 1e-12
    plan = [(k, r, check_decks(env, d.cell.name, r)) for k, r in sorted(d.flipflop.setup_hold.items()) if keys is None or k in keys]
    res = run_decks([dk for _, _, ds in plan for dk in ds], executor)
    rows = []
    for i, (k, r, decks) in enumerate(plan):
        a = assess(decks, res[2 * i:2 * i + 2], r, env.corner.voltage, d.cell.name)
        rows.append(dict(data=r.data, clk_slew=r.clk_slew, data_slew=r.data_slew, t_setup=r.t_setup * t_ps,
                         setup_res=latch_resolution_ps(r, t_ps, "setup"), t_hold=r.t_hold * t_ps,
                         hold_res=latch_resolution_ps(r, t_ps, "hold"), t_DQ=r.t_c_cq * t_ps,
                         t_dCQ=r.t_d_cq * t_ps, slow_pass=a["slow"][0], slow_fail=a["slow"][1],
                         moved_pass=a["moved"][0], moved_fail=a["moved"][1],
                         misses=[item for item, ok in a["ok"].items() if not ok], sims=r.setup_sims + r.hold_sims))
    return pd.DataFrame(rows)


def write_report(env, d, path: Path, executor) -> pd.DataFrame:
    from ..characterise.sequential import LATCH_SETUP_START, LATCH_STEP
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    df = run_checks(env, d, executor)
    show = df.drop(columns=["misses"]).copy()
    for c in ("t_setup", "setup_res", "t_hold", "hold_res", "t_DQ", "t_dCQ"):
        show[c] = show[c].map(lambda v: f"{v:.2f}")
    for c in ("slow_pass", "slow_fail"):
        show[c] = show[c].map(lambda v: f"{100 * v:+.3f}%" if v != float("inf") else "lost")
    for c in ("moved_pass", "moved_fail"):
        show[c] = show[c].map(lambda v: f"{v:.3f}")
    misses = [m for ms in df.misses for m in ms]
    leak = pd.DataFrame([dict(state=s.when, leakage=f"{s.power:.6g}") for s in d.leakage])
    caps = pd.DataFrame([dict(pin=k, capacitance=f"{v[0] * 1e3:.3f} fF") for k, v in d.pin_cap.items()])
    lines = [
        f"# Latch timing: {d.cell.name}", "",
        "T_D-C = t(GATE 50 %, falling: the closing edge) - t(D 50 %), positive when the data comes before the "
        "edge; T_D-Q from D's trip point to Q's last crossing. **Setup** (`setup_falling`) = the latest arrival "
        f"whose T_D-Q is within {100 * LATCH_SETUP_DEGRADE:g} % of the transparent D->Q t_DQ (data settled long "
        "before): the thesis's minimum latency is that plateau (the closing enable's feedthrough dips it by "
        "at most a few tenths of a ps, too shallow to place a minimum). **Hold** (`hold_falling`) = minus the "
        f"earliest departure after the edge at which Q moves less than {LATCH_HOLD_Q_MAX:g} VDD towards the old "
        f"value (the removal criterion). Walks from {LATCH_SETUP_START:g} t_DQ (setup) and the edge (hold) in "
        f"steps of {LATCH_STEP:g} t_DQ, brentq to {LATCH_XTOL_PS:g} ps; written: the passing end of its last "
        f"bracket. Resolution: that bracket (+ {DQ_NOISE_PS} ps / T_D-Q's slope, setup). t_dCQ = closing edge "
        "-> Q at the setup point. ps.", "",
        "Checked against direct transients of the reference family (own template, waveforms, CHECK settings, "
        "Python measurement; the settled instances' data arriving or leaving flipflop.settled_offset from "
        "the closing edge, the two ramps 1.5 ns apart; the hold instances' data written 1.5 ns + a ramp "
        "before the edge, as the "
        "characterisation's is written >= 3 ns before it: the keeper's floating stack node keeps that history): `slow_pass` = T_D-Q's slow-down at setup + resolution (must be <= 1 %), `slow_fail` at setup - "
        "(resolution + 1 ps) (must be > 1 %); `moved_pass` / `moved_fail` = Q's excursion at hold + "
        "resolution (< 0.1 VDD) and hold - (resolution + 1 ps) (>= 0.1).", "",
        md_table(show), "",
        f"Misses: {len(misses)}" + ("".join(f"\n- {m}" for m in misses) if misses else "") + "", "",
    ] + pulse_section(env, d) + pulse_load_section(env, d, executor) + [
        "## Leakage per state (leakage units) and pin capacitance", "", md_table(leak), "", md_table(caps), ""]
    path.write_text("\n".join(lines) + "\n")
    return df
