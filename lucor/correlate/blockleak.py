"""Block leakage: OpenSTA report_power (case analysis per static state)
against one ngspice operating point of the whole block per state.

OpenSTA picks each cell's `leakage_power` group by its `when` from the
constants case analysis propagates (checked on one NAND2 and one DFF before
this was built: the four NAND2 states and a DFF state set by case analysis
on its Q pin give exactly the Liberty values).  The SPICE side sets the
primary inputs by sources and each flip-flop's stored state by .nodeset on
its master and slave nodes; every net's DC value is checked against the
logic the cell table's functions give before the current is used.
Power = VDD x supply current + VDD x current into primary inputs held high.
"""
from __future__ import annotations

import re
from pathlib import Path

import pandas as pd

from ..cells.table import CELLS, subckt_library
from ..characterise.common import CharacterisationError, fmt, off_level
from ..characterise.sequential import MASTER_NODE, STATE_NODE
from ..designs.block import Block, block_states, build_block
from ..sim.runner import Deck, render_template, run_decks
from ..sta.runner import run_sta

LEAK_TOL = 0.05
N_RANDOM_STATES = 50


def block_deck(env, block: Block, states: list, tag: str = "") -> tuple:
    c = env.corner
    vdd = c.voltage
    flops = block.flops
    params = [f"p_{p}=0" for p in block.inputs] + [f"s_{f.name}=0 m_{f.name}=0" for f in flops]
    sources = "\n".join(f"V_{p} {p} 0 {{p_{p}}}" for p in block.inputs)
    nodesets = " ".join(f"v(x{f.name.lower()}.{STATE_NODE.lower()})={{s_{f.name}}} "
                        f"v(x{f.name.lower()}.{MASTER_NODE.lower()})={{m_{f.name}}}" for f in flops)
    nets = sorted({n for i in block.insts for n in i.conns.values()} - set(block.inputs))
    blocks = []
    for k, (ins, stored) in enumerate(states):
        lines = [f"alterparam p_{p}={fmt(vdd * v)}" for p, v in ins.items()]
        for f in flops:
            d = block.evaluate(ins, stored)[f.conns["D"]]
            master = stored[f.name] if ins["clk"] else d      # master holds Q while CLK high
            lines += [f"alterparam s_{f.name}={fmt(vdd * (1 - stored[f.name]))}",
                      f"alterparam m_{f.name}={fmt(vdd * master)}"]
        lines += ["reset", "op", "let isup = -i(vvpwr)"]
        probes = ["$&isup"]
        for p in block.inputs:
            lines.append(f"let i_{p} = -i(v_{p})")
            probes.append(f"$&i_{p}")
        for j, n in enumerate(nets):
            lines.append(f"let v{j} = v({n})")
            probes.append(f"$&v{j}")
        blocks.append(render_template("op_state.sp", key=f"s{k}", label=f"state {k}",
                                      alters="\n".join(lines), probes=" ".join(probes)))
    text = render_template("block_op.sp", title=f"{block.name} leakage, {len(states)} states {tag}".strip(),
                           section=c.model_section, models=env.models, temp=fmt(c.temperature),
                           options=env.check.options(),
                           subckts=subckt_library(sorted({CELLS[i.cell] for i in block.insts}, key=lambda x: x.name),
                                                  env.overrides),
                           vdd=fmt(vdd), params=" ".join(params), sources=sources,
                           instances=block.spice_instances(), nodesets=nodesets, states="\n".join(blocks))
    n = 1 + len(block.inputs) + len(nets)
    return Deck(name=f"{block.name} leakage ({len(states)} states) {tag}".strip(), text=text,
                expect=tuple((f"s{k}", n) for k in range(len(states)))), nets


