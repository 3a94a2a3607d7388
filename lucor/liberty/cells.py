"""Liberty cell groups from characterised results (lucor/characterise/flow.py's
CellData): pure functions, no simulation.  The library header comes from
build.py; the per-cell files are written atomically (model.write_liberty_file)."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..characterise.combinational import table_loads
from ..characterise.common import CharacterisationError, SimEnv
from ..characterise.fit import bound
from ..characterise.flow import CellData
from ..characterise.sequential import clear_pin, inactive_level
from .build import (CONSTRAINT_VARS, DELAY_VARS, POWER_IN_VARS, POWER_OUT_VARS, PULSE_VARS, add_pg_pins,
                    library_header, nldm, provenance_comment)
from .model import DIGITS, Attr, Group, num, write_liberty_file


def cell_group(env: SimEnv, d: CellData) -> Group:
    cell = d.cell
    g = Group("cell", (cell.name,))
    g.attr("area", cell.area)
    g.attr("cell_footprint", cell.footprint, quoted=True)
    if cell.dont_use:
        g.attr("dont_use", "true")
    leakage_groups(d, g)
    add_pg_pins(g)
    if cell.is_sequential:
        storage_group(cell, g)
    for p in cell.pins:
        pg = g.group("pin", p.name)
        pg.attr("direction", p.direction)
        pg.attr("related_power_pin", "VPWR", quoted=True)
        pg.attr("related_ground_pin", "VGND", quoted=True)
        if p.direction == "input":
            input_pin_groups(env, d, p, pg)
        else:
            output_pin_groups(env, d, p, pg)
    return g


def leakage_groups(d: CellData, g: Group):
    """cell_leakage_power (the mean over the states) and one leakage_power
    group per state."""
    leak = d.leakage
    if not leak:
        raise CharacterisationError(f"{d.cell.name}: no leakage states characterised; no cell_leakage_power to write")
    g.attr("cell_leakage_power", float(np.mean([s.power for s in leak])))
    for s in leak:
        lg = g.group("leakage_power")
        if s.when:                    # a tie cell has one state and no inputs
            lg.attr("when", s.when, quoted=True)
        lg.attr("value", s.power)
        lg.attr("related_pg_pin", "VPWR", quoted=True)


def input_pin_groups(env: SimEnv, d: CellData, p, pg: Group):
    """An input pin: its capacitances (and ranges), constraints, power."""
    cap, rc, fc = d.pin_cap[p.name]
    if p.clock:
        pg.attr("clock", "true")
    pg.attr("capacitance", cap)
    pg.attr("rise_capacitance", rc)
    pg.attr("fall_capacitance", fc)
    states = [v for k, v in d.pin_cap.items() if k.startswith(f"{p.name}@")]
    low = d.delay_load.get(p.name)
    if states or low:
        # the pin's load differs by the cell's state (the flip-flop's D:
        # master transparent or opaque; a gate's input: its output
        # switching or held) and by what of it the driver waits for: min
        # analysis (hold) takes the smallest delay load over the states
        # (the charge up to the delay threshold: below every state's,
        # measured against a real driver, reports/pincap.md), max analysis
        # (setup) the largest whole-edge charge (OpenSTA reads the ranges),
        # so neither check is optimistic
        for kind, i in (("rise_capacitance_range", 1), ("fall_capacitance_range", 2)):
            vals = [d.pin_cap[p.name][i]] + [v[i] for v in states]
            pg.complex(kind, low[i - 1] if low else min(vals), max(vals))
    if d.cell.is_sequential:
        sequential_input_groups(env, d, p.name, pg)
    input_power_groups(env, d, p.name, pg)


def _nldm_tables(env: SimEnv, d: CellData, t: Group, result,
                 kinds=("cell_rise", "rise_transition", "cell_fall", "fall_transition"), lvf_key=None):
    """NLDM tables `kinds` of `result` (an arc's, CLK->Q's, the clear's) into
    timing group `t`, and their variation tables where d.lvf holds `lvf_key`."""
    corner = env.corner
    shape = (len(corner.transition_grid), len(d.loads))
    tmpl = corner.template_for(DELAY_VARS, shape).name
    for kind in kinds:         # each table on its own load index (fit.choose_loads)
        loads = table_loads(result, kind, d.loads)
        nldm(t, kind, tmpl, corner.transition_grid, loads,
             np.asarray(getattr(result, kind)).reshape(len(corner.transition_grid), len(loads)))
    var = d.lvf.get(lvf_key) if lvf_key is not None else None
    if var:                    # characterised on the rule grid: written on it
        for kind in kinds:
            lvf_tables(t, kind, tmpl, corner.transition_grid, d.loads, var[kind])


# LVF table names by NLDM table: cell_rise -> ocv_sigma_cell_rise, ...,
# rise_transition -> ocv_sigma_rise_transition (the names OpenSTA 3.1 reads).
LVF_MOMENTS = (("ocv_sigma", "sigma"), ("ocv_std_dev", "sigma"), ("ocv_mean_shift", "mean_shift"),
               ("ocv_skewness", "skewness"))


def lvf_tables(t: Group, kind: str, tmpl: str, index_1, index_2, var):
    """The variation of NLDM table `kind` (an lvf.LvfTable): ocv_sigma_<kind>
    (sigma_type early_and_late: one sigma for both sides; `set_pocv_mode
    normal`), and the skew-normal description ocv_std_dev_ / ocv_mean_shift_ /
    ocv_skewness_<kind> (`skew_normal`), all on the NLDM table's own template
    and index."""
    shape = (len(index_1), len(index_2))
    for name, attr in LVF_MOMENTS:
        g = t.table(f"{name}_{kind}", tmpl, index_1, index_2, np.asarray(getattr(var, attr)).reshape(shape).tolist())
        if name == "ocv_sigma":
            g.items.insert(0, Attr("sigma_type", "early_and_late"))


def output_pin_groups(env: SimEnv, d: CellData, p, pg: Group):
    """An output pin: function, limits, its timing groups and power."""
    corner, cell = env.corner, d.cell
    pg.attr("function", p.function, quoted=True)
    pg.attr("max_transition", corner.max_transition)
    pg.attr("max_capacitance", max_capacitance(env, d, p.name))
    if cell.is_sequential:      # the clock's (a latch's opening enable's) edge arc
        t = pg.group("timing")
        t.attr("related_pin", cell.clock_pin, quoted=True)
        t.attr("timing_sense", "non_unate")
        t.attr("timing_type", "rising_edge")
        _nldm_tables(env, d, t, d.flipflop.clkq, lvf_key="clkq")
        clear_timing_group(env, d, pg)
    for a in d.arcs:            # combinational arcs (a latch's transparent D->Q)
        if a.arc.output != p.name:
            continue
        n_states = sum(1 for b in d.arcs if b.arc.pin == a.arc.pin and b.arc.output == p.name)
        t = pg.group("timing")
        t.attr("related_pin", a.arc.pin, quoted=True)
        t.attr("timing_sense", a.sense)
        t.attr("timing_type", "combinational")
        if n_states > 1:
            t.attr("when", a.arc.when, quoted=True)
            t.attr("sdf_cond", a.arc.when.replace("!", "~").replace("&", " & "), quoted=True)
        _nldm_tables(env, d, t, a, lvf_key=a.arc)
    output_power_groups(env, d, p.name, pg)


def transition_tables(d: CellData, out: str) -> list:
    """[(load index, table)] of every output transition table (7x7, rows
    input transition, columns load) of output `out`: a sequential cell's
    CLK->Q, each arc's rise and fall, each on its own load index."""
    edge = []
    if d.flipflop is not None:
        q = d.flipflop.clkq
        edge = [(tuple(d.loads), np.asarray(getattr(q, k), float).reshape(-1, len(d.loads)))
                for k in ("rise_transition", "fall_transition")]
    return edge + [(table_loads(a, k, d.loads), np.asarray(getattr(a, k), float).reshape(
                        -1, len(table_loads(a, k, d.loads))))
                   for a in d.arcs if a.arc.output == out for k in ("rise_transition", "fall_transition")]


def row_limit(loads, row, limit: float) -> float:
    """The largest load up to which the piecewise-linear `row` (STA's
    interpolation along the load axis) stays within `limit`."""
    loads, row = np.asarray(loads, float), np.asarray(row, float)
    over = np.nonzero(row > limit)[0]
    if not len(over):
        return float(loads[-1])
    j = over[0]
    if j == 0:
        raise CharacterisationError(f"output transition {row[0]} exceeds {limit} at the grid's smallest load")
    return float(loads[j - 1] + (limit - row[j - 1]) * (loads[j] - loads[j - 1]) / (row[j] - row[j - 1]))


def slow_rows(slews, table, limit: float) -> list:
    """The rows of `table` at every input transition up to `limit`: the grid's
    rows there and, where `limit` falls between two grid transitions (ss: 0.63
    .. 1.77 ns), the row STA interpolates at `limit`; between rows STA is
    linear in the transition, so these rows bound every one up to `limit`."""
    slews, table = np.asarray(slews, float), np.asarray(table, float)
    rows = [r for s, r in zip(slews, table) if s <= limit]
    j = int(np.searchsorted(slews, limit))
    if 0 < j < len(slews) and slews[j] != limit:
        f = (limit - slews[j - 1]) / (slews[j] - slews[j - 1])
        rows.append(table[j - 1] + f * (table[j] - table[j - 1]))
    return rows


def max_capacitance(env: SimEnv, d: CellData, out: str) -> float:
    """Output max_capacitance (README "Output limits"): the largest load at
    which every output transition table of `out`, at every input transition
    up to the header's default_max_transition (written as the output's
    max_transition; a slower input net already breaks its driver's), stays
    within it, so no table value inside max_capacitance exceeds
    max_transition.  The load grid's C_max is where the smallest input
    transition reaches it; the slowest reaches it at a smaller load (INV x1:
    1.542 ns at C_max).  From the tables as written (6 digits: at ss NOR2 x1
    the unrounded values put the limit 4e-7 over), rounded down to the
    writer's digits.  A tie cell has
    no table: its C_max (tie.py's rule) is written as is."""
    limit = env.corner.max_transition
    written = [(loads, np.vectorize(lambda x: float(num(x)))(tab)) for loads, tab in transition_tables(d, out)]
    slews = [float(num(s)) for s in env.corner.transition_grid]
    rows = [(loads, r) for loads, tab in written for r in slow_rows(slews, tab, limit)]   # as STA reads them
    c = min([d.loads[-1]] + [row_limit(loads, row, limit) for loads, row in rows])
    scale = 10 ** (np.floor(np.log10(c)) - (DIGITS - 1))
    return float(np.floor(round(c / scale, 6)) * scale)


def output_power_groups(env: SimEnv, d: CellData, out: str, pg: Group):
    """internal_power of each arc into `out` (rise_power/fall_power over the
    header's output power template), `when` as the timing groups have it."""
    corner = env.corner
    tmpl = corner.template_for(POWER_OUT_VARS, (len(corner.transition_grid), len(d.loads))).name
    shape = (len(corner.transition_grid), len(d.loads))
    for a in d.arcs:
        if a.arc.output != out or a.rise_power is None:
            continue
        n_states = sum(1 for b in d.arcs if b.arc.pin == a.arc.pin and b.arc.output == out)
        ip = pg.group("internal_power")
        ip.attr("related_pin", a.arc.pin, quoted=True)
        if n_states > 1:
            ip.attr("when", a.arc.when, quoted=True)
        for kind, arr in (("rise_power", a.rise_power), ("fall_power", a.fall_power)):
            ip.table(kind, tmpl, corner.transition_grid, d.loads, np.asarray(arr).reshape(shape).tolist())
    for key, (rise, fall) in (d.flipflop.output_power if d.flipflop else {}).items():
        if key != out:
            continue
        ip = pg.group("internal_power")
        ip.attr("related_pin", d.cell.clock_pin, quoted=True)
        for kind, arr in (("rise_power", rise), ("fall_power", fall)):
            ip.table(kind, tmpl, corner.transition_grid, d.loads, np.asarray(arr).reshape(shape).tolist())
    if d.flipflop is not None and d.flipflop.clear_power is not None:
        # the clear's asserting edge makes Q fall (never rise): fall_power only
        ip = pg.group("internal_power")
        ip.attr("related_pin", clear_pin(d.cell), quoted=True)
        ip.table("fall_power", tmpl, corner.transition_grid, d.loads,
                 np.asarray(d.flipflop.clear_power).reshape(shape).tolist())


def input_power_groups(env: SimEnv, d: CellData, pin: str, pg: Group):
    """Hidden power: an input toggling while the output holds (`when` the
    side state that holds it), over the header's input power template."""
    corner = env.corner
    tmpl = corner.template_for(POWER_IN_VARS, (len(corner.transition_grid),)).name
    entries = [(h.when, h.rise_power, h.fall_power) for h in d.hidden if h.pin == pin]
    entries += [(None, r, f) for p, (r, f) in (d.flipflop.input_power if d.flipflop else {}).items() if p == pin]
    for when, rise, fall in entries:
        ip = pg.group("internal_power")
        if when:
            ip.attr("when", when, quoted=True)
        for kind, arr in (("rise_power", rise), ("fall_power", fall)):
            ip.table(kind, tmpl, corner.transition_grid, None, np.asarray(arr).tolist())


def constraint_table(d: CellData, kind: str, captured: int):
    """(clock slews, data slews, values[clock][data]) of setup or hold for
    capturing `captured`."""
    slews = d.flipflop.constraint_slews
    sh = d.flipflop.setup_hold
    attr = "t_setup" if kind == "setup" else "t_hold"
    return slews, slews, [[getattr(sh[(captured, c, s)], attr) for s in slews] for c in slews]


# Which captured value each constraint table holds.  setup: rise_constraint is
# the setup of a rising D (capturing 1).  hold: the D transition that arrives
# after the edge and corrupts the capture is checked -- a rising D corrupts a
# captured 0, so hold rise_constraint is the hold measured capturing 0.
# A latch's tables are the same against its closing edge (setup_falling,
# hold_falling: constraint_edge).
CONSTRAINT_MAP = {("setup", "rise_constraint"): ("setup", 1),
                  ("setup", "fall_constraint"): ("setup", 0),
                  ("hold", "rise_constraint"): ("hold", 0),
                  ("hold", "fall_constraint"): ("hold", 1)}


def constraint_edge(cell) -> str:
    """The clock edge the data is constrained against: a flip-flop's
    sampling edge (rising), a positive latch's closing edge (falling)."""
    return "falling" if cell.is_latch else "rising"


def constraint_groups(env: SimEnv, d: CellData, pin_group: Group):
    tmpl = env.corner.template_for(CONSTRAINT_VARS, None).name
    for check in ("setup", "hold"):
        t = pin_group.group("timing")
        t.attr("related_pin", d.cell.clock_pin, quoted=True)
        t.attr("timing_type", f"{check}_{constraint_edge(d.cell)}")
        for kind in ("rise_constraint", "fall_constraint"):
            what, captured = CONSTRAINT_MAP[(check, kind)]
            i1, i2, vals = constraint_table(d, what, captured)
            t.table(kind, tmpl, i1, i2, vals)


def sequential_input_groups(env: SimEnv, d: CellData, pin: str, pg: Group):
    """A flip-flop input's constraint groups: setup/hold on the data pin,
    min_pulse_width on the clock (and the clear)."""
    if pin == d.cell.data_pin:
        constraint_groups(env, d, pg)
    if pin == clear_pin(d.cell):
        release_groups(env, d, pin, pg)
    pulse_width_groups(env, d, pin, pg)


def storage_group(cell, g: Group):
    """The `ff` group of a flip-flop (clocked_on, next_state, clear) or the
    `latch` group of a latch (enable, data_in)."""
    if cell.is_latch:
        lt = g.group("latch", f'"{cell.latch["iq"]}"', f'"{cell.latch["iqn"]}"')
        lt.attr("enable", cell.latch["enable"], quoted=True)
        lt.attr("data_in", cell.latch["data_in"], quoted=True)
        return
    ff = g.group("ff", f'"{cell.ff["iq"]}"', f'"{cell.ff["iqn"]}"')
    ff.attr("clocked_on", cell.ff["clocked_on"], quoted=True)
    ff.attr("next_state", cell.ff["next_state"], quoted=True)
    if cell.ff.get("clear"):
        ff.attr("clear", cell.ff["clear"], quoted=True)


CLEAR_TABLES = ("cell_fall", "fall_transition")


def clear_states_differ(d: CellData) -> bool:
    """The clear arc with the clock high differs from the clock-low one by
    more than the table tolerance (the off-grid bound, fit.bound) at some
    grid point: then each clock state gets a timing group of its own."""
    lo, hi = d.flipflop.clear, d.flipflop.clear_high
    if lo is None or hi is None:
        return False
    return any((np.abs(np.asarray(getattr(hi, k)) - np.asarray(getattr(lo, k))) > bound(getattr(lo, k))).any()
               for k in CLEAR_TABLES)


def clear_states(d: CellData) -> list:
    """[(when, sdf_cond, sequential.ClearResult)] of the clear arc's timing
    groups: one per clock level, the arc being characterised at both (the
    cell's Verilog model has a conditional path for each, lucor/verilog/
    models.py); [] without a clear.  Written so because the levels differ
    beyond the table tolerance (clear_states_differ: at tt, ss and ff,
    measured; tests/test_dfrtp.py fails if they stop differing)."""
    cl = d.flipflop.clear
    if cl is None:
        return []
    clk = d.cell.ff["clocked_on"]
    if d.flipflop.clear_high is None:
        raise CharacterisationError(f"{d.cell.name}: the clear arc was not characterised with {clk} high")
    return [(f"!{clk}", f"~{clk}", cl), (clk, clk, d.flipflop.clear_high)]


def clear_timing_group(env: SimEnv, d: CellData, pg: Group):
    """The clear arc (timing_type clear): Q falls as the clear asserts --
    positive_unate for an active-low clear (its pin falls too); one group per
    clock level (`when` / `sdf_cond`, clear_states), as a multi-state
    combinational arc: OpenSTA times the worst of them with no condition set."""
    pin = clear_pin(d.cell)
    for when, sdf, result in clear_states(d):
        t = pg.group("timing")
        t.attr("related_pin", pin, quoted=True)
        t.attr("timing_sense", "positive_unate" if inactive_level(d.cell, pin) else "negative_unate")
        t.attr("timing_type", "clear")
        if when:
            t.attr("when", when, quoted=True)
            t.attr("sdf_cond", sdf, quoted=True)
        # variation: each clock level's own Monte Carlo (lvf.flipflop_jobs)
        _nldm_tables(env, d, t, result, CLEAR_TABLES,
                     lvf_key="clear" if not when or when.startswith("!") else "clear_high")


def release_groups(env: SimEnv, d: CellData, pin: str, pg: Group):
    """recovery_rising / removal_rising of the clear's release (its rising
    edge: rise_constraint) against the clock, over the setup/hold template
    (related_pin = the clock's transition, constrained = the clear's)."""
    tmpl = env.corner.template_for(CONSTRAINT_VARS, None).name
    slews = d.flipflop.constraint_slews
    for ttype, attr in (("recovery_rising", "recovery"), ("removal_rising", "removal")):
        t = pg.group("timing")
        t.attr("related_pin", d.cell.clock_pin, quoted=True)
        t.attr("timing_type", ttype)
        t.table("rise_constraint", tmpl, slews, slews,
                [[getattr(d.flipflop.releases[(c, s)], attr) for s in slews] for c in slews])


# Which pin and table each pulse's min_pulse_width goes to: rise_constraint is
# the high pulse (opened by a rising edge), fall_constraint the low pulse.
PULSE_MAP = {"clk high": ("clocked_on", "rise_constraint"),
             "clk low": ("clocked_on", "fall_constraint"),
             "clear low": ("clear", "fall_constraint")}


def pulse_width_groups(env: SimEnv, d: CellData, pin: str, pg: Group):
    """`timing_type : min_pulse_width` (related to the pin itself) over the
    header's 1-D constraint template: per transition, the widest of the
    searched data values' narrowest pulses (lucor.characterise.sequential.min_pulse_width)."""
    roles = {"clocked_on": d.cell.clock_pin, "clear": clear_pin(d.cell)}
    kinds = [(pulse, kind) for pulse, (role, kind) in PULSE_MAP.items()
             if roles[role] == pin and any(k[0] == pulse for k in d.flipflop.pulse_widths)]
    if not kinds:
        return
    slews = d.flipflop.constraint_slews
    tmpl = env.corner.template_for(PULSE_VARS, (len(slews),)).name
    t = pg.group("timing")
    t.attr("related_pin", pin, quoted=True)
    t.attr("timing_type", "min_pulse_width")
    for pulse, kind in kinds:
        t.table(kind, tmpl, slews, None, [max(r.width for r in d.flipflop.pulse_widths[(pulse, s)]) for s in slews])


def library_text(env: SimEnv, name: str, groups) -> str:
    lib = library_header(env.corner, name)
    for g in groups:
        lib.items.append(g)
    return (f"/* Lucor: characterised with ngspice at {env.corner.name}; generated, do not edit */\n"
            + provenance_comment(env.corner) + lib.text())


def write_cell_libraries(env: SimEnv, data: dict, out_dir: Path) -> list:
    paths = []
    for name, d in data.items():
        text = library_text(env, f"lucor_{env.corner.name}_{name}", [cell_group(env, d)])
        paths.append(write_liberty_file(Path(out_dir) / f"{name}.lib", text))
    return paths
