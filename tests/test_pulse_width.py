"""min_pulse_width of every sequential cell's clock (a latch's enable; and
the clear): written to
Liberty as searched, reported by OpenSTA, and shown against a direct
transient of the independent reference family (lucor/reference/pulse.py:
own template, waveforms, CHECK settings and Python measurement), judged as
the library's gate judges it (lucor/gates/constraint.py)."""
import math

import numpy as np
import pytest
from liberty.parser import parse_liberty

from lucor.gates.constraint import PULSE_AT_LOAD_FAIL_ITEM, PULSE_AT_LOAD_ITEM, PULSE_LOAD_ITEM
from lucor.gates import verdict as G
from tests._summary import record
from tests._unmet import assert_gate_listed

# Stated here on their own, not read from the writer's liberty/cells.py PULSE_MAP.
PULSE_TABLE = {"clk high": "rise_constraint", "clk low": "fall_constraint", "clear low": "fall_constraint"}
DEGRADE = 0.01          # the criterion: C->Q within 1 % of the wide pulse's (the hold check's)


def _sequential(characterised):
    env, data, paths, merged = characterised
    return env, [(d, next(p for p in paths if p.name == f"{n}.lib")) for n, d in data.items() if d.cell.is_sequential]


def _sequential_data(characterised) -> dict:
    _, data, _, _ = characterised
    return {n: d for n, d in data.items() if d.cell.is_sequential}


def judge_constraint_items(corner: str, items) -> list:
    """The gate's items of one check (a subset of what the library build
    judges) through the list: every miss is a left-out row naming its cell,
    and no left-out row of an item judged here now passes
    (assert_gate_listed, partial).  Returns the items."""
    items = list(items)
    assert_gate_listed(G.CONSTRAINT, corner, items, partial=True)
    return items


def _pin_of(cell, pulse):
    return cell.ff["clear"].lstrip("!") if pulse == "clear low" else cell.clock_pin


def _written(path, pin):
    """kind -> (index, values) of the pin's min_pulse_width group."""
    cell = parse_liberty(path.read_text()).get_groups("cell")[0]
    pg = [p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == pin][0]
    (t,) = [t for t in pg.get_groups("timing") if str(t["timing_type"]) == "min_pulse_width"]
    assert str(t["related_pin"]).strip('"') == pin
    return {k: (g.get_array("index_1")[0], g.get_array("values")[0])
            for k in ("rise_constraint", "fall_constraint") for g in t.get_groups(k)}


def test_min_pulse_width_written_as_searched(characterised):
    """The written width of each transition is the largest of its data
    values' written widths; each is its search's passing end (the largest
    over Q's load) one bracket wider (sequential.guarded), the bracket
    brentq ended on <= 2 PULSE_XTOL_PS, a width at the search's floor
    written as it is."""
    from lucor.characterise.sequential import PULSE_FLOOR_PS, PULSE_XTOL_PS, cell_pulses
    env, cells = _sequential(characterised)
    assert cells
    for d, path in cells:
        ff = d.flipflop
        for pulse in cell_pulses(d.cell):
            idx, vals = _written(path, _pin_of(d.cell, pulse))[PULSE_TABLE[pulse]]
            assert np.allclose(idx, ff.constraint_slews, rtol=1e-5)
            for s, v in zip(ff.constraint_slews, vals):
                rs = ff.pulse_widths[(pulse, s)]
                assert v == pytest.approx(max(r.width for r in rs), rel=1e-5)
                for r in rs:
                    at = r.at_width
                    if r.width_fail == 0:           # at the floor: no failing pulse, no bracket
                        assert r.width == at.width == pytest.approx(PULSE_FLOOR_PS * 1e-12 / env.t)
                    else:                           # the bracket brentq ended on, and the guard
                        bracket = at.width - r.width_fail
                        assert 0 < bracket <= 2 * PULSE_XTOL_PS * 1e-12 / env.t * (1 + 1e-6)
                        assert r.width == pytest.approx(at.width + bracket, rel=1e-12)
                    assert r.target == pytest.approx((1 + DEGRADE) * r.wide_cq)
                    _assert_largest_over_loads(r, d.loads)