def sta_leakage(env, block: Block, states: list, libs, workdir: Path) -> list:
    """Total leakage (W) per state from report_power."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    v = workdir / f"{block.name}.v"
    v.write_text(block.verilog())
    tcl_states = []
    for ins, stored in states:
        st = [[p, val] for p, val in ins.items()]
        st += [[f"{f.name}/Q", stored[f.name]] for f in block.flops]
        tcl_states.append(st)
    out = run_sta("block_power.tcl", dict(libs=[str(Path(x).resolve()) for x in libs], verilog=str(v),
                                          top=block.name, states=tcl_states), workdir / "sta")
    totals = {}
    cur = None
    for line in out.splitlines():
        m = re.match(r"LUCOR_STATE (\d+)", line)
        if m:
            cur = int(m.group(1))
            continue
        if cur is not None and line.startswith("Total"):
            internal, switching, leakage, total = (float(x) for x in line.split()[1:5])
            totals[cur] = leakage
            cur = None
    if len(totals) != len(states):
        raise RuntimeError(f"report_power gave {len(totals)} totals for {len(states)} states")
    return [totals[k] for k in range(len(states))]


def run_block_leakage(env, libs, workdir: Path, executor=None, cache=None,
                      n_random: int = N_RANDOM_STATES, block: Block | None = None) -> pd.DataFrame:
    """`block`: default the block of the libraries' combinational cells
    (a corner's library holds the cells its gates let through)."""
    if block is None:
        from ..cells.table import CELLS
        from .gridcheck import cells_of
        held = {n for p in libs for n in cells_of(p)}
        block = build_block(cells={n for n in held if not CELLS[n].is_sequential})
    states = block_states(block, n_random)
    deck, nets = block_deck(env, block, states)
    (res,) = run_decks([deck], executor, cache)
    sta = sta_leakage(env, block, states, libs, workdir)
    vdd = env.corner.voltage
    rows = []
    for k, (ins, stored) in enumerate(states):
        vals = res[f"s{k}"]
        isup = vals[0]
        i_in = vals[1:1 + len(block.inputs)]
        volts = vals[1 + len(block.inputs):]
        logic = block.evaluate(ins, stored)
        wrong = [n for n, vv in zip(nets, volts) if off_level(vv / vdd, logic[n])]
        if wrong:
            raise CharacterisationError(f"{deck.name}: state {k}: nets {wrong[:5]} not at their logic "
                                        f"value in the operating point")
        p = vdd * isup + sum(vdd * ins[pin] * i for pin, i in zip(block.inputs, i_in))
        rows.append(dict(state=k, inputs="".join(str(ins[p]) for p in block.inputs),
                         stored="".join(str(stored[f.name]) for f in block.flops),
                         sta_w=sta[k], spice_w=p))
    df = pd.DataFrame(rows)
    df["err"] = (df.sta_w - df.spice_w) / df.spice_w
    df["ok"] = df.err.abs() <= LEAK_TOL
    return df


# ---------------------------------------------------------------------------
# Stack effect: the order of the NAND2 and NOR2 leakage states, predicted
# from the circuit (highest first), then checked against the Liberty values.
#
# Device facts the prediction uses (ngspice on the kit's tt models, 25 C,
# gmin 1e-16 -- at ngspice's default 1e-12 S every reverse-biased junction
# carried ~1.8 pA of gmin current, which hid the NMOS values below): an off
# pfet_01v8 (w 1.0) leaks ~0.5 nW by subthreshold channel current (INV x1
# A=1: 504 pW); an off nfet_01v8 (w 0.65) ~2000x less (INV x1 A=0: 0.222 pW),
# its subthreshold current rising with its drain-source voltage (DIBL).  So:
# NAND2 (series NMOS, A next to Y): A&B -- both PMOS off in parallel, two
#   subthreshold channels -- is highest by three orders (1009 pW).  !A&B --
#   the off NMOS A sees the full VDS (B on holds the middle at ground) --
#   next (0.222 pW, = INV x1 A=0).  A&!B -- the off NMOS B sees only the
#   middle node, which the on NMOS A charges to VDD less a body-raised Vt
#   (less DIBL) -- just below (0.209 pW).  !A&!B -- two off NMOS in series,
#   the stack effect proper (the middle node floats to where the upper device
#   has negative VGS) -- lowest, 3.8x below (0.059 pW).
# NOR2 (series PMOS, A next to Y): A&!B -- the off PMOS A sees the full VDS
#   (B on holds the middle at VDD) -- highest; !A&B -- the off PMOS B sees
#   VDD minus the middle node, which the on PMOS A can pull only to ~|Vtp|,
#   so less drain-induced barrier lowering -- next; A&B -- two off PMOS in
#   series, the stack effect -- well below; !A&!B -- two off NMOS in
#   parallel, the NMOS subthreshold level -- lowest.
# Drives 2 and 4 are the x1 netlist with every device at m = k (k copies in
# parallel, each at the x1 device's node voltages), so every state's leakage
# is k times x1's and the order is x1's.
STACK_ORDER = {f"lucor_{family}_{k}": order for family, order in (
    ("nand2", ("A&B", "!A&B", "A&!B", "!A&!B")),
    ("nor2", ("A&!B", "!A&B", "A&B", "!A&!B"))) for k in (1, 2, 4)}


def stack_check(liberty_text: str) -> list:
    """[(cell, [(when, value)] in predicted order, holds)] from a Liberty."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(liberty_text)
    out = []
    for c in lib.get_groups("cell"):
        name = str(c.args[0]).strip('"')
        if name not in STACK_ORDER:
            continue
        vals = {str(g["when"]).strip('"'): float(g["value"]) for g in c.get_groups("leakage_power")}
        seq = [(w, vals[w]) for w in STACK_ORDER[name]]
        holds = all(a[1] > b[1] for a, b in zip(seq, seq[1:]))
        out.append((name, seq, holds))
    return out


def write_report(df: pd.DataFrame, stack: list, path: Path, unit: str):
    from .plots import error_histograms
    from .report import md_table
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    png = path.with_suffix(".png")
    error_histograms({"block leakage": df.err}, png, "report_power vs ngspice operating point, per state", LEAK_TOL)
    worst = df.assign(a=df.err.abs()).sort_values("a").iloc[-1]
    show = df.copy()
    show["sta_nW"] = show.sta_w * 1e9
    show["spice_nW"] = show.spice_w * 1e9
    show["err"] = show.err.map(lambda v: f"{100 * v:+.5f}%")
    stack_rows = []
    for cell, seq, holds in stack:
        stack_rows.append(f"- **{cell}**: " + " > ".join(f"`{w}` {v:.4g}" for w, v in seq)
                          + f" ({unit}) -- {'holds' if holds else 'DOES NOT HOLD'}")
    lines = [
        "# Block leakage: OpenSTA report_power vs ngspice", "",
        f"Block: every Lucor cell (3 copies of each combinational cell, 4 flip-flops incl. a DFF -> 3 FO-2 "
        f"inverters -> DFF pipeline), lucor/designs/block.py. {len(df)} static states: all zeros, all ones and "
        f"{len(df) - 2} drawn with a fixed seed (primary inputs and each flip-flop's stored Q). OpenSTA: case "
        f"analysis on the inputs and on each flip-flop's Q, `report_power` leakage. ngspice: one operating "
        f"point per state, all states in one session; every net's DC value checked against the logic.", "",
        f"Tolerance {100 * LEAK_TOL:.0f}%. Worst |error| {100 * abs(worst.err):.5f}% (state {worst.state}, inputs "
        f"{worst.inputs}, stored {worst.stored}); median {100 * df.err.abs().median():.5f}%. The block's leakage is "
        f"the sum of its cells' because every net sits within microvolts of a rail, so per-state Liberty values "
        f"add up to the block's operating point.", "",
        f"![histogram]({png.name})", "",
        md_table(show[["state", "inputs", "stored", "sta_nW", "spice_nW", "err"]].head(12)), "",
        f"(first 12 of {len(df)} states)", "",
        "## Stack effect (NAND2, NOR2)", "",
        "Predicted from the circuit before the check (highest first), then read from the Liberty:", "",
        *stack_rows, "",
        "In these models an off NMOS leaks mostly through its drain junction, an off PMOS through its channel. "
        "So the NAND2 state with its middle node charged (A&!B) leaks more than the one with it discharged, and "
        "its two stacked NMOS (!A&!B) save little; the NOR2's two stacked PMOS (A&B) cut the channel current "
        "by the stack effect proper -- the middle node rises until the upper device has negative VGS and a body "
        "effect -- while the single off PMOS states differ by how much VDS (hence DIBL) the off device sees.", "",
    ]
    path.write_text("\n".join(lines) + "\n")
