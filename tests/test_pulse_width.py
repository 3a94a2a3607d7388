"""min_pulse_width of every sequential cell's clock (a latch's enable; and
the clear): written to
Liberty as searched, reported by OpenSTA, and shown against a direct
transient of the independent reference family (lucor/reference/pulse.py:
own template, waveforms, CHECK settings and Python measurement)."""
import numpy as np
import pytest
from liberty.parser import parse_liberty

from tests._summary import record
from tests._unmet import assert_exactly_listed

# Stated here on their own, not read from the writer's liberty/cells.py PULSE_MAP.
PULSE_TABLE = {"clk high": "rise_constraint", "clk low": "fall_constraint", "clear low": "fall_constraint"}
DEGRADE = 0.01          # the criterion: C->Q within 1 % of the wide pulse's (the hold check's)


def _sequential(characterised):
    env, data, paths, merged = characterised
    return env, [(d, next(p for p in paths if p.name == f"{n}.lib")) for n, d in data.items() if d.cell.is_sequential]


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
    from lucor.characterise.sequential import PULSE_XTOL_PS, cell_pulses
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
                for r in rs:      # the bracket brentq ended on
                    assert 0 < r.width - r.width_fail <= 2 * PULSE_XTOL_PS * 1e-3 * (1 + 1e-6)
                    assert r.target == pytest.approx((1 + DEGRADE) * r.wide_cq)
                    _assert_largest_over_loads(r, d.loads)


def _assert_largest_over_loads(r, grid):
    """A written width is the largest of the searches behind it, which
    cover every load of Q's grid (and golden-section loads inside it, next
    to the largest grid value)."""
    widths = {x.load: x.width for x in r.searched}
    assert r.width == max(widths.values()) and r.load in widths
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


def _passes(res, j, wide_delay, new, vdd):
    return (res["crossed"][j] == 1.0 and abs(res["q_end"][j] / vdd - new) < 0.1
            and res["delay"][j] <= (1 + DEGRADE) * wide_delay)


def assert_pulse_checks(checked, vdd: float, failing: list | None = None) -> list:
    """lucor.correlate.flipflop.pulse_checks judged: the wide pulse and the
    written width + resolution store with C->Q within 1 % of the wide
    pulse's (or, given `failing`, the PulseWidth that does not is appended
    there for tests/unmet.toml); the width that set the written one, minus
    (resolution + 2 PULSE_XTOL_PS), does not.  Returns C->Q's slow-downs at
    the written width + resolution."""
    ratios = []
    for r, deck, res in checked:
        new = 1 if r.data == "rise" else 0
        wide = res["delay"][0]
        assert _passes(res, 0, wide, new, vdd), (deck.name, res.values)
        if failing is not None and not _passes(res, 1, wide, new, vdd):
            failing.append(r)
        else:
            assert _passes(res, 1, wide, new, vdd), (deck.name, res.values)
        ratios.append(res["delay"][1] / wide - 1)
        if len(res["delay"]) == 3:
            assert not _passes(res, 2, wide, new, vdd), (deck.name, res.values)
    return ratios


def test_min_pulse_width_against_direct_transient(characterised, executor):
    """Per cell, pulse, transition and searched data value, one reference
    deck (lucor.correlate.flipflop.pulse_checks): a wide pulse (the C->Q
    reference), the written width + its resolution (the search's last
    bracket, <= 2 PULSE_XTOL_PS, + the delay repeatability over C->Q's slope
    there: pulse_resolution_ps) stores the new value with C->Q within 1 % of
    the wide pulse's and, for the data value that set the written width, the
    written width - (resolution + 2 PULSE_XTOL_PS) fails -- the value is
    lost or C->Q misses the 1 %."""
    from concurrent.futures import ThreadPoolExecutor
    from lucor.correlate.flipflop import pulse_checks
    env, cells = _sequential(characterised)
    with ThreadPoolExecutor(len(cells)) as th:
        per_cell = list(th.map(lambda dp: pulse_checks(env, dp[0], executor), cells))
    checked = [c for cs in per_cell for c in cs]
    failing = []
    ratios = assert_pulse_checks(checked, env.corner.voltage, failing)
    cell_of = {id(c[0]): d.cell.name for (d, _), cs in zip(cells, per_cell) for c in cs}
    assert_exactly_listed("min_pulse_width at its load", env.corner.name,
                          {PULSE_AT_LOAD_ITEM.format(cell=cell_of[id(r)], pulse=r.pulse, slew=r.slew, data=r.data)
                           for r in failing})
    # the criterion is a slow-down (the hold check's); after a narrow low
    # pulse C->Q is faster than after a wide one (the local clock pair has
    # not settled), which the criterion allows and the report states
    record("min_pulse_width: C->Q slow-down at W+resolution", [max(r, 0.0) for r in ratios], "1% (one-sided; misses listed)")
    print(f"C->Q at W+tol vs the wide pulse: {100 * min(ratios):+.2f} .. {100 * max(ratios):+.2f} % "
          f"(largest three {', '.join(f'{100 * v:+.4f}' for v in sorted(ratios)[-3:])} %)")