def _assert_largest_over_loads(r, grid):
    """A written width comes from the largest passing end of the searches
    behind it, which cover every load of Q's grid (and golden-section loads
    inside it, next to the largest grid value)."""
    widths = {x.load: x.width for x in r.searched}
    assert r.at_width.width == max(widths.values()) and r.load in widths
    assert set(grid) <= set(widths) and min(widths) == grid[0] and max(widths) == grid[-1]
    k = max(range(len(grid)), key=lambda i: widths[grid[i]])
    inside = [c for c in widths if c not in grid]
    assert all(grid[max(k - 1, 0)] < c < grid[min(k + 1, len(grid) - 1)] for c in inside)


def test_opensta_reports_min_pulse_width(characterised, tmp_path):
    """report_check_types -min_pulse_width: the required high and low widths
    at the clock pin (a latch: high only) are the written values at the
    pin's transition."""
    import subprocess
    env, cells = _sequential(characterised)
    for d, path in cells:
        cell = d.cell
        mid = d.flipflop.constraint_slews[1]
        clk = cell.clock_pin
        written = _written(path, clk)
        assert set(written) == ({"rise_constraint"} if cell.is_latch else {"rise_constraint", "fall_constraint"})
        pins = ", ".join(f".{p}({p.lower()})" for p in cell.inputs + cell.outputs)
        v = tmp_path / f"{cell.name}.v"
        v.write_text(f"module top ({', '.join(p.lower() for p in cell.inputs + cell.outputs)});\n"
                     + "".join(f"  input {p.lower()};\n" for p in cell.inputs)
                     + "".join(f"  output {p.lower()};\n" for p in cell.outputs)
                     + f"  {cell.name} u0 ({pins});\nendmodule\n")
        for level, wf, kind in [w for w in (("high", "0 1", "rise_constraint"), ("low", "0 9", "fall_constraint"))
                                if w[2] in written]:
            tcl = tmp_path / f"{cell.name}_{level}.tcl"
            tcl.write_text(f"read_liberty {path}\nread_verilog {v}\nlink_design top\n"
                           f"create_clock -name clk -period 10 -waveform {{{wf}}} [get_ports {clk.lower()}]\n"
                           f"set_propagated_clock [all_clocks]\nset_input_transition {mid} [get_ports {clk.lower()}]\n"
                           "report_check_types -min_pulse_width -verbose -digits 6\n")
            p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                               text=True, timeout=120)
            got = [float(ln.split()[0]) for ln in p.stdout.splitlines() if f"required pulse width ({level})" in ln]
            assert got, p.stdout + p.stderr
            assert got[0] == pytest.approx(float(written[kind][1][1]), abs=2e-6), (cell.name, level, got)


def pulse_physics(env, items, data: dict) -> list:
    """The pulse check's items (constraint.pulse_items) of the cells of
    `data`: one per searched data value at the written width + resolution,
    and the physics they must show whatever the list holds -- each data
    value that sets a written width fails at the written width -
    (resolution + 2 PULSE_XTOL_PS) (lost, or C->Q more than 1 % slow).  (A
    wide pulse that does not store raises in lucor/gates/constraint.py: the check
    cannot run.)  Returns C->Q's slow-downs at the written width +
    resolution, one per searched data value."""
    from lucor.characterise.sequential import PULSE_XTOL_PS
    from lucor.correlate.flipflop import pulse_resolution_ps
    by = {i.item: i for i in items}
    assert len(by) == len(items)
    passing, failing = [], []
    t_ps = env.t / 1e-12
    for name, d in data.items():
        for (pulse, s), rs in d.flipflop.pulse_widths.items():
            w = max(r.written for r in rs)
            for r in rs:
                f = dict(cell=name, pulse=pulse, slew=s, data=r.data)
                passing.append(by[PULSE_AT_LOAD_ITEM.format(**f)])
                below = w * t_ps - pulse_resolution_ps(r, t_ps) - 2 * PULSE_XTOL_PS
                if r.written == w and below > 0:    # a width near the floor has no failing side to show
                    failing.append(by[PULSE_AT_LOAD_FAIL_ITEM.format(**f)])
    assert len(passing) + len(failing) == len(items)
    bad = [f"{i.item}: {i.measured}" for i in failing if not i.ok]
    assert not bad, bad
    return [i.error for i in passing]