# the items of tests/unmet.toml the direct transient at a width's own load may leave outside its bound
PULSE_AT_LOAD_ITEM = ("{cell} min_pulse_width {pulse} at {slew:g} ns ({data}): written width + resolution at the "
                      "load it comes from")
# the items of tests/unmet.toml the check over Q's load may leave outside its bound
PULSE_LOAD_ITEM = "{cell} min_pulse_width {pulse} at {slew:g} ns: written width + resolution at the grid's {end} load"


def test_min_pulse_width_over_q_load(characterised, executor):
    """A constraint table has no load axis, and the criterion (C->Q within
    1 % of the wide pulse's) is relative, so the width depends on Q's load
    (README "The flip-flop": the clock-high width at 0.01 ns grows from 95
    to 225 ps over 1.22..109 fF, the clock-low one shrinks); the written
    width is the largest over the output's load grid (scanned).  Every pulse of every
    sequential cell at the smallest constraint transition, where the width
    moves most with the load, against the direct transient at the grid's
    smallest, centre and largest-but-one load: the written width + its
    resolution stores with C->Q within 1 % of the wide pulse's at that load
    (the load the width comes from is the direct-transient test's above),
    or the miss is a row."""
    from lucor.characterise.sequential import cell_pulses
    from lucor.correlate.flipflop import pulse_resolution_ps
    from lucor.reference.pulse import pulse_check_deck
    from lucor.sim.runner import run_decks
    env, cells = _sequential(characterised)
    t_ps = env.t / 1e-12
    plan = []
    for d, _ in cells:
        s = d.flipflop.constraint_slews[0]
        # the largest but one: at the largest (183 fF) Q of the wide pulse does
        # not settle within the reference deck's SETTLE_S (measured: 1.17 V
        # at the end, C->Q 1.14 ns)
        ends = (("smallest", d.loads[0]), ("centre", d.loads[len(d.loads) // 2]), ("largest but one", d.loads[-2]))
        for pulse in cell_pulses(d.cell):
            rs = d.flipflop.pulse_widths[(pulse, s)]
            w = max(r.width for r in rs)
            for end, load in ends:
                for r in rs:
                    widths = [r.width_max, w + pulse_resolution_ps(r, t_ps) / t_ps]
                    plan.append((PULSE_LOAD_ITEM.format(cell=d.cell.name, pulse=pulse, slew=s, end=end), r,
                                 pulse_check_deck(env.corner, env.models, d.cell.name, pulse,
                                                  1 if r.data == "rise" else 0, s, load, widths, env.check)))
    assert len(plan) == 3 * sum(len(d.flipflop.pulse_widths[(p, d.flipflop.constraint_slews[0])])
                                for d, _ in cells for p in cell_pulses(d.cell))
    vdd = env.corner.voltage
    failing, slow = set(), []
    for (item, r, deck), res in zip(plan, run_decks([p[2] for p in plan], executor)):
        new = 1 if r.data == "rise" else 0
        assert _passes(res, 0, res["delay"][0], new, vdd), (deck.name, res.values)
        slow.append(res["delay"][1] / res["delay"][0] - 1 if res["crossed"][1] == 1.0 else np.inf)
        print(f"{deck.name}: C->Q at W+res {100 * slow[-1]:+.3f} % of the wide pulse's")
        if not _passes(res, 1, res["delay"][0], new, vdd):
            failing.add(item)
    record("min_pulse_width over Q's load: C->Q slow-down at W+resolution",
           [min(max(v, 0.0), 1.0) for v in slow], "1% (one-sided; misses listed)")
    assert_exactly_listed("min_pulse_width over Q's load", env.corner.name, failing)