def test_min_pulse_width_against_direct_transient(characterised, executor):
    """Per cell, pulse, transition and searched data value, one reference
    deck (lucor.correlate.flipflop.pulse_checks, judged by
    constraint.pulse_items): a wide pulse (the C->Q reference), the
    written width + its resolution (the search's last bracket, <= 2
    PULSE_XTOL_PS, + the delay repeatability over C->Q's slope there:
    pulse_resolution_ps) stores the new value with C->Q within 1 % of the
    wide pulse's and, for the data value that set the written width, the
    written width - (resolution + 2 PULSE_XTOL_PS) fails -- the value is
    lost or C->Q misses the 1 %."""
    from lucor.gates.constraint import PULSE_AT_LOAD, constraint_items
    env = characterised[0]
    data = _sequential_data(characterised)
    items = constraint_items(env, data, executor, kinds=(PULSE_AT_LOAD,))
    ratios = pulse_physics(env, items, data)
    judge_constraint_items(env.corner.name, items)
    # the criterion is a slow-down (the hold check's); after a narrow low
    # pulse C->Q is faster than after a wide one (the local clock pair has
    # not settled), which the criterion allows and the report states
    record("min_pulse_width: C->Q slow-down at W+resolution", [min(max(r, 0.0), 1.0) for r in ratios],
           "1% (one-sided; misses left out)")
    fin = [r for r in ratios if not math.isinf(r)]
    print(f"C->Q at W+tol vs the wide pulse: {100 * min(fin):+.2f} .. {100 * max(ratios):+.2f} % "
          f"(largest three {', '.join(f'{100 * v:+.4f}' for v in sorted(ratios)[-3:])} %)")


def test_min_pulse_width_over_q_load(characterised, executor):
    """A constraint table has no load axis, and the criterion (C->Q within
    1 % of the wide pulse's) is relative, so the width depends on Q's load
    (README "The flip-flop": the clock-high width at 0.01 ns grows from 95
    to 225 ps over 1.22..109 fF, the clock-low one shrinks); the written
    width is the largest over the output's load grid (scanned).  Every pulse of every
    sequential cell at the smallest constraint transition, where the width
    moves most with the load, against the direct transient at the grid's
    smallest, centre and largest-but-one load (constraint.pulse_load_items):
    the written width + its resolution stores with C->Q within 1 % of the
    wide pulse's at that load (the load the width comes from is the
    direct-transient test's above), or the miss is a left-out row."""
    from lucor.characterise.sequential import cell_pulses
    from lucor.gates.constraint import PULSE_OVER_LOAD, constraint_items
    env = characterised[0]
    data = _sequential_data(characterised)
    items = constraint_items(env, data, executor, kinds=(PULSE_OVER_LOAD,))
    assert sorted(i.item for i in items) == sorted(
        PULSE_LOAD_ITEM.format(cell=n, pulse=p, slew=d.flipflop.constraint_slews[0], end=end)
        for n, d in data.items() for p in cell_pulses(d.cell) for end in ("smallest", "centre", "largest but one"))
    for i in items:
        print(f"{i.item}: {i.measured}")
    judge_constraint_items(env.corner.name, items)
    record("min_pulse_width over Q's load: C->Q slow-down at W+resolution",
           [min(max(i.error, 0.0), 1.0) for i in items], "1% (one-sided, worst data value; misses left out)")
